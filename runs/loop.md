# loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim` on 2026-12-20 15:06 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.67725 | 66.972 | 266.64 |  |
| slow_cold | 0.63365 | 67.883 | 295.38 |  |
| slow_hot | 0.6379 | 68.396 | 227.57 |  |
| fast_cold | 0.71661 | 64.918 | 318.59 |  |

The rows on this bench, as signoff printed them:

    row loop_pm, met on the schematic: 64.918 deg (at least 55) at fast_cold; 4 values from 64.918 to 68.396
