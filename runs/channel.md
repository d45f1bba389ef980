# channel over the corners

Made by `tclsh scripts/corners.tcl ota_ol loop cmloop hd3 noise span railstart channel trim bias dac comp` on 2026-12-20 06:13 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop hd3 noise span railstart channel trim bias dac comp --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 2`.
Generated file; failures are recorded, not dropped.

| run | dmax | tdone | done_us | offset_v | offset_mv | c5 | c4 | c3 | c2 | c1 | c0 | vddf | code | vout_vpp | spur_dbc | rest_dbc | p_mw | vin_cm | start_us | zt_dbohm | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 1 | 6.3532e-6 | 1.3532 | 0.0015321 | 1.5321 | 0 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 31 | 0.29556 | -103.38 | -95.487 | 2.008 | 0.67291 | 1.812 | 71.969 |  |
| slow_cold | 1 | 6.3532e-6 | 1.3532 | 0.0016637 | 1.6637 | 0 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 31 | 0.32173 | -103.83 | -95.63 | 1.7809 | 0.63103 | 2.136 | 72.697 |  |
| slow_hot | 1 | 6.3532e-6 | 1.3532 | 0.00169 | 1.69 | 0 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 31 | 0.32617 | -91.38 | -88.734 | 1.8326 | 0.63262 | 1.984 | 72.844 |  |
| fast_cold | 1 | 6.3532e-6 | 1.3532 | 0.0013769 | 1.3769 | 0 | 1.26 | 1.26 | 1.26 | 1.26 | 1.26 | 1.26 | 31 | 0.26531 | -110.27 | -97.165 | 2.1993 | 0.71315 | 1.658 | 71.017 |  |

The rows on this bench, as signoff printed them:

    row power, met on the schematic: 2.1993 mW (at most 3.6) at fast_cold; 4 values from 1.7809 to 2.1993
    row channel_zt, met on the schematic: 71.0175 dBohm (at least 70.5, at most 73.5) at fast_cold; 4 values from 71.017 to 72.844
    row startup, met on the schematic: 2.136 us (at most 3) at slow_cold; 4 values from 1.658 to 2.136
    row channel_typ, met on the schematic: 71.0175 dBohm (at least 70.5, at most 73.5) at fast_cold; 4 values from 71.017 to 72.844
