# trim over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:33 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs`.
Generated file; failures are recorded, not dropped.

| run | rfi | pre_v | pre_mv | pre_in_mv | vin_cm | dlow1 | dlow2 | dlow3 | dhi1 | dhi2 | dhi3 | td1 | td2 | td3 | r1 | r2 | r3 | c5 | c4 | c3 | c2 | c1 | c0 | vh | code | resid1_mv | resid2_mv | resid3_mv | done1_us | done2_us | done3_us | resid_mv | done_us | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | -0.0005001931 | -0.00150311 | -1.50311 | -0.501166 | 0.6629989 | 0.0 | 0.0 | 0.0 | 1.0 | 1.0 | 1.0 | 1.6532e-6 | 4.6535e-6 | 7.6532e-6 | 0.001528825 | 0.001303795 | 0.001755586 | 0.0 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 31 | 1.52882 | 1.3038 | 1.75559 | 1.3532 | 1.3535 | 1.3532 | 1.75559 | 1.3535 |  |
| slow_cold | -0.0004593164 | -0.001644619 | -1.64462 | -0.51764 | 0.6213971 | 0.0 | 0.0 | 0.0 | 1.0 | 1.0 | 1.0 | 1.6532e-6 | 4.6535e-6 | 7.6532e-6 | 0.001663416 | 0.001589227 | 0.001736798 | 0.0 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 31 | 1.66342 | 1.58923 | 1.7368 | 1.3532 | 1.3535 | 1.3532 | 1.7368 | 1.3535 |  |
| slow_hot | -0.0004508701 | -0.001656805 | -1.6568 | -0.514866 | 0.6210181 | 0.0 | 0.0 | 0.0 | 1.0 | 1.0 | 1.0 | 1.6532e-6 | 4.6535e-6 | 7.6532e-6 | 0.001686696 | 0.001557999 | 0.001817643 | 0.0 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 31 | 1.6867 | 1.558 | 1.81764 | 1.3532 | 1.3535 | 1.3532 | 1.81764 | 1.3535 |  |
| fast_cold | -0.0005592616 | -0.001356411 | -1.35641 | -0.486505 | 0.704606 | 0.0 | 0.0 | 0.0 | 1.0 | 1.0 | 1.0 | 1.6532e-6 | 4.653001e-6 | 7.6532e-6 | 0.001374422 | 0.001071758 | 0.001676005 | 0.0 | 1.26 | 1.26 | 1.26 | 1.26 | 1.26 | 1.26 | 31 | 1.37442 | 1.07176 | 1.676 | 1.3532 | 1.353 | 1.3532 | 1.676 | 1.3532 |  |
