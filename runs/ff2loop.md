# ff2loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 headroom s1loop ff2loop` on 2026-12-20 21:50 UTC, which ran `signoff sim signoff/britia.toml headroom s1loop ff2loop --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_cm_deg | pm_dm_deg | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ bw=0 | 0.66311 | 66.145 | 66.87 | 66.145 | 2.29 |  |
| typ bw=1 | 0.66311 | 66.162 | 66.866 | 66.162 | 2.283 |  |
| typ bw=2 | 0.66311 | 66.161 | 66.864 | 66.161 | 2.28 |  |
| slow_cold bw=0 | 0.6215 | 67.478 | 67.619 | 67.478 | 2.024 |  |
| slow_cold bw=1 | 0.6215 | 67.459 | 67.615 | 67.459 | 2.02 |  |
| slow_cold bw=2 | 0.6215 | 67.443 | 67.613 | 67.443 | 2.018 |  |
| slow_hot bw=0 | 0.62116 | 68.826 | 69.253 | 68.826 | 1.833 |  |
| slow_hot bw=1 | 0.62116 | 68.818 | 69.249 | 68.818 | 1.829 |  |
| slow_hot bw=2 | 0.62116 | 68.809 | 69.247 | 68.809 | 1.827 |  |
| fast_cold bw=0 | 0.70469 | 63.203 | 64.294 | 63.203 | 2.902 |  |
| fast_cold bw=1 | 0.70469 | 63.258 | 64.291 | 63.258 | 2.892 |  |
| fast_cold bw=2 | 0.70469 | 63.272 | 64.289 | 63.272 | 2.888 |  |

The rows on this bench, as signoff printed them:

    row ff2_pm, met on the schematic: 63.203 deg (at least 55) at fast_cold bw=0; 12 values from 63.203 to 68.826
