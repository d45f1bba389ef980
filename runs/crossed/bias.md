# bias over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-20 20:52 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | ib1_ua | ib2_ua | ibff_ua | ibc_ua | ibd_ua | ib_err_pct | bias_margin_mv | out_margin_mv | mn1c_margin_mv | mp1c_margin_mv | dvn_mv | dvp_mv | vcm_ratio | vin_cm | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 23.931 | 20.087 | 10.043 | 10.044 | 10.041 | 0.43948 | 75.921 | 349.6 | -2.7709 | 68.409 | 10.619 | 5.9734 | 0.59994 | 0.66311 |  |
| slow_cold | 23.853 | 20.012 | 10.005 | 10.007 | 10.004 | 0.61171 | 84.749 | 286.2 | 99.333 | 174.77 | 0.17409 | 2.6364 | 0.59994 | 0.6215 |  |
| slow_hot | 23.91 | 20.047 | 10.023 | 10.024 | 10.021 | 0.37314 | 51.171 | 188.68 | -30.508 | 38.475 | 6.1536 | 5.0139 | 0.59995 | 0.62116 |  |
| fast_cold | 23.927 | 20.128 | 10.064 | 10.065 | 10.062 | 0.64765 | 73.736 | 517.55 | 34.974 | 102.83 | 12.423 | 7.0022 | 0.59993 | 0.70469 |  |
| ss_hot_lv_bcs | 23.929 | 20.062 | 10.031 | 10.031 | 10.028 | 0.31532 | 50.444 | 223.29 | -3.7039 | 73.279 | 7.703 | 4.5775 | 0.59994 | 0.63178 |  |
| ff_hot_lv_wcs | 24.061 | 20.215 | 10.107 | 10.107 | 10.105 | 1.076 | 74.454 | 264.39 | -107.5 | -69.613 | 33.754 | 13.408 | 0.59995 | 0.62261 |  |
| ff_hot_lv_bcs | 24.013 | 20.175 | 10.088 | 10.088 | 10.085 | 0.87719 | 57.6 | 300.2 | -88.265 | -37.173 | 25.534 | 9.7414 | 0.59994 | 0.63342 |  |
| fs_hot_lv_wcs | 24 | 20.13 | 10.065 | 10.065 | 10.062 | 0.64779 | 58.185 | 253.47 | -92.361 | 10.145 | 20.474 | 6.8632 | 0.59995 | 0.62187 |  |
| fs_hot_lv_bcs | 23.984 | 20.116 | 10.058 | 10.058 | 10.055 | 0.57969 | 58.348 | 288.79 | -70.161 | 45.045 | 16.407 | 6.1772 | 0.59994 | 0.63259 |  |
| sf_hot_lv_wcs | 23.929 | 20.091 | 10.045 | 10.046 | 10.043 | 0.45641 | 79.261 | 199.72 | -53.37 | -43.554 | 12.93 | 9.048 | 0.59995 | 0.62167 |  |
| sf_hot_lv_bcs | 23.939 | 20.1 | 10.05 | 10.05 | 10.047 | 0.49957 | 54.085 | 234.46 | -27.351 | -9.984 | 13.21 | 7.1982 | 0.59994 | 0.63238 |  |
| fs_cold_lv_wcs | 23.878 | 20.044 | 10.021 | 10.022 | 10.02 | 0.50606 | 96.758 | 351.6 | 29.586 | 148.11 | 3.6653 | 4.133 | 0.59994 | 0.6218 |  |
| sf_cold_lv_wcs | 23.849 | 20.046 | 10.022 | 10.024 | 10.021 | 0.62897 | 88.783 | 299.38 | 75.478 | 95.161 | 3.9943 | 4.2923 | 0.59994 | 0.62135 |  |
| ss_cold_hv_bcs | 23.924 | 20.072 | 10.035 | 10.037 | 10.033 | 0.37041 | 57.767 | 438.56 | 126.84 | 209.2 | 6.2697 | 4.1267 | 0.59993 | 0.70425 |  |
| ff_cold_hv_wcs | 23.909 | 20.114 | 10.056 | 10.057 | 10.055 | 0.57387 | 100.63 | 483.08 | 7.544 | 68.25 | 11.706 | 7.4179 | 0.59994 | 0.69412 |  |
| fs_cold_hv_bcs | 23.947 | 20.101 | 10.05 | 10.051 | 10.048 | 0.51267 | 69.823 | 503.9 | 57.051 | 182.55 | 9.4546 | 5.4835 | 0.59993 | 0.70458 |  |
| sf_cold_hv_bcs | 23.915 | 20.102 | 10.05 | 10.052 | 10.049 | 0.51759 | 61.826 | 451.68 | 102.96 | 129.49 | 9.4393 | 5.611 | 0.59993 | 0.70422 |  |

The rows on this bench, as signoff printed them:

    row bias_ratio, met on the schematic: 1.07602 % (at most 3) at ff_hot_lv_wcs; 17 values from 0.31532 to 1.076
