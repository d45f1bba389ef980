# ff2loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 19:17 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_cm_deg | pm_dm_deg | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ | 0.66311 | 66.153 | 66.869 | 66.153 | 2.29 |  |
| slow_cold | 0.6215 | 67.488 | 67.619 | 67.488 | 2.024 |  |
| slow_hot | 0.62115 | 68.833 | 69.252 | 68.833 | 1.833 |  |
| fast_cold | 0.70469 | 63.211 | 64.294 | 63.211 | 2.902 |  |
| ss_hot_lv_bcs | 0.63178 | 65.658 | 66.481 | 65.658 | 2.526 |  |
| ff_hot_lv_wcs | 0.62261 | 68.793 | 69.566 | 68.793 | 1.87 |  |
| ff_hot_lv_bcs | 0.63343 | 65.602 | 66.847 | 65.602 | 2.572 |  |
| fs_hot_lv_wcs | 0.62187 | 68.918 | 69.524 | 68.918 | 1.845 |  |
| fs_hot_lv_bcs | 0.63258 | 65.723 | 66.769 | 65.723 | 2.541 |  |
| sf_hot_lv_wcs | 0.62167 | 68.718 | 69.293 | 68.718 | 1.858 |  |
| sf_hot_lv_bcs | 0.63238 | 65.542 | 66.561 | 65.542 | 2.558 |  |
| fs_cold_lv_wcs | 0.6218 | 67.915 | 68.188 | 67.915 | 2.019 |  |
| sf_cold_lv_wcs | 0.62135 | 67.586 | 67.852 | 67.586 | 2.036 |  |
| ss_cold_hv_bcs | 0.70425 | 62.484 | 63.222 | 62.484 | 2.907 |  |
| ff_cold_hv_wcs | 0.69413 | 66.364 | 67.002 | 66.364 | 2.123 |  |
| fs_cold_hv_bcs | 0.70458 | 62.978 | 63.886 | 62.978 | 2.897 |  |
| sf_cold_hv_bcs | 0.70422 | 62.779 | 63.683 | 62.779 | 2.911 |  |

The rows on this bench, as signoff printed them:

    row ff2_pm, met on the schematic: 62.484 deg (at least 55) at ss_cold_hv_bcs; 17 values from 62.484 to 68.918
