# loop over the corners

Made by `tclsh scripts/corners.tcl ota_ol loop cmloop hd3 noise span railstart channel trim bias dac comp` on 2026-12-20 06:13 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop hd3 noise span railstart channel trim bias dac comp --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 2`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.67283 | 62.879 | 255 |  |
| slow_cold | 0.63096 | 64.093 | 285.62 |  |
| slow_hot | 0.63252 | 64.797 | 217.32 |  |
| fast_cold | 0.71309 | 60.594 | 304.63 |  |

The rows on this bench, as signoff printed them:

    row loop_pm, met on the schematic: 60.5944 deg (at least 55) at fast_cold; 4 values from 60.594 to 64.797
