# modes over the corners

Made by `tclsh scripts/corners.tcl -jobs 2 modes` on 2026-12-21 02:16 UTC, which ran `signoff sim signoff/britia.toml modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 2`.
Generated file; failures are recorded, not dropped.

| run | dlow | dmin | cmax | tdone | done_us | off10_mv | off40_mv | off20_mv | off10b_mv | settle1_us | settle2_us | settle3_us | kick_mv | vout_vpp | mode_settle_us | mode_offset_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.5284 | 1.5283 | 1.5283 | 1.5284 | 0.003 | 0.037 | 0.073 | 135.01 | 0.59991 | 0.073 | 1.5284 |  |
| slow_cold | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.6619 | 1.6619 | 1.6619 | 1.6619 | 0.004 | 0.047 | 0.092 | 133.08 | 0.59993 | 0.092 | 1.6619 |  |
| slow_hot | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.6847 | 1.6847 | 1.6847 | 1.6847 | 0.004 | 0.046 | 0.09 | 132.81 | 0.59988 | 0.09 | 1.6847 |  |
| fast_cold | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.3747 | 1.3747 | 1.3747 | 1.3747 | 0.002 | 0.03 | 0.059 | 136.48 | 0.59992 | 0.059 | 1.3747 |  |

The rows on this bench, as signoff printed them:

    row mode_settle, met on the schematic: 0.092 us (at most 1) at slow_cold; 4 values from 0.059 to 0.092
    row mode_offset, met on the schematic: 1.68472 mV (at most 20) at slow_hot; 4 values from 1.3747 to 1.6847
