# channel over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 02:38 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | dmax | tdone | done_us | offset_v | offset_mv | c5 | c4 | c3 | c2 | c1 | c0 | vddf | code | vout_vpp | spur_dbc | rest_dbc | p_mw | vin_cm | start_us | zt_dbohm | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 1 | 6.3532e-6 | 1.3532 | 0.0015294 | 1.5294 | 0 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 31 | 0.29471 | -99.545 | -93.494 | 2.1023 | 0.66322 | 0.68 | 71.959 |  |
| slow_cold | 1 | 6.3532e-6 | 1.3532 | 0.001663 | 1.663 | 0 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 31 | 0.32103 | -104.42 | -95.118 | 1.8478 | 0.6216 | 0.796 | 72.685 |  |
| slow_hot | 1 | 6.3532e-6 | 1.3532 | 0.0016866 | 1.6866 | 0 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 31 | 0.32498 | -93.591 | -90.012 | 1.9176 | 0.62129 | 0.8 | 72.831 |  |
| fast_cold | 1 | 6.3532e-6 | 1.3532 | 0.0013753 | 1.3753 | 0 | 1.26 | 1.26 | 1.26 | 1.26 | 1.26 | 1.26 | 31 | 0.2648 | -105.19 | -95.829 | 2.2994 | 0.70477 | 0.572 | 71.011 |  |

The rows on this bench, as signoff printed them:

    row power, met on the schematic: 2.29935 mW (at most 3.6) at fast_cold; 4 values from 1.8478 to 2.2994
    row channel_zt, met on the schematic: 71.011 dBohm (at least 70.5, at most 73.5) at fast_cold; 4 values from 71.011 to 72.831
    row startup, met on the schematic: 0.8 us (at most 3) at slow_hot; 4 values from 0.572 to 0.8
    row channel_typ, met on the schematic: 71.011 dBohm (at least 70.5, at most 73.5) at fast_cold; 4 values from 71.011 to 72.831
