# modes over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-20 20:29 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | dlow | dmin | cmax | tdone | done_us | off10_mv | off40_mv | off20_mv | off10b_mv | settle1_us | settle2_us | settle3_us | kick_mv | mode_settle_us | mode_offset_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.5288 | 1.5287 | 1.5287 | 1.5287 | 0.0005 | 0.0005 | 0.0005 | 0.71884 | 0.0005 | 1.5288 |  |
| slow_cold | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.6623 | 1.6622 | 1.6622 | 1.6622 | 0.0005 | 0.0005 | 0.0005 | 0.79814 | 0.0005 | 1.6623 |  |
| slow_hot | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.6856 | 1.6854 | 1.6854 | 1.6854 | 0.0005 | 0.0005 | 0.0005 | 0.77812 | 0.0005 | 1.6856 |  |
| fast_cold | 0 | 1 | 0 | 1.7532e-6 | 1.3532 | 1.3749 | 1.3749 | 1.3749 | 1.3749 | 0.0005 | 0.0005 | 0.0005 | 0.66148 | 0.0005 | 1.3749 |  |

The rows on this bench, as signoff printed them:

    row mode_settle, met on the schematic: 0.0005 us (at most 1) at typ; 4 values from 0.0005 to 0.0005
    row mode_offset, met on the schematic: 1.68558 mV (at most 20) at slow_hot; 4 values from 1.3749 to 1.6856
