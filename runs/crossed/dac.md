# dac over the corners

Made by `tclsh scripts/corners.tcl -jobs 2 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-21 09:18 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 2 --out build/corners/runs_crossed`.
Generated file; failures are recorded, not dropped.

| run | iu_ua | ibd_ua | vin_cm | vhi | dac_ratio_pct | unit_margin_mv | switch_margin_mv | dac_margin_mv | replica_margin_mv | yd_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.77332 | 10.037 | 0.663 | 0.91045 | 0.16449 | 127.42 | 128.34 | 127.42 | -19.284 | -13.919 |  |
| slow_cold | 0.77024 | 10.006 | 0.6214 | 1.0304 | 0.070424 | 186.84 | 100.96 | 100.96 | 25.052 | -5.4794 |  |
| slow_hot | 0.77126 | 10.021 | 0.62101 | 0.96032 | 0.058454 | 90.687 | 61.718 | 61.718 | 8.5542 | -5.3311 |  |
| fast_cold | 0.77541 | 10.054 | 0.70461 | 0.86119 | 0.26377 | 158.27 | 208.91 | 158.27 | -32.776 | -19.572 |  |
| ss_hot_lv_bcs | 0.77196 | 10.028 | 0.63165 | 0.96043 | 0.072415 | 91.574 | 71.557 | 71.557 | 8.6211 | -6.2459 |  |
| ff_hot_lv_wcs | 0.77751 | 10.088 | 0.62248 | 0.77496 | 0.19353 | 53.083 | 95.31 | 53.083 | -44.976 | -15.461 |  |
| ff_hot_lv_bcs | 0.77645 | 10.071 | 0.6333 | 0.77464 | 0.22604 | 53.985 | 105.58 | 53.985 | -45.047 | -16.401 |  |
| fs_hot_lv_wcs | 0.77454 | 10.053 | 0.62176 | 0.82105 | 0.1583 | 62.935 | 85.081 | 62.935 | -33.614 | -12.981 |  |
| fs_hot_lv_bcs | 0.77429 | 10.047 | 0.63248 | 0.82094 | 0.18276 | 63.858 | 95.103 | 63.858 | -33.639 | -13.92 |  |
| sf_hot_lv_wcs | 0.77295 | 10.039 | 0.62151 | 0.91782 | 0.089242 | 84.591 | 65.09 | 65.09 | -10.193 | -7.9438 |  |
| sf_hot_lv_bcs | 0.77341 | 10.044 | 0.63223 | 0.9179 | 0.10541 | 85.529 | 75.001 | 75.001 | -10.167 | -8.8874 |  |
| fs_cold_lv_wcs | 0.77177 | 10.018 | 0.6217 | 0.90379 | 0.15017 | 160.98 | 121.82 | 121.82 | -19.862 | -11.884 |  |
| sf_cold_lv_wcs | 0.77155 | 10.02 | 0.62123 | 0.99539 | 0.097605 | 183.36 | 101.27 | 101.27 | 3.5685 | -7.6208 |  |
| ss_cold_hv_bcs | 0.77282 | 10.032 | 0.70419 | 1.0489 | 0.1456 | 207.71 | 164.17 | 164.17 | 9.1956 | -11.005 |  |
| ff_cold_hv_wcs | 0.77479 | 10.048 | 0.69402 | 0.86111 | 0.24532 | 157.61 | 198.88 | 157.61 | -32.791 | -18.91 |  |
| fs_cold_hv_bcs | 0.77436 | 10.043 | 0.70452 | 0.90743 | 0.23854 | 169.3 | 197.54 | 169.3 | -22.604 | -17.528 |  |
| sf_cold_hv_bcs | 0.77404 | 10.045 | 0.70414 | 1.0035 | 0.17768 | 195.48 | 173.42 | 173.42 | -3.1252 | -13.248 |  |

The rows on this bench, as signoff printed them:

    row dac_headroom, met: 53.0831 mV (at least 50) at ff_hot_lv_wcs; 17 values from 53.083 to 173.42
