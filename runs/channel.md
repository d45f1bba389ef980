# channel over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:33 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs`.
Generated file; failures are recorded, not dropped.

| run | dmax | tdone | done_us | offset_v | offset_mv | c5 | c4 | c3 | c2 | c1 | c0 | vddf | code | vout_vpp | spur_dbc | rest_dbc | p_mw | vin_cm | start_us | zt_dbohm | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 1 | 6.3532e-6 | 1.3532 | 0.0015288 | 1.5288 | 0 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 31 | 0.2947 | -99.533 | -93.549 | 2.1014 | 0.66311 | 0.682 | 71.959 |  |
| slow_cold | 1 | 6.3532e-6 | 1.3532 | 0.0016634 | 1.6634 | 0 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 31 | 0.32101 | -104.54 | -95.225 | 1.8479 | 0.62151 | 0.794 | 72.685 |  |
| slow_hot | 1 | 6.3532e-6 | 1.3532 | 0.0016867 | 1.6867 | 0 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 31 | 0.32497 | -93.59 | -90.061 | 1.9174 | 0.62114 | 0.796 | 72.831 |  |
| fast_cold | 1 | 6.3532e-6 | 1.3532 | 0.0013744 | 1.3744 | 0 | 1.26 | 1.26 | 1.26 | 1.26 | 1.26 | 1.26 | 31 | 0.2648 | -105.18 | -95.888 | 2.2977 | 0.70469 | 0.574 | 71.011 |  |

The rows on this bench, as signoff printed them:

    row power, met: 2.29771 mW (at most 3.6) at fast_cold; 4 values from 1.8479 to 2.2977
    row channel_zt, met: 71.0108 dBohm (at least 70.5, at most 73.5) at fast_cold; 4 values from 71.011 to 72.831
    row startup, met: 0.796 us (at most 3) at slow_hot; 4 values from 0.574 to 0.796
    row channel_typ, met: 71.0108 dBohm (at least 70.5, at most 73.5) at fast_cold; 4 values from 71.011 to 72.831
