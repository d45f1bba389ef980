# loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim` on 2026-12-20 08:16 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.67413 | 73.464 | 254.9 |  |
| slow_cold | 0.63162 | 74.521 | 283.88 |  |
| slow_hot | 0.63414 | 75.037 | 217.04 |  |
| fast_cold | 0.71411 | 71.191 | 304.95 |  |

The rows on this bench, as signoff printed them:

    row loop_pm, met on the schematic: 71.1906 deg (at least 55) at fast_cold; 4 values from 71.191 to 75.037
