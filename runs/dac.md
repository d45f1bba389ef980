# dac over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-20 20:29 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | iu_ua | ibd_ua | vin_cm | vhi | dac_ratio_pct | unit_margin_mv | switch_margin_mv | dac_margin_mv | replica_margin_mv | yd_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.77359 | 10.04 | 0.66311 | 0.91041 | 0.16449 | 127.34 | 128.49 | 127.34 | -19.191 | -13.92 |  |
| slow_cold | 0.77005 | 10.004 | 0.6215 | 1.03 | 0.070525 | 186.54 | 101.38 | 101.38 | 25.36 | -5.4834 |  |
| slow_hot | 0.77124 | 10.02 | 0.62116 | 0.95998 | 0.058658 | 90.416 | 62.14 | 62.14 | 8.8411 | -5.3396 |  |
| fast_cold | 0.77591 | 10.06 | 0.70469 | 0.86121 | 0.26361 | 158.21 | 208.99 | 158.21 | -32.7 | -19.567 |  |

The rows on this bench, as signoff printed them:

    row dac_headroom, met on the schematic: 62.1401 mV (at least 50) at slow_hot; 4 values from 62.14 to 158.21
