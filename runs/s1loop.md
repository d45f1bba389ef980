# s1loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim` on 2026-12-20 08:16 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.67413 | 104.1 | 25.01 |  |
| slow_cold | 0.63162 | 104.72 | 30.12 |  |
| slow_hot | 0.63414 | 104.32 | 24.98 |  |
| fast_cold | 0.71411 | 103.95 | 25.04 |  |

The rows on this bench, as signoff printed them:

    row s1_cm_pm, met on the schematic: 103.946 deg (at least 55) at fast_cold; 4 values from 103.95 to 104.72
