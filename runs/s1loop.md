# s1loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-20 20:29 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.66311 | 105.08 | 26.49 |  |
| slow_cold | 0.6215 | 104.91 | 32.18 |  |
| slow_hot | 0.62116 | 104.97 | 26.58 |  |
| fast_cold | 0.70469 | 105.13 | 26.35 |  |

The rows on this bench, as signoff printed them:

    row s1_cm_pm, met on the schematic: 104.905 deg (at least 55) at slow_cold; 4 values from 104.91 to 105.13
