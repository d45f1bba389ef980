# modes over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 02:38 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | dlow | dmin | cmax | tdone | done_us | off10_mv | off40_mv | off20_mv | off10b_mv | settle1_us | settle2_us | settle3_us | kick_mv | vout_vpp | mode_settle_us | mode_offset_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.5282 | 1.5282 | 1.5282 | 1.5282 | 0.003 | 0.037 | 0.073 | 135.13 | 0.59991 | 0.073 | 1.5282 |  |
| slow_cold | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.6618 | 1.6618 | 1.6618 | 1.6618 | 0.004 | 0.047 | 0.092 | 132.91 | 0.59993 | 0.092 | 1.6618 |  |
| slow_hot | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.6846 | 1.6846 | 1.6846 | 1.6846 | 0.004 | 0.046 | 0.09 | 132.68 | 0.59988 | 0.09 | 1.6846 |  |
| fast_cold | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.3746 | 1.3746 | 1.3746 | 1.3746 | 0.002 | 0.03 | 0.059 | 136.73 | 0.59992 | 0.059 | 1.3746 |  |

The rows on this bench, as signoff printed them:

    row mode_settle, met on the schematic: 0.092 us (at most 1) at slow_cold; 4 values from 0.059 to 0.092
    row mode_offset, met on the schematic: 1.68458 mV (at most 20) at slow_hot; 4 values from 1.3746 to 1.6846
