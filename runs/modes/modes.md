# modes over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -out runs/modes modes` on 2026-12-20 19:12 UTC, which ran `signoff sim signoff/britia.toml modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | dlow | dmin | cmax | tdone | done_us | off10_mv | off40_mv | off20_mv | off10b_mv | settle1_us | settle2_us | settle3_us | kick_mv | mode_settle_us | mode_offset_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.529 | 1.5289 | 1.5289 | 1.5289 | 0.0005 | 0.0005 | 0.0005 | 0.72504 | 0.0005 | 1.529 |  |
| slow_cold | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.6624 | 1.6623 | 1.6623 | 1.6623 | 0.0005 | 0.0005 | 0.0005 | 0.79783 | 0.0005 | 1.6624 |  |
| slow_hot | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.6858 | 1.6857 | 1.6857 | 1.6857 | 0.0005 | 0.0005 | 0.0005 | 0.78717 | 0.0005 | 1.6858 |  |
| fast_cold | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.3751 | 1.3751 | 1.3751 | 1.3751 | 0.0005 | 0.0005 | 0.0005 | 0.66198 | 0.0005 | 1.3751 |  |

The rows on this bench, as signoff printed them:

    row mode_settle, met on the schematic: 0.0005 us (at most 1) at typ; 4 values from 0.0005 to 0.0005
    row mode_offset, met on the schematic: 1.68579 mV (at most 20) at slow_hot; 4 values from 1.3751 to 1.6858
