# modes over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:33 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs`.
Generated file; failures are recorded, not dropped.

| run | dlow | dmin | cmax | tdone | done_us | off10_mv | off40_mv | off20_mv | off10b_mv | settle1_us | settle2_us | settle3_us | kick_mv | vout_vpp | mode_settle_us | mode_offset_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.5277 | 1.5277 | 1.5277 | 1.5277 | 0.01 | 0.038 | 0.075 | 143.98 | 0.59991 | 0.075 | 1.5277 |  |
| slow_cold | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.6622 | 1.6622 | 1.6622 | 1.6622 | 0.005 | 0.048 | 0.093 | 138.93 | 0.59993 | 0.093 | 1.6622 |  |
| slow_hot | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.6846 | 1.6846 | 1.6846 | 1.6846 | 0.01 | 0.047 | 0.092 | 139.42 | 0.59988 | 0.092 | 1.6846 |  |
| fast_cold | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.3737 | 1.3737 | 1.3737 | 1.3737 | 0.01 | 0.03 | 0.06 | 147.39 | 0.59992 | 0.06 | 1.3737 |  |

The rows on this bench, as signoff printed them:

    row mode_settle, met: 0.093 us (at most 1) at slow_cold; 4 values from 0.06 to 0.093
    row mode_offset, met: 1.68463 mV (at most 20) at slow_hot; 4 values from 1.3737 to 1.6846
