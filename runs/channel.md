# channel over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp startup model channel trim` on 2026-12-20 18:42 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp startup model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | dmax | tdone | done_us | offset_v | offset_mv | c5 | c4 | c3 | c2 | c1 | c0 | vddf | code | vout_vpp | spur_dbc | rest_dbc | p_mw | vin_cm | start_us | zt_dbohm | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 1 | 6.3532e-6 | 1.3532 | 0.0015291 | 1.5291 | 0 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 31 | 0.2948 | -99.516 | -93.858 | 2.1023 | 0.66322 | 0.694 | 71.961 |  |
| slow_cold | 1 | 6.3532e-6 | 1.3532 | 0.0016627 | 1.6627 | 0 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 31 | 0.32135 | -101.13 | -94.504 | 1.8478 | 0.6216 | 0.822 | 72.694 |  |
| slow_hot | 1 | 6.3532e-6 | 1.3532 | 0.0016863 | 1.6864 | 0 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 31 | 0.32516 | -93.436 | -90.314 | 1.9176 | 0.62128 | 0.816 | 72.836 |  |
| fast_cold | 1 | 6.3532e-6 | 1.3532 | 0.0013751 | 1.3751 | 0 | 1.26 | 1.26 | 1.26 | 1.26 | 1.26 | 1.26 | 31 | 0.26485 | -105.21 | -96.154 | 2.2993 | 0.70478 | 0.582 | 71.012 |  |

The rows on this bench, as signoff printed them:

    row power, met on the schematic: 2.29934 mW (at most 3.6) at fast_cold; 4 values from 1.8478 to 2.2993
    row channel_zt, met on the schematic: 71.0124 dBohm (at least 70.5, at most 73.5) at fast_cold; 4 values from 71.012 to 72.836
    row startup, met on the schematic: 0.822 us (at most 3) at slow_cold; 4 values from 0.582 to 0.822
    row channel_typ, met on the schematic: 71.0124 dBohm (at least 70.5, at most 73.5) at fast_cold; 4 values from 71.012 to 72.836
