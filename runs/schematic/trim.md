# trim over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -schematic -out runs/schematic ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:23 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs_schematic --schematic`.
Generated file; failures are recorded, not dropped.

| run | rfi | pre_v | pre_mv | pre_in_mv | vin_cm | dlow1 | dlow2 | dlow3 | dhi1 | dhi2 | dhi3 | td1 | td2 | td3 | r1 | r2 | r3 | c5 | c4 | c3 | c2 | c1 | c0 | vh | code | resid1_mv | resid2_mv | resid3_mv | done1_us | done2_us | done3_us | resid_mv | done_us | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | -0.0005001931 | -0.001507328 | -1.50733 | -0.502572 | 0.6630002 | 0.0 | 0.0 | 0.0 | 1.0 | 1.0 | 1.0 | 1.6532e-6 | 4.6535e-6 | 7.6532e-6 | 0.001528546 | 0.001323341 | 0.001731887 | 0.0 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 31 | 1.52855 | 1.32334 | 1.73189 | 1.3532 | 1.3535 | 1.3532 | 1.73189 | 1.3535 |  |
| slow_cold | -0.0004593164 | -0.001648767 | -1.64877 | -0.518946 | 0.6214021 | 0.0 | 0.0 | 0.0 | 1.0 | 1.0 | 1.0 | 1.6532e-6 | 4.6535e-6 | 7.6532e-6 | 0.001663054 | 0.001611932 | 0.001712124 | 0.0 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 31 | 1.66305 | 1.61193 | 1.71212 | 1.3532 | 1.3535 | 1.3532 | 1.71212 | 1.3535 |  |
| slow_hot | -0.0004508701 | -0.001666811 | -1.66681 | -0.517976 | 0.6210167 | 0.0 | 0.0 | 0.0 | 1.0 | 1.0 | 1.0 | 1.6532e-6 | 4.6535e-6 | 7.6532e-6 | 0.001686251 | 0.001577523 | 0.001792548 | 0.0 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 31 | 1.68625 | 1.57752 | 1.79255 | 1.3532 | 1.3535 | 1.3532 | 1.79255 | 1.3535 |  |
| fast_cold | -0.0005592616 | -0.001358282 | -1.35828 | -0.487176 | 0.7046107 | 0.0 | 0.0 | 0.0 | 1.0 | 1.0 | 1.0 | 1.6532e-6 | 4.65308e-6 | 7.6532e-6 | 0.001374156 | 0.00109328 | 0.001653362 | 0.0 | 1.26 | 1.26 | 1.26 | 1.26 | 1.26 | 1.26 | 31 | 1.37416 | 1.09328 | 1.65336 | 1.3532 | 1.35308 | 1.3532 | 1.65336 | 1.3532 |  |
