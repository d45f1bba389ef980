# dac over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim` on 2026-12-20 08:16 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | iu_ua | ibd_ua | vin_cm | vhi | dac_ratio_pct | unit_margin_mv | switch_margin_mv | dac_margin_mv | replica_margin_mv | yd_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.77368 | 10.04 | 0.67413 | 0.91041 | 0.17579 | 128.19 | 138.8 | 128.19 | -19.191 | -14.771 |  |
| slow_cold | 0.77012 | 10.004 | 0.63162 | 1.03 | 0.079774 | 187.19 | 111.03 | 111.03 | 25.36 | -6.1383 |  |
| slow_hot | 0.77136 | 10.02 | 0.63414 | 0.95998 | 0.073322 | 91.543 | 74.176 | 74.176 | 8.8412 | -6.4699 |  |
| fast_cold | 0.77599 | 10.06 | 0.71411 | 0.86121 | 0.27257 | 158.79 | 217.93 | 158.79 | -32.7 | -20.157 |  |

The rows on this bench, as signoff printed them:

    row dac_headroom, met on the schematic: 74.1759 mV (at least 50) at slow_hot; 4 values from 74.176 to 158.79
