# channel over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -corners typ -out runs/modes channel railstart s1loop ff2loop headroom` on 2026-12-20 19:15 UTC, which ran `signoff sim signoff/britia.toml channel railstart s1loop ff2loop headroom --corner typ --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | dmax | tdone | done_us | offset_v | offset_mv | c5 | c4 | c3 | c2 | c1 | c0 | vddf | code | vout_vpp | spur_dbc | rest_dbc | p_mw | vin_cm | start_us | zt_dbohm | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 1 | 6.3532e-6 | 1.3532 | 0.0015293 | 1.5293 | 0 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 31 | 0.2947 | -99.575 | -93.901 | 2.1122 | 0.67732 | 1.83 | 71.959 |  |

The rows on this bench, as signoff printed them:

    row power, met on the schematic: 2.1122 mW (at most 3.6) at typ
    row channel_zt, met on the schematic: 71.9588 dBohm (at least 70.5, at most 73.5) at typ
    row startup, met on the schematic: 1.83 us (at most 3) at typ
    row channel_typ, met on the schematic: 71.9588 dBohm (at least 70.5, at most 73.5) at typ
