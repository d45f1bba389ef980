# dac over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:33 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs`.
Generated file; failures are recorded, not dropped.

| run | iu_ua | ibd_ua | vin_cm | vhi | dac_ratio_pct | unit_margin_mv | switch_margin_mv | dac_margin_mv | replica_margin_mv | yd_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.77332 | 10.037 | 0.663 | 0.91045 | 0.16449 | 127.42 | 128.34 | 127.42 | -19.284 | -13.919 |  |
| slow_cold | 0.77024 | 10.006 | 0.6214 | 1.0304 | 0.070424 | 186.84 | 100.96 | 100.96 | 25.052 | -5.4794 |  |
| slow_hot | 0.77126 | 10.021 | 0.62101 | 0.96032 | 0.058454 | 90.687 | 61.718 | 61.718 | 8.5542 | -5.3311 |  |
| fast_cold | 0.77541 | 10.054 | 0.70461 | 0.86119 | 0.26377 | 158.27 | 208.91 | 158.27 | -32.776 | -19.572 |  |

The rows on this bench, as signoff printed them:

    row dac_headroom, met: 61.7183 mV (at least 50) at slow_hot; 4 values from 61.718 to 158.27
