# channel over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -schematic -out runs/schematic ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:23 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs_schematic --schematic`.
Generated file; failures are recorded, not dropped.

| run | dmax | tdone | done_us | offset_v | offset_mv | c5 | c4 | c3 | c2 | c1 | c0 | vddf | code | vout_vpp | spur_dbc | rest_dbc | p_mw | vin_cm | start_us | zt_dbohm | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 1 | 6.3532e-6 | 1.3532 | 0.0015285 | 1.5285 | 0 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 31 | 0.29474 | -99.849 | -94.067 | 2.1013 | 0.6631 | 0.67 | 71.959 |  |
| slow_cold | 1 | 6.3532e-6 | 1.3532 | 0.0016631 | 1.663 | 0 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 31 | 0.32107 | -104.68 | -95.866 | 1.8478 | 0.6215 | 0.792 | 72.685 |  |
| slow_hot | 1 | 6.3532e-6 | 1.3532 | 0.0016862 | 1.6862 | 0 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 31 | 0.32504 | -93.976 | -90.756 | 1.9173 | 0.62114 | 0.788 | 72.831 |  |
| fast_cold | 1 | 6.3532e-6 | 1.3532 | 0.0013742 | 1.3742 | 0 | 1.26 | 1.26 | 1.26 | 1.26 | 1.26 | 1.26 | 31 | 0.26482 | -105.45 | -96.306 | 2.2976 | 0.70469 | 0.562 | 71.011 |  |

The rows on this bench, as signoff printed them:

    row power, met on the schematic: 2.29764 mW (at most 3.6) at fast_cold; 4 values from 1.8478 to 2.2976
    row channel_zt, met on the schematic: 71.0108 dBohm (at least 70.5, at most 73.5) at fast_cold; 4 values from 71.011 to 72.831
    row startup, met on the schematic: 0.792 us (at most 3) at slow_cold; 4 values from 0.562 to 0.792
    row channel_typ, met on the schematic: 71.0108 dBohm (at least 70.5, at most 73.5) at fast_cold; 4 values from 71.011 to 72.831
