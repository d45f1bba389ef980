# cmloop over the corners

Made by `tclsh scripts/corners.tcl ota_ol loop cmloop hd3 noise span railstart channel trim bias dac comp` on 2026-12-20 06:13 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop hd3 noise span railstart channel trim bias dac comp --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 2`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.67283 | 73.64 | 4.8801 |  |
| slow_cold | 0.63096 | 71.466 | 5.0717 |  |
| slow_hot | 0.63252 | 72.607 | 4.6033 |  |
| fast_cold | 0.71309 | 74.25 | 5.2098 |  |

The rows on this bench, as signoff printed them:

    row cm_pm, met on the schematic: 71.4661 deg (at least 55) at slow_cold; 4 values from 71.466 to 74.25
