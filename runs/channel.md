# channel over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim` on 2026-12-20 08:16 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | dmax | tdone | done_us | offset_v | offset_mv | c5 | c4 | c3 | c2 | c1 | c0 | vddf | code | vout_vpp | spur_dbc | rest_dbc | p_mw | vin_cm | start_us | zt_dbohm | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 1 | 6.3532e-6 | 1.3532 | 0.0015277 | 1.5277 | 0 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 31 | 0.29448 | -99.296 | -93.781 | 2.0393 | 0.6742 | 1.836 | 71.958 |  |
| slow_cold | 1 | 6.3532e-6 | 1.3532 | 0.0016614 | 1.6615 | 0 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 31 | 0.32107 | -101.16 | -94.56 | 1.7932 | 0.63169 | 2.132 | 72.692 |  |
| slow_hot | 1 | 6.3532e-6 | 1.3532 | 0.0016843 | 1.6843 | 0 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 31 | 0.32472 | -92.649 | -89.8 | 1.8603 | 0.63423 | 2.024 | 72.832 |  |
| fast_cold | 1 | 6.3532e-6 | 1.3532 | 0.0013741 | 1.3741 | 0 | 1.26 | 1.26 | 1.26 | 1.26 | 1.26 | 1.26 | 31 | 0.26464 | -105.39 | -96.312 | 2.2312 | 0.71416 | 1.67 | 71.01 |  |

The rows on this bench, as signoff printed them:

    row power, met on the schematic: 2.23117 mW (at most 3.6) at fast_cold; 4 values from 1.7932 to 2.2312
    row channel_zt, met on the schematic: 71.01 dBohm (at least 70.5, at most 73.5) at fast_cold; 4 values from 71.01 to 72.832
    row startup, met on the schematic: 2.132 us (at most 3) at slow_cold; 4 values from 1.67 to 2.132
    row channel_typ, met on the schematic: 71.01 dBohm (at least 70.5, at most 73.5) at fast_cold; 4 values from 71.01 to 72.832
