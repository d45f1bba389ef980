# comp_alone over the corners

Made by `tclsh scripts/corners.tcl -jobs 4 -samples 8 -schematic -config signoff/britia_comp.toml -out runs/cells/schematic comp_alone` on 2026-12-21 08:28 UTC, which ran `signoff sim signoff/britia_comp.toml comp_alone --corner typ,slow_cold,slow_hot,fast_cold --samples 8 -j 4 --out build/corners/runs_cells_schematic --schematic`.
Generated file; failures are recorded, not dropped.

| run | threshold_after1_mv | threshold_after0_mv | hysteresis_mv | offset_mv | failure |
|---|---|---|---|---|---|
| typ sample 1 | -3.24218 | -3.24218 | 0 | 3.24218 |  |
| typ sample 2 | -1.99219 | -1.99219 | 0 | 1.99219 |  |
| typ sample 3 | -1.52344 | -1.52344 | 0 | 1.52344 |  |
| typ sample 4 | 2.85156 | 2.85156 | 0 | 2.85156 |  |
| typ sample 5 | 0.742188 | 0.742188 | 0 | 0.742188 |  |
| typ sample 6 | 0.117188 | 0.117188 | 0 | 0.117188 |  |
| typ sample 7 | -2.22656 | -2.22656 | 0 | 2.22656 |  |
| typ sample 8 | -0.820313 | -0.820313 | 0 | 0.820313 |  |
| slow_cold sample 1 | -2.53906 | -2.53906 | 0 | 2.53906 |  |
| slow_cold sample 2 | -1.67969 | -1.67969 | 0 | 1.67969 |  |
| slow_cold sample 3 | -1.13282 | -1.13282 | 0 | 1.13282 |  |
| slow_cold sample 4 | 2.69531 | 2.69531 | 0 | 2.69531 |  |
| slow_cold sample 5 | 0.664062 | 0.664062 | 0 | 0.664062 |  |
| slow_cold sample 6 | 0.0390625 | 0.0390625 | 0 | 0.0390625 |  |
| slow_cold sample 7 | -1.99219 | -1.99219 | 0 | 1.99219 |  |
| slow_cold sample 8 | -0.742188 | -0.742188 | 0 | 0.742188 |  |
| slow_hot sample 1 | -3.24218 | -3.24218 | 0 | 3.24218 |  |
| slow_hot sample 2 | -1.99219 | -1.99219 | 0 | 1.99219 |  |
| slow_hot sample 3 | -1.44531 | -1.44531 | 0 | 1.44531 |  |
| slow_hot sample 4 | 2.85156 | 2.85156 | 0 | 2.85156 |  |
| slow_hot sample 5 | 0.742188 | 0.742188 | 0 | 0.742188 |  |
| slow_hot sample 6 | 0.0390625 | 0.0390625 | 0 | 0.0390625 |  |
| slow_hot sample 7 | -2.30469 | -2.30469 | 0 | 2.30469 |  |
| slow_hot sample 8 | -0.742188 | -0.742188 | 0 | 0.742188 |  |
| fast_cold sample 1 | -3.24218 | -3.24218 | 0 | 3.24218 |  |
| fast_cold sample 2 | -1.99219 | -1.99219 | 0 | 1.99219 |  |
| fast_cold sample 3 | -1.60156 | -1.60156 | 0 | 1.60156 |  |
| fast_cold sample 4 | 2.92969 | 2.92969 | 0 | 2.92969 |  |
| fast_cold sample 5 | 0.820313 | 0.820313 | 0 | 0.820313 |  |
| fast_cold sample 6 | 0.117188 | 0.117188 | 0 | 0.117188 |  |
| fast_cold sample 7 | -2.14844 | -2.14844 | 0 | 2.14844 |  |
| fast_cold sample 8 | -0.898437 | -0.898437 | 0 | 0.898437 |  |

The rows on this bench, as signoff printed them:

    row comp_offset, met on the schematic: 3.24218 mV (at most 5) at typ sample 1; 32 values from 0.039062 to 3.2422
