# channel over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim` on 2026-12-20 15:06 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | dmax | tdone | done_us | offset_v | offset_mv | c5 | c4 | c3 | c2 | c1 | c0 | vddf | code | vout_vpp | spur_dbc | rest_dbc | p_mw | vin_cm | start_us | zt_dbohm | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 1 | 6.3532e-6 | 1.3532 | 0.0015293 | 1.5293 | 0 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 31 | 0.29479 | -99.522 | -93.881 | 2.1122 | 0.67732 | 1.828 | 71.961 |  |
| slow_cold | 1 | 6.3532e-6 | 1.3532 | 0.0016629 | 1.6628 | 0 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 31 | 0.32135 | -101.36 | -94.652 | 1.8567 | 0.63372 | 2.12 | 72.694 |  |
| slow_hot | 1 | 6.3532e-6 | 1.3532 | 0.0016866 | 1.6866 | 0 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 | 31 | 0.32514 | -92.935 | -89.971 | 1.9282 | 0.63799 | 2.012 | 72.836 |  |
| fast_cold | 1 | 6.3532e-6 | 1.3532 | 0.0013752 | 1.3752 | 0 | 1.26 | 1.26 | 1.26 | 1.26 | 1.26 | 1.26 | 31 | 0.26484 | -105.63 | -96.366 | 2.3087 | 0.71667 | 1.662 | 71.012 |  |

The rows on this bench, as signoff printed them:

    row power, met on the schematic: 2.30874 mW (at most 3.6) at fast_cold; 4 values from 1.8567 to 2.3087
    row channel_zt, met on the schematic: 71.0123 dBohm (at least 70.5, at most 73.5) at fast_cold; 4 values from 71.012 to 72.836
    row startup, met on the schematic: 2.12 us (at most 3) at slow_cold; 4 values from 1.662 to 2.12
    row channel_typ, met on the schematic: 71.0123 dBohm (at least 70.5, at most 73.5) at fast_cold; 4 values from 71.012 to 72.836
