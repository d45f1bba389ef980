# s1loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim` on 2026-12-20 15:06 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.67725 | 105.21 | 26.57 |  |
| slow_cold | 0.63366 | 105.22 | 32.42 |  |
| slow_hot | 0.6379 | 105.24 | 26.67 |  |
| fast_cold | 0.71661 | 105.21 | 26.42 |  |

The rows on this bench, as signoff printed them:

    row s1_cm_pm, met on the schematic: 105.209 deg (at least 55) at fast_cold; 4 values from 105.21 to 105.24
