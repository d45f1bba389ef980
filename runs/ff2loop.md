# ff2loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim` on 2026-12-20 15:06 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_cm_deg | pm_dm_deg | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ | 0.67725 | 65.898 | 66.869 | 65.898 | 2.287 |  |
| slow_cold | 0.63366 | 67.206 | 67.619 | 67.206 | 2.026 |  |
| slow_hot | 0.6379 | 68.471 | 69.252 | 68.471 | 1.832 |  |
| fast_cold | 0.71661 | 63.065 | 64.294 | 63.065 | 2.901 |  |

The rows on this bench, as signoff printed them:

    row ff2_pm, met on the schematic: 63.065 deg (at least 55) at fast_cold; 4 values from 63.065 to 68.471
