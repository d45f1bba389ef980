# ff2loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp startup model channel trim` on 2026-12-20 18:42 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp startup model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_cm_deg | pm_dm_deg | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ | 0.66311 | 66.153 | 66.869 | 66.153 | 2.29 |  |
| slow_cold | 0.6215 | 67.488 | 67.619 | 67.488 | 2.024 |  |
| slow_hot | 0.62115 | 68.833 | 69.252 | 68.833 | 1.833 |  |
| fast_cold | 0.70469 | 63.211 | 64.294 | 63.211 | 2.902 |  |

The rows on this bench, as signoff printed them:

    row ff2_pm, met on the schematic: 63.211 deg (at least 55) at fast_cold; 4 values from 63.211 to 68.833
