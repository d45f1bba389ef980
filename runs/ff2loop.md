# ff2loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-20 20:29 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_cm_deg | pm_dm_deg | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ | 0.66311 | 66.145 | 66.87 | 66.145 | 2.29 |  |
| slow_cold | 0.6215 | 67.478 | 67.619 | 67.478 | 2.024 |  |
| slow_hot | 0.62116 | 68.826 | 69.253 | 68.826 | 1.833 |  |
| fast_cold | 0.70469 | 63.203 | 64.294 | 63.203 | 2.902 |  |

The rows on this bench, as signoff printed them:

    row ff2_pm, met on the schematic: 63.203 deg (at least 55) at fast_cold; 4 values from 63.203 to 68.826
