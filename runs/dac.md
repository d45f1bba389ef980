# dac over the corners

Made by `tclsh scripts/corners.tcl ota_ol loop cmloop hd3 noise span railstart channel trim bias dac comp` on 2026-12-20 06:13 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop hd3 noise span railstart channel trim bias dac comp --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 2`.
Generated file; failures are recorded, not dropped.

| run | iu_ua | ibd_ua | vin_cm | vhi | dac_ratio_pct | unit_margin_mv | switch_margin_mv | dac_margin_mv | replica_margin_mv | yd_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.77367 | 10.04 | 0.67283 | 0.91041 | 0.17447 | 128.09 | 137.63 | 128.09 | -19.191 | -14.671 |  |
| slow_cold | 0.77012 | 10.004 | 0.63096 | 1.03 | 0.079172 | 187.15 | 110.43 | 110.43 | 25.36 | -6.0957 |  |
| slow_hot | 0.77134 | 10.02 | 0.63252 | 0.95998 | 0.071514 | 91.409 | 72.734 | 72.734 | 8.8412 | -6.3304 |  |
| fast_cold | 0.77598 | 10.06 | 0.71309 | 0.86121 | 0.27161 | 158.73 | 216.99 | 158.73 | -32.7 | -20.094 |  |

The rows on this bench, as signoff printed them:

    row dac_headroom, met on the schematic: 72.7338 mV (at least 50) at slow_hot; 4 values from 72.734 to 158.73
