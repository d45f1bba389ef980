# ff2loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim` on 2026-12-20 08:16 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_cm_deg | pm_dm_deg | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ | 0.67413 | 66.374 | 66.861 | 66.374 | 2.281 |  |
| slow_cold | 0.63162 | 67.499 | 67.612 | 67.499 | 2.021 |  |
| slow_hot | 0.63414 | 68.859 | 69.243 | 68.859 | 1.827 |  |
| fast_cold | 0.71411 | 63.635 | 64.287 | 63.635 | 2.893 |  |

The rows on this bench, as signoff printed them:

    row ff2_pm, met on the schematic: 63.635 deg (at least 55) at fast_cold; 4 values from 63.635 to 68.859
