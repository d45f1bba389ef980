# cmloop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-21 03:13 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.66311 | 66.993 | 4.024 |  |
| slow_cold | 0.6215 | 63.717 | 4.2454 |  |
| slow_hot | 0.62116 | 65.963 | 3.6879 |  |
| fast_cold | 0.70469 | 68.723 | 4.4563 |  |
| ss_hot_lv_bcs | 0.63178 | 67.677 | 4.2985 |  |
| ff_hot_lv_wcs | 0.62261 | 70.356 | 3.3205 |  |
| ff_hot_lv_bcs | 0.63342 | 71.916 | 3.8586 |  |
| fs_hot_lv_wcs | 0.62187 | 68.273 | 3.4693 |  |
| fs_hot_lv_bcs | 0.63259 | 69.969 | 4.0385 |  |
| sf_hot_lv_wcs | 0.62167 | 67.407 | 3.5569 |  |
| sf_hot_lv_bcs | 0.63238 | 69.075 | 4.1422 |  |
| fs_cold_lv_wcs | 0.6218 | 65.703 | 4.0163 |  |
| sf_cold_lv_wcs | 0.62135 | 64.839 | 4.115 |  |
| ss_cold_hv_bcs | 0.70425 | 64.859 | 4.9044 |  |
| ff_cold_hv_wcs | 0.69412 | 67.087 | 3.8115 |  |
| fs_cold_hv_bcs | 0.70458 | 67.013 | 4.6367 |  |
| sf_cold_hv_bcs | 0.70422 | 66.224 | 4.736 |  |
| typ bw=1 | 0.66311 | 72.001 | 4.1205 |  |
| typ bw=2 | 0.66311 | 74.838 | 4.143 |  |
| slow_cold bw=1 | 0.6215 | 69.745 | 4.4162 |  |
| slow_cold bw=2 | 0.6215 | 73.41 | 4.4662 |  |
| slow_hot bw=1 | 0.62116 | 71.535 | 3.7991 |  |
| slow_hot bw=2 | 0.62116 | 74.781 | 3.8283 |  |
| fast_cold bw=1 | 0.70469 | 73.13 | 4.5418 |  |
| fast_cold bw=2 | 0.70469 | 75.578 | 4.5602 |  |
| ss_hot_lv_bcs bw=1 | 0.63178 | 72.004 | 4.3744 |  |
| ss_hot_lv_bcs bw=2 | 0.63178 | 74.381 | 4.3912 |  |
| ff_hot_lv_wcs bw=1 | 0.62261 | 75.418 | 3.4053 |  |
| ff_hot_lv_wcs bw=2 | 0.62261 | 78.32 | 3.4256 |  |
| ff_hot_lv_bcs bw=1 | 0.63343 | 75.814 | 3.9162 |  |
| ff_hot_lv_bcs bw=2 | 0.63343 | 77.936 | 3.928 |  |
| fs_hot_lv_wcs bw=1 | 0.62187 | 73.557 | 3.5631 |  |
| fs_hot_lv_wcs bw=2 | 0.62187 | 76.608 | 3.5866 |  |
| fs_hot_lv_bcs bw=1 | 0.63259 | 74.058 | 4.1031 |  |
| fs_hot_lv_bcs bw=2 | 0.63259 | 76.29 | 4.1166 |  |
| sf_hot_lv_wcs bw=1 | 0.62167 | 72.805 | 3.6577 |  |
| sf_hot_lv_wcs bw=2 | 0.62168 | 75.918 | 3.6824 |  |
| sf_hot_lv_bcs bw=1 | 0.63238 | 73.232 | 4.2097 |  |
| sf_hot_lv_bcs bw=2 | 0.63238 | 75.513 | 4.2241 |  |
| fs_cold_lv_wcs bw=1 | 0.6218 | 71.534 | 4.1599 |  |
| fs_cold_lv_wcs bw=2 | 0.6218 | 75.015 | 4.1983 |  |
| sf_cold_lv_wcs bw=1 | 0.62135 | 70.789 | 4.2643 |  |
| sf_cold_lv_wcs bw=2 | 0.62135 | 74.363 | 4.3051 |  |
| ss_cold_hv_bcs bw=1 | 0.70425 | 69.674 | 5.0111 |  |
| ss_cold_hv_bcs bw=2 | 0.70425 | 72.393 | 5.0367 |  |
| ff_cold_hv_wcs bw=1 | 0.69412 | 72.715 | 3.9338 |  |
| ff_cold_hv_wcs bw=2 | 0.69413 | 76.039 | 3.9643 |  |
| fs_cold_hv_bcs bw=1 | 0.70458 | 71.582 | 4.7293 |  |
| fs_cold_hv_bcs bw=2 | 0.70458 | 74.141 | 4.7503 |  |
| sf_cold_hv_bcs bw=1 | 0.70422 | 70.897 | 4.8346 |  |
| sf_cold_hv_bcs bw=2 | 0.70422 | 73.507 | 4.8565 |  |

The rows on this bench, as signoff printed them:

    row cm_pm, met on the schematic: 63.7172 deg (at least 55) at slow_cold; 17 values from 63.717 to 71.916
    row cm_pm_modes, met on the schematic: 69.6743 deg (at least 55) at ss_cold_hv_bcs bw=1; 34 values from 69.674 to 78.32
