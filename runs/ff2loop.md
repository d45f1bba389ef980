# ff2loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim` on 2026-12-20 06:52 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_cm_deg | pm_dm_deg | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ | 0.67413 | 66.544 | 67.016 | 66.544 | 2.283 |  |
| slow_cold | 0.63162 | 67.664 | 67.763 | 67.664 | 2.022 |  |
| slow_hot | 0.63414 | 69.01 | 69.382 | 69.01 | 1.829 |  |
| fast_cold | 0.71411 | 63.827 | 64.463 | 63.827 | 2.895 |  |

The rows on this bench, as signoff printed them:

    row ff2_pm, met on the schematic: 63.827 deg (at least 55) at fast_cold; 4 values from 63.827 to 69.01
