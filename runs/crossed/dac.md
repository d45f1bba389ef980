# dac over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-21 03:13 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | iu_ua | ibd_ua | vin_cm | vhi | dac_ratio_pct | unit_margin_mv | switch_margin_mv | dac_margin_mv | replica_margin_mv | yd_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.77359 | 10.04 | 0.66311 | 0.91051 | 0.16451 | 127.42 | 128.41 | 127.42 | -19.271 | -13.923 |  |
| slow_cold | 0.77005 | 10.004 | 0.6215 | 1.0304 | 0.070549 | 186.86 | 101.06 | 101.06 | 25.032 | -5.4878 |  |
| slow_hot | 0.77124 | 10.02 | 0.62116 | 0.96032 | 0.058626 | 90.701 | 61.854 | 61.854 | 8.5516 | -5.3443 |  |
| fast_cold | 0.77591 | 10.06 | 0.70469 | 0.86128 | 0.26367 | 158.27 | 208.93 | 158.27 | -32.761 | -19.572 |  |
| ss_hot_lv_bcs | 0.77191 | 10.027 | 0.63178 | 0.96042 | 0.072577 | 91.589 | 71.683 | 71.683 | 8.6146 | -6.2583 |  |
| ff_hot_lv_wcs | 0.77849 | 10.101 | 0.62261 | 0.77521 | 0.19315 | 53.086 | 95.275 | 53.086 | -44.922 | -15.45 |  |
| ff_hot_lv_bcs | 0.77717 | 10.08 | 0.63342 | 0.77482 | 0.22582 | 53.989 | 105.58 | 53.989 | -45.008 | -16.396 |  |
| fs_hot_lv_wcs | 0.77505 | 10.06 | 0.62187 | 0.82117 | 0.15821 | 62.939 | 85.106 | 62.939 | -33.584 | -12.979 |  |
| fs_hot_lv_bcs | 0.77466 | 10.052 | 0.63259 | 0.82103 | 0.18422 | 63.699 | 95.141 | 63.699 | -33.617 | -13.92 |  |
| sf_hot_lv_wcs | 0.77318 | 10.042 | 0.62167 | 0.91787 | 0.089363 | 84.599 | 65.212 | 65.212 | -10.176 | -7.9537 |  |
| sf_hot_lv_bcs | 0.77359 | 10.046 | 0.63238 | 0.91794 | 0.10552 | 85.537 | 75.114 | 75.114 | -10.154 | -8.8967 |  |
| fs_cold_lv_wcs | 0.77182 | 10.019 | 0.6218 | 0.9038 | 0.15026 | 160.99 | 121.91 | 121.91 | -19.861 | -11.89 |  |
| sf_cold_lv_wcs | 0.77157 | 10.021 | 0.62135 | 0.99539 | 0.097715 | 183.37 | 101.38 | 101.38 | 3.5692 | -7.6285 |  |
| ss_cold_hv_bcs | 0.7729 | 10.033 | 0.70425 | 1.0489 | 0.14563 | 207.71 | 164.21 | 164.21 | 9.1986 | -11.007 |  |
| ff_cold_hv_wcs | 0.77524 | 10.053 | 0.69412 | 0.86119 | 0.24526 | 157.61 | 198.93 | 157.61 | -32.777 | -18.911 |  |
| fs_cold_hv_bcs | 0.7747 | 10.047 | 0.70458 | 0.90749 | 0.23849 | 169.3 | 197.56 | 169.3 | -22.593 | -17.527 |  |
| sf_cold_hv_bcs | 0.7743 | 10.048 | 0.70422 | 1.0036 | 0.17767 | 195.48 | 173.46 | 173.46 | -3.1162 | -13.25 |  |

The rows on this bench, as signoff printed them:

    row dac_headroom, met on the schematic: 53.0856 mV (at least 50) at ff_hot_lv_wcs; 17 values from 53.086 to 173.46
