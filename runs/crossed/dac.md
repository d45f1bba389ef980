# dac over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 08:40 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | iu_ua | ibd_ua | vin_cm | vhi | dac_ratio_pct | unit_margin_mv | switch_margin_mv | dac_margin_mv | replica_margin_mv | yd_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.77368 | 10.04 | 0.67413 | 0.91041 | 0.17579 | 128.19 | 138.8 | 128.19 | -19.191 | -14.771 |  |
| slow_cold | 0.77012 | 10.004 | 0.63162 | 1.03 | 0.079774 | 187.19 | 111.03 | 111.03 | 25.36 | -6.1383 |  |
| slow_hot | 0.77136 | 10.02 | 0.63414 | 0.95998 | 0.073322 | 91.543 | 74.176 | 74.176 | 8.8412 | -6.4699 |  |
| fast_cold | 0.77599 | 10.06 | 0.71411 | 0.86121 | 0.27257 | 158.79 | 217.93 | 158.79 | -32.7 | -20.157 |  |
| ss_hot_lv_bcs | 0.77201 | 10.027 | 0.64376 | 0.96008 | 0.085927 | 92.329 | 83.087 | 83.087 | 8.9048 | -7.283 |  |
| ff_hot_lv_wcs | 0.77864 | 10.101 | 0.63574 | 0.7751 | 0.212 | 54.103 | 107.5 | 54.103 | -44.835 | -16.552 |  |
| ff_hot_lv_bcs | 0.77731 | 10.081 | 0.64538 | 0.77471 | 0.24268 | 54.896 | 116.74 | 54.896 | -44.921 | -17.386 |  |
| fs_hot_lv_wcs | 0.77519 | 10.06 | 0.6355 | 0.82107 | 0.17656 | 64.031 | 97.79 | 64.031 | -33.497 | -14.159 |  |
| fs_hot_lv_bcs | 0.77479 | 10.052 | 0.64517 | 0.82092 | 0.19937 | 64.85 | 106.87 | 64.85 | -33.53 | -14.995 |  |
| sf_hot_lv_wcs | 0.7733 | 10.042 | 0.63467 | 0.91766 | 0.10483 | 85.574 | 77.402 | 77.402 | -10.001 | -9.1017 |  |
| sf_hot_lv_bcs | 0.7737 | 10.046 | 0.64426 | 0.91773 | 0.11943 | 86.399 | 86.279 | 86.279 | -9.9787 | -9.9318 |  |
| fs_cold_lv_wcs | 0.7719 | 10.019 | 0.63217 | 0.90371 | 0.16092 | 161.62 | 131.8 | 131.8 | -19.783 | -12.599 |  |
| sf_cold_lv_wcs | 0.77165 | 10.021 | 0.63186 | 0.99513 | 0.10782 | 183.85 | 111.59 | 111.59 | 3.797 | -8.3333 |  |
| ss_cold_hv_bcs | 0.77296 | 10.033 | 0.71325 | 1.0488 | 0.15316 | 208.18 | 172.89 | 172.89 | 9.2835 | -11.557 |  |
| ff_cold_hv_wcs | 0.77532 | 10.053 | 0.70466 | 0.86111 | 0.25535 | 158.22 | 208.99 | 158.22 | -32.716 | -19.574 |  |
| fs_cold_hv_bcs | 0.77477 | 10.047 | 0.71377 | 0.90743 | 0.24714 | 169.83 | 206.34 | 169.83 | -22.538 | -18.111 |  |
| sf_cold_hv_bcs | 0.77437 | 10.048 | 0.7135 | 1.0035 | 0.18588 | 195.99 | 182.37 | 182.37 | -3.0422 | -13.835 |  |

The rows on this bench, as signoff printed them:

    row dac_headroom, met on the schematic: 54.103 mV (at least 50) at ff_hot_lv_wcs; 17 values from 54.103 to 182.37
