# dac over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 02:38 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | iu_ua | ibd_ua | vin_cm | vhi | dac_ratio_pct | unit_margin_mv | switch_margin_mv | dac_margin_mv | replica_margin_mv | yd_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.77359 | 10.04 | 0.66311 | 0.91051 | 0.16451 | 127.42 | 128.41 | 127.42 | -19.271 | -13.923 |  |
| slow_cold | 0.77005 | 10.004 | 0.6215 | 1.0304 | 0.070549 | 186.86 | 101.06 | 101.06 | 25.032 | -5.4878 |  |
| slow_hot | 0.77124 | 10.02 | 0.62116 | 0.96032 | 0.058626 | 90.701 | 61.854 | 61.854 | 8.5516 | -5.3443 |  |
| fast_cold | 0.77591 | 10.06 | 0.70469 | 0.86128 | 0.26367 | 158.27 | 208.93 | 158.27 | -32.761 | -19.572 |  |

The rows on this bench, as signoff printed them:

    row dac_headroom, met on the schematic: 61.8544 mV (at least 50) at slow_hot; 4 values from 61.854 to 158.27
