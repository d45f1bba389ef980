# dac over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 15:21 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | iu_ua | ibd_ua | vin_cm | vhi | dac_ratio_pct | unit_margin_mv | switch_margin_mv | dac_margin_mv | replica_margin_mv | yd_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.7737 | 10.04 | 0.67725 | 0.91041 | 0.17896 | 128.43 | 141.74 | 128.43 | -19.191 | -15.011 |  |
| slow_cold | 0.77014 | 10.004 | 0.63365 | 1.03 | 0.081624 | 187.32 | 112.99 | 112.99 | 25.36 | -6.2693 |  |
| slow_hot | 0.77139 | 10.02 | 0.6379 | 0.95998 | 0.077517 | 91.868 | 77.698 | 77.698 | 8.8411 | -6.7943 |  |
| fast_cold | 0.776 | 10.06 | 0.71661 | 0.86121 | 0.27495 | 158.95 | 220.33 | 158.95 | -32.7 | -20.314 |  |
| ss_hot_lv_bcs | 0.77204 | 10.027 | 0.64741 | 0.96008 | 0.089929 | 92.642 | 86.503 | 86.503 | 8.9047 | -7.5936 |  |
| ff_hot_lv_wcs | 0.77869 | 10.101 | 0.64067 | 0.7751 | 0.21892 | 54.519 | 112.12 | 54.519 | -44.836 | -16.968 |  |
| ff_hot_lv_bcs | 0.77735 | 10.08 | 0.65007 | 0.77471 | 0.24913 | 55.286 | 121.13 | 55.286 | -44.922 | -17.777 |  |
| fs_hot_lv_wcs | 0.77524 | 10.06 | 0.63998 | 0.82106 | 0.18247 | 64.417 | 101.97 | 64.417 | -33.497 | -14.544 |  |
| fs_hot_lv_bcs | 0.77484 | 10.052 | 0.64948 | 0.82092 | 0.20496 | 65.218 | 110.9 | 65.218 | -33.53 | -15.362 |  |
| sf_hot_lv_wcs | 0.77333 | 10.042 | 0.63882 | 0.91766 | 0.10968 | 85.94 | 81.275 | 81.275 | -10.001 | -9.4657 |  |
| sf_hot_lv_bcs | 0.77373 | 10.046 | 0.64823 | 0.91773 | 0.12401 | 86.746 | 89.993 | 86.746 | -9.979 | -10.276 |  |
| fs_cold_lv_wcs | 0.77192 | 10.019 | 0.63452 | 0.90371 | 0.16333 | 161.78 | 134.05 | 134.05 | -19.783 | -12.759 |  |
| sf_cold_lv_wcs | 0.77166 | 10.021 | 0.63407 | 0.99513 | 0.10994 | 184 | 113.71 | 113.71 | 3.7969 | -8.4818 |  |
| ss_cold_hv_bcs | 0.77297 | 10.033 | 0.71527 | 1.0488 | 0.15484 | 208.3 | 174.84 | 174.84 | 9.2835 | -11.681 |  |
| ff_cold_hv_wcs | 0.77533 | 10.053 | 0.70732 | 0.86111 | 0.25789 | 158.38 | 211.53 | 158.38 | -32.716 | -19.741 |  |
| fs_cold_hv_bcs | 0.77478 | 10.047 | 0.71609 | 0.90743 | 0.24931 | 169.98 | 208.56 | 169.98 | -22.538 | -18.258 |  |
| sf_cold_hv_bcs | 0.77438 | 10.048 | 0.71568 | 1.0035 | 0.1878 | 196.13 | 184.46 | 184.46 | -3.0423 | -13.973 |  |

The rows on this bench, as signoff printed them:

    row dac_headroom, met on the schematic: 54.5187 mV (at least 50) at ff_hot_lv_wcs; 17 values from 54.519 to 184.46
