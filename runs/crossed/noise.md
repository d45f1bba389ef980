# noise over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-21 03:13 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | in_pa_c0 | vin_cm | zt_dbohm | in_pa_c32 | in_pa_c63 | in_pa | failure |
|---|---|---|---|---|---|---|---|
| typ | 4.3193 | 0.66311 | 70.972 | 4.239 | 4.3176 | 4.3193 |  |
| slow_cold | 3.6479 | 0.6215 | 71.248 | 3.5527 | 3.6461 | 3.6479 |  |
| slow_hot | 4.8623 | 0.62116 | 71.417 | 4.816 | 4.8618 | 4.8623 |  |
| fast_cold | 3.7361 | 0.70469 | 70.351 | 3.5954 | 3.7326 | 3.7361 |  |
| ss_hot_lv_bcs | 5.2184 | 0.63178 | 70.449 | 5.152 | 5.2171 | 5.2184 |  |
| ff_hot_lv_wcs | 4.6583 | 0.62261 | 71.425 | 4.6066 | 4.6592 | 4.6592 |  |
| ff_hot_lv_bcs | 5.0189 | 0.63342 | 70.445 | 4.9484 | 5.0185 | 5.0189 |  |
| fs_hot_lv_wcs | 4.7268 | 0.62187 | 71.432 | 4.6802 | 4.7264 | 4.7268 |  |
| fs_hot_lv_bcs | 5.0794 | 0.63259 | 70.457 | 5.0126 | 5.078 | 5.0794 |  |
| sf_hot_lv_wcs | 4.798 | 0.62167 | 71.427 | 4.7489 | 4.7983 | 4.7983 |  |
| sf_hot_lv_bcs | 5.1609 | 0.63238 | 70.449 | 5.0922 | 5.16 | 5.1609 |  |
| fs_cold_lv_wcs | 3.5452 | 0.6218 | 71.308 | 3.4474 | 3.5433 | 3.5452 |  |
| sf_cold_lv_wcs | 3.5888 | 0.62135 | 71.328 | 3.4922 | 3.587 | 3.5888 |  |
| ss_cold_hv_bcs | 3.8725 | 0.70425 | 70.34 | 3.7337 | 3.8693 | 3.8725 |  |
| ff_cold_hv_wcs | 3.4669 | 0.69412 | 71.347 | 3.3666 | 3.4648 | 3.4669 |  |
| fs_cold_hv_bcs | 3.7814 | 0.70458 | 70.348 | 3.6412 | 3.778 | 3.7814 |  |
| sf_cold_hv_bcs | 3.8297 | 0.70422 | 70.35 | 3.6907 | 3.8264 | 3.8297 |  |
| typ bw=1 | 4.2674 | 0.66311 | 71.721 | 4.1861 | 4.2659 | 4.2674 |  |
| typ bw=2 | 4.2507 | 0.66311 | 71.933 | 4.1689 | 4.2493 | 4.2507 |  |
| slow_cold bw=1 | 3.5832 | 0.6215 | 72.314 | 3.4864 | 3.5817 | 3.5832 |  |
| slow_cold bw=2 | 3.5601 | 0.6215 | 72.651 | 3.4626 | 3.5587 | 3.5601 |  |
| slow_hot bw=1 | 4.7818 | 0.62116 | 72.472 | 4.7346 | 4.7814 | 4.7818 |  |
| slow_hot bw=2 | 4.7564 | 0.62116 | 72.789 | 4.7087 | 4.756 | 4.7564 |  |
| fast_cold bw=1 | 3.7041 | 0.70469 | 70.859 | 3.562 | 3.7009 | 3.7041 |  |
| fast_cold bw=2 | 3.6934 | 0.70469 | 70.997 | 3.5507 | 3.6904 | 3.6934 |  |
| ss_hot_lv_bcs bw=1 | 5.1635 | 0.63178 | 70.985 | 5.0963 | 5.1623 | 5.1635 |  |
| ss_hot_lv_bcs bw=2 | 5.1453 | 0.63178 | 71.135 | 5.0776 | 5.1441 | 5.1453 |  |
| ff_hot_lv_wcs bw=1 | 4.585 | 0.62261 | 72.463 | 4.532 | 4.5857 | 4.5857 |  |
| ff_hot_lv_wcs bw=2 | 4.5626 | 0.62261 | 72.768 | 4.5091 | 4.5633 | 4.5633 |  |
| ff_hot_lv_bcs bw=1 | 4.9683 | 0.63343 | 70.97 | 4.8967 | 4.9678 | 4.9683 |  |
| ff_hot_lv_bcs bw=2 | 4.9519 | 0.63343 | 71.113 | 4.8799 | 4.9515 | 4.9519 |  |
| fs_hot_lv_wcs bw=1 | 4.652 | 0.62187 | 72.477 | 4.6044 | 4.6517 | 4.652 |  |
| fs_hot_lv_wcs bw=2 | 4.6288 | 0.62187 | 72.787 | 4.5808 | 4.6285 | 4.6288 |  |
| fs_hot_lv_bcs bw=1 | 5.0279 | 0.63259 | 70.987 | 4.9601 | 5.0266 | 5.0279 |  |
| fs_hot_lv_bcs bw=2 | 5.011 | 0.63259 | 71.132 | 4.9429 | 5.0098 | 5.011 |  |
| sf_hot_lv_wcs bw=1 | 4.7217 | 0.62167 | 72.468 | 4.6715 | 4.7219 | 4.7219 |  |
| sf_hot_lv_wcs bw=2 | 4.6984 | 0.62168 | 72.775 | 4.6477 | 4.6986 | 4.6986 |  |
| sf_hot_lv_bcs bw=1 | 5.1084 | 0.63238 | 70.976 | 5.0388 | 5.1076 | 5.1084 |  |
| sf_hot_lv_bcs bw=2 | 5.0915 | 0.63238 | 71.12 | 5.0214 | 5.0907 | 5.0915 |  |
| fs_cold_lv_wcs bw=1 | 3.4922 | 0.6218 | 72.339 | 3.3931 | 3.4905 | 3.4922 |  |
| fs_cold_lv_wcs bw=2 | 3.4745 | 0.6218 | 72.65 | 3.3748 | 3.4729 | 3.4745 |  |
| sf_cold_lv_wcs bw=1 | 3.5376 | 0.62135 | 72.345 | 3.4396 | 3.536 | 3.5376 |  |
| sf_cold_lv_wcs bw=2 | 3.521 | 0.62135 | 72.647 | 3.4225 | 3.5196 | 3.521 |  |
| ss_cold_hv_bcs bw=1 | 3.8365 | 0.70425 | 70.859 | 3.6963 | 3.8337 | 3.8365 |  |
| ss_cold_hv_bcs bw=2 | 3.8242 | 0.70425 | 71.002 | 3.6833 | 3.8214 | 3.8242 |  |
| ff_cold_hv_wcs bw=1 | 3.4209 | 0.69412 | 72.353 | 3.3193 | 3.419 | 3.4209 |  |
| ff_cold_hv_wcs bw=2 | 3.4063 | 0.69413 | 72.648 | 3.3042 | 3.4046 | 3.4063 |  |
| fs_cold_hv_bcs bw=1 | 3.748 | 0.70458 | 70.861 | 3.6064 | 3.745 | 3.748 |  |
| fs_cold_hv_bcs bw=2 | 3.7367 | 0.70458 | 71.002 | 3.5945 | 3.7338 | 3.7367 |  |
| sf_cold_hv_bcs bw=1 | 3.7961 | 0.70422 | 70.859 | 3.6556 | 3.7931 | 3.7961 |  |
| sf_cold_hv_bcs bw=2 | 3.7848 | 0.70422 | 70.998 | 3.6437 | 3.782 | 3.7848 |  |

The rows on this bench, as signoff printed them:

    row noise, met on the schematic: 5.21843 pA/rtHz (at most 8) at ss_hot_lv_bcs; 17 values from 3.4669 to 5.2184
    row noise_modes, met on the schematic: 5.16352 pA/rtHz (at most 8) at ss_hot_lv_bcs bw=1; 34 values from 3.4063 to 5.1635
