# s1loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 02:38 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ bw=0 | 0.66311 | 105.13 | 26.24 |  |
| typ bw=1 | 0.66311 | 105.34 | 25.33 |  |
| typ bw=2 | 0.66311 | 104.5 | 24.56 |  |
| slow_cold bw=0 | 0.6215 | 104.96 | 31.91 |  |
| slow_cold bw=1 | 0.6215 | 105.54 | 31.07 |  |
| slow_cold bw=2 | 0.6215 | 105.6 | 29.95 |  |
| slow_hot bw=0 | 0.62116 | 105.01 | 26.37 |  |
| slow_hot bw=1 | 0.62116 | 105.58 | 25.52 |  |
| slow_hot bw=2 | 0.62116 | 105.18 | 24.56 |  |
| fast_cold bw=0 | 0.70469 | 105.18 | 26.04 |  |
| fast_cold bw=1 | 0.70469 | 104.95 | 25.17 |  |
| fast_cold bw=2 | 0.70469 | 103.88 | 24.65 |  |

The rows on this bench, as signoff printed them:

    row s1_cm_pm, met on the schematic: 103.881 deg (at least 55) at fast_cold bw=2; 12 values from 103.88 to 105.6
