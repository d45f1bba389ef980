# modes over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -schematic -out runs/schematic ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:23 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs_schematic --schematic`.
Generated file; failures are recorded, not dropped.

| run | dlow | dmin | cmax | tdone | done_us | off10_mv | off40_mv | off20_mv | off10b_mv | settle1_us | settle2_us | settle3_us | kick_mv | vout_vpp | mode_settle_us | mode_offset_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.5278 | 1.5278 | 1.5278 | 1.5278 | 0.003 | 0.036 | 0.073 | 135.29 | 0.59991 | 0.073 | 1.5278 |  |
| slow_cold | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.6623 | 1.6623 | 1.6623 | 1.6623 | 0.003 | 0.046 | 0.091 | 133.18 | 0.59993 | 0.091 | 1.6623 |  |
| slow_hot | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.6847 | 1.6847 | 1.6847 | 1.6847 | 0.004 | 0.045 | 0.09 | 133.04 | 0.59988 | 0.09 | 1.6847 |  |
| fast_cold | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.3738 | 1.3738 | 1.3738 | 1.3738 | 0.002 | 0.029 | 0.058 | 137 | 0.59992 | 0.058 | 1.3738 |  |

The rows on this bench, as signoff printed them:

    row mode_settle, met on the schematic: 0.091 us (at most 1) at slow_cold; 4 values from 0.058 to 0.091
    row mode_offset, met on the schematic: 1.68475 mV (at most 20) at slow_hot; 4 values from 1.3738 to 1.6847
