# comp_alone over the corners

Made by `tclsh scripts/corners.tcl -jobs 4 -samples 8 -config signoff/britia_comp.toml -out runs/cells comp_alone` on 2026-12-21 08:26 UTC, which ran `signoff sim signoff/britia_comp.toml comp_alone --corner typ,slow_cold,slow_hot,fast_cold --samples 8 -j 4 --out build/corners/runs_cells`.
Generated file; failures are recorded, not dropped.

| run | threshold_after1_mv | threshold_after0_mv | hysteresis_mv | offset_mv | failure |
|---|---|---|---|---|---|
| typ sample 1 | -1.52344 | -1.52344 | 0 | 1.52344 |  |
| typ sample 2 | 0.742188 | 0.742188 | 0 | 0.742188 |  |
| typ sample 3 | -0.585938 | -0.585938 | 0 | 0.585938 |  |
| typ sample 4 | 0.898437 | 0.898437 | 0 | 0.898437 |  |
| typ sample 5 | 0.976565 | 0.976565 | 0 | 0.976565 |  |
| typ sample 6 | -0.585938 | -0.585938 | 0 | 0.585938 |  |
| typ sample 7 | -0.820313 | -0.820313 | 0 | 0.820313 |  |
| typ sample 8 | 1.36718 | 1.36718 | 0 | 1.36718 |  |
| slow_cold sample 1 | -1.05469 | -1.05469 | 0 | 1.05469 |  |
| slow_cold sample 2 | 0.429688 | 0.429688 | 0 | 0.429688 |  |
| slow_cold sample 3 | -0.351562 | -0.351562 | 0 | 0.351562 |  |
| slow_cold sample 4 | 1.36718 | 1.36718 | 0 | 1.36718 |  |
| slow_cold sample 5 | 1.05469 | 1.05469 | 0 | 1.05469 |  |
| slow_cold sample 6 | -0.742188 | -0.742188 | 0 | 0.742188 |  |
| slow_cold sample 7 | -0.585938 | -0.585938 | 0 | 0.585938 |  |
| slow_cold sample 8 | 1.05469 | 1.05469 | 0 | 1.05469 |  |
| slow_hot sample 1 | -1.67969 | -1.67969 | 0 | 1.67969 |  |
| slow_hot sample 2 | 0.742188 | 0.742188 | 0 | 0.742188 |  |
| slow_hot sample 3 | -0.585938 | -0.585938 | 0 | 0.585938 |  |
| slow_hot sample 4 | 0.898437 | 0.898437 | 0 | 0.898437 |  |
| slow_hot sample 5 | 0.976565 | 0.976565 | 0 | 0.976565 |  |
| slow_hot sample 6 | -0.585938 | -0.585938 | 0 | 0.585938 |  |
| slow_hot sample 7 | -0.820313 | -0.820313 | 0 | 0.820313 |  |
| slow_hot sample 8 | 1.60156 | 1.60156 | 0 | 1.60156 |  |
| fast_cold sample 1 | -1.28906 | -1.28906 | 0 | 1.28906 |  |
| fast_cold sample 2 | 0.742188 | 0.742188 | 0 | 0.742188 |  |
| fast_cold sample 3 | -0.585938 | -0.585938 | 0 | 0.585938 |  |
| fast_cold sample 4 | 0.976565 | 0.976565 | 0 | 0.976565 |  |
| fast_cold sample 5 | 1.05469 | 1.05469 | 0 | 1.05469 |  |
| fast_cold sample 6 | -0.585938 | -0.585938 | 0 | 0.585938 |  |
| fast_cold sample 7 | -0.742188 | -0.742188 | 0 | 0.742188 |  |
| fast_cold sample 8 | 1.21094 | 1.21094 | 0 | 1.21094 |  |

The rows on this bench, as signoff printed them:

    row comp_offset, met: 1.67969 mV (at most 5) at slow_hot sample 1; 32 values from 0.35156 to 1.6797
