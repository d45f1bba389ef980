# s1loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp startup model channel trim` on 2026-12-20 18:42 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp startup model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.66311 | 105.19 | 26.65 |  |
| slow_cold | 0.6215 | 105.13 | 32.47 |  |
| slow_hot | 0.62115 | 105.08 | 26.76 |  |
| fast_cold | 0.70469 | 105.26 | 26.51 |  |

The rows on this bench, as signoff printed them:

    row s1_cm_pm, met on the schematic: 105.085 deg (at least 55) at slow_hot; 4 values from 105.08 to 105.26
