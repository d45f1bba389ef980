# dac over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim` on 2026-12-20 15:06 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | iu_ua | ibd_ua | vin_cm | vhi | dac_ratio_pct | unit_margin_mv | switch_margin_mv | dac_margin_mv | replica_margin_mv | yd_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.7737 | 10.04 | 0.67725 | 0.91041 | 0.17896 | 128.43 | 141.74 | 128.43 | -19.191 | -15.011 |  |
| slow_cold | 0.77014 | 10.004 | 0.63365 | 1.03 | 0.081624 | 187.32 | 112.99 | 112.99 | 25.36 | -6.2693 |  |
| slow_hot | 0.77139 | 10.02 | 0.6379 | 0.95998 | 0.077517 | 91.868 | 77.698 | 77.698 | 8.8411 | -6.7943 |  |
| fast_cold | 0.776 | 10.06 | 0.71661 | 0.86121 | 0.27495 | 158.95 | 220.33 | 158.95 | -32.7 | -20.314 |  |

The rows on this bench, as signoff printed them:

    row dac_headroom, met on the schematic: 77.6979 mV (at least 50) at slow_hot; 4 values from 77.698 to 158.95
