# dac over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-20 20:52 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | iu_ua | ibd_ua | vin_cm | vhi | dac_ratio_pct | unit_margin_mv | switch_margin_mv | dac_margin_mv | replica_margin_mv | yd_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.77359 | 10.04 | 0.66311 | 0.91041 | 0.16449 | 127.34 | 128.49 | 127.34 | -19.191 | -13.92 |  |
| slow_cold | 0.77005 | 10.004 | 0.6215 | 1.03 | 0.070525 | 186.54 | 101.38 | 101.38 | 25.36 | -5.4834 |  |
| slow_hot | 0.77124 | 10.02 | 0.62116 | 0.95998 | 0.058658 | 90.416 | 62.14 | 62.14 | 8.8411 | -5.3396 |  |
| fast_cold | 0.77591 | 10.06 | 0.70469 | 0.86121 | 0.26361 | 158.21 | 208.99 | 158.21 | -32.7 | -19.567 |  |
| ss_hot_lv_bcs | 0.77191 | 10.027 | 0.63178 | 0.96008 | 0.072619 | 91.303 | 71.969 | 71.969 | 8.9047 | -6.2532 |  |
| ff_hot_lv_wcs | 0.77849 | 10.101 | 0.62261 | 0.7751 | 0.19328 | 52.996 | 95.363 | 52.996 | -44.836 | -15.444 |  |
| ff_hot_lv_bcs | 0.77717 | 10.08 | 0.63342 | 0.77471 | 0.22598 | 53.9 | 105.67 | 53.9 | -44.922 | -16.39 |  |
| fs_hot_lv_wcs | 0.77505 | 10.06 | 0.62187 | 0.82106 | 0.15828 | 62.85 | 85.194 | 62.85 | -33.497 | -12.975 |  |
| fs_hot_lv_bcs | 0.77466 | 10.052 | 0.63259 | 0.82092 | 0.18281 | 63.774 | 95.23 | 63.774 | -33.53 | -13.916 |  |
| sf_hot_lv_wcs | 0.77318 | 10.042 | 0.62167 | 0.91766 | 0.089398 | 84.426 | 65.386 | 65.386 | -10.001 | -7.949 |  |
| sf_hot_lv_bcs | 0.77359 | 10.046 | 0.63238 | 0.91773 | 0.10557 | 85.363 | 75.288 | 75.288 | -9.979 | -8.8918 |  |
| fs_cold_lv_wcs | 0.77182 | 10.019 | 0.6218 | 0.90371 | 0.15022 | 160.91 | 121.99 | 121.99 | -19.783 | -11.886 |  |
| sf_cold_lv_wcs | 0.77157 | 10.021 | 0.62135 | 0.99513 | 0.097674 | 183.15 | 101.61 | 101.61 | 3.7969 | -7.623 |  |
| ss_cold_hv_bcs | 0.7729 | 10.033 | 0.70425 | 1.0488 | 0.14562 | 207.63 | 164.29 | 164.29 | 9.2835 | -11.005 |  |
| ff_cold_hv_wcs | 0.77524 | 10.053 | 0.69412 | 0.86111 | 0.2452 | 157.55 | 198.99 | 157.55 | -32.716 | -18.906 |  |
| fs_cold_hv_bcs | 0.7747 | 10.047 | 0.70458 | 0.90743 | 0.23846 | 169.25 | 197.61 | 169.25 | -22.538 | -17.524 |  |
| sf_cold_hv_bcs | 0.7743 | 10.048 | 0.70422 | 1.0035 | 0.17766 | 195.41 | 173.53 | 173.53 | -3.0423 | -13.248 |  |

The rows on this bench, as signoff printed them:

    row dac_headroom, met on the schematic: 52.9965 mV (at least 50) at ff_hot_lv_wcs; 17 values from 52.996 to 173.53
