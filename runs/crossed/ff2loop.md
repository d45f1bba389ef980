# ff2loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 07:19 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_cm_deg | pm_dm_deg | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ | 0.67413 | 66.544 | 67.016 | 66.544 | 2.283 |  |
| slow_cold | 0.63162 | 67.664 | 67.763 | 67.664 | 2.022 |  |
| slow_hot | 0.63414 | 69.01 | 69.382 | 69.01 | 1.829 |  |
| fast_cold | 0.71411 | 63.827 | 64.463 | 63.827 | 2.895 |  |
| ss_hot_lv_bcs | 0.64376 | 66.079 | 66.624 | 66.079 | 2.517 |  |
| ff_hot_lv_wcs | 0.63573 | 69.15 | 69.7 | 69.15 | 1.864 |  |
| ff_hot_lv_bcs | 0.64538 | 66.217 | 66.996 | 66.217 | 2.564 |  |
| fs_hot_lv_wcs | 0.63549 | 69.135 | 69.655 | 69.135 | 1.84 |  |
| fs_hot_lv_bcs | 0.64517 | 66.187 | 66.914 | 66.187 | 2.533 |  |
| sf_hot_lv_wcs | 0.63467 | 68.982 | 69.425 | 68.982 | 1.853 |  |
| sf_hot_lv_bcs | 0.64426 | 66.06 | 66.707 | 66.06 | 2.549 |  |
| fs_cold_lv_wcs | 0.63217 | 68.145 | 68.333 | 68.145 | 2.017 |  |
| sf_cold_lv_wcs | 0.63186 | 67.812 | 67.997 | 67.812 | 2.034 |  |
| ss_cold_hv_bcs | 0.71325 | 62.977 | 63.39 | 62.977 | 2.9 |  |
| ff_cold_hv_wcs | 0.70466 | 66.745 | 67.154 | 66.745 | 2.118 |  |
| fs_cold_hv_bcs | 0.71377 | 63.535 | 64.054 | 63.535 | 2.889 |  |
| sf_cold_hv_bcs | 0.7135 | 63.324 | 63.851 | 63.324 | 2.903 |  |

The rows on this bench, as signoff printed them:

    row ff2_pm, met on the schematic: 62.977 deg (at least 55) at ss_cold_hv_bcs; 17 values from 62.977 to 69.15
