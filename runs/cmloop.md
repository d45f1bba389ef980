# cmloop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim` on 2026-12-20 08:16 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.67413 | 63.351 | 4.5938 |  |
| slow_cold | 0.63162 | 61.128 | 4.7199 |  |
| slow_hot | 0.63414 | 63.434 | 4.1696 |  |
| fast_cold | 0.71411 | 63.659 | 5.1174 |  |

The rows on this bench, as signoff printed them:

    row cm_pm, met on the schematic: 61.1277 deg (at least 55) at slow_cold; 4 values from 61.128 to 63.659
