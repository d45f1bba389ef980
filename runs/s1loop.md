# s1loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 headroom s1loop ff2loop` on 2026-12-20 21:50 UTC, which ran `signoff sim signoff/britia.toml headroom s1loop ff2loop --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ bw=0 | 0.66311 | 105.08 | 26.49 |  |
| typ bw=1 | 0.66311 | 105.3 | 25.57 |  |
| typ bw=2 | 0.66311 | 104.48 | 24.79 |  |
| slow_cold bw=0 | 0.6215 | 104.91 | 32.18 |  |
| slow_cold bw=1 | 0.6215 | 105.49 | 31.34 |  |
| slow_cold bw=2 | 0.6215 | 105.56 | 30.21 |  |
| slow_hot bw=0 | 0.62116 | 104.97 | 26.58 |  |
| slow_hot bw=1 | 0.62116 | 105.55 | 25.73 |  |
| slow_hot bw=2 | 0.62116 | 105.17 | 24.76 |  |
| fast_cold bw=0 | 0.70469 | 105.13 | 26.35 |  |
| fast_cold bw=1 | 0.70469 | 104.92 | 25.47 |  |
| fast_cold bw=2 | 0.70469 | 103.87 | 24.93 |  |

The rows on this bench, as signoff printed them:

    row s1_cm_pm, met on the schematic: 103.866 deg (at least 55) at fast_cold bw=2; 12 values from 103.87 to 105.56
