# ff2loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-21 03:13 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_cm_deg | pm_dm_deg | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ bw=0 | 0.66311 | 66.067 | 66.696 | 66.067 | 2.28 |  |
| typ bw=1 | 0.66311 | 66.088 | 66.693 | 66.088 | 2.274 |  |
| typ bw=2 | 0.66311 | 66.089 | 66.691 | 66.089 | 2.271 |  |
| slow_cold bw=0 | 0.6215 | 67.412 | 67.449 | 67.412 | 2.017 |  |
| slow_cold bw=1 | 0.6215 | 67.397 | 67.445 | 67.397 | 2.012 |  |
| slow_cold bw=2 | 0.6215 | 67.383 | 67.444 | 67.383 | 2.01 |  |
| slow_hot bw=0 | 0.62116 | 68.758 | 69.09 | 68.758 | 1.826 |  |
| slow_hot bw=1 | 0.62116 | 68.754 | 69.087 | 68.754 | 1.821 |  |
| slow_hot bw=2 | 0.62116 | 68.746 | 69.085 | 68.746 | 1.82 |  |
| fast_cold bw=0 | 0.70469 | 63.115 | 64.108 | 63.115 | 2.89 |  |
| fast_cold bw=1 | 0.70469 | 63.175 | 64.105 | 63.175 | 2.88 |  |
| fast_cold bw=2 | 0.70469 | 63.191 | 64.103 | 63.191 | 2.876 |  |
| ss_hot_lv_bcs bw=0 | 0.63178 | 65.564 | 66.314 | 65.564 | 2.514 |  |
| ss_hot_lv_bcs bw=1 | 0.63178 | 65.59 | 66.311 | 65.59 | 2.507 |  |
| ss_hot_lv_bcs bw=2 | 0.63178 | 65.595 | 66.309 | 65.595 | 2.504 |  |
| ff_hot_lv_wcs bw=0 | 0.62261 | 68.723 | 69.393 | 68.723 | 1.863 |  |
| ff_hot_lv_wcs bw=1 | 0.62261 | 68.743 | 69.389 | 68.743 | 1.858 |  |
| ff_hot_lv_wcs bw=2 | 0.62261 | 68.745 | 69.387 | 68.745 | 1.855 |  |
| ff_hot_lv_bcs bw=0 | 0.63342 | 65.516 | 66.669 | 65.516 | 2.559 |  |
| ff_hot_lv_bcs bw=1 | 0.63343 | 65.574 | 66.666 | 65.574 | 2.552 |  |
| ff_hot_lv_bcs bw=2 | 0.63343 | 65.593 | 66.664 | 65.593 | 2.549 |  |
| fs_hot_lv_wcs bw=0 | 0.62187 | 68.846 | 69.355 | 68.846 | 1.838 |  |
| fs_hot_lv_wcs bw=1 | 0.62187 | 68.853 | 69.352 | 68.853 | 1.833 |  |
| fs_hot_lv_wcs bw=2 | 0.62187 | 68.85 | 69.35 | 68.85 | 1.831 |  |
| fs_hot_lv_bcs bw=0 | 0.63259 | 65.634 | 66.596 | 65.634 | 2.529 |  |
| fs_hot_lv_bcs bw=1 | 0.63259 | 65.677 | 66.593 | 65.677 | 2.522 |  |
| fs_hot_lv_bcs bw=2 | 0.63259 | 65.689 | 66.591 | 65.689 | 2.519 |  |
| sf_hot_lv_wcs bw=0 | 0.62167 | 68.644 | 69.126 | 68.644 | 1.851 |  |
| sf_hot_lv_wcs bw=1 | 0.62168 | 68.65 | 69.123 | 68.65 | 1.847 |  |
| sf_hot_lv_wcs bw=2 | 0.62168 | 68.646 | 69.121 | 68.646 | 1.844 |  |
| sf_hot_lv_bcs bw=0 | 0.63238 | 65.451 | 66.391 | 65.451 | 2.546 |  |
| sf_hot_lv_bcs bw=1 | 0.63238 | 65.492 | 66.387 | 65.492 | 2.539 |  |
| sf_hot_lv_bcs bw=2 | 0.63238 | 65.503 | 66.386 | 65.503 | 2.535 |  |
| fs_cold_lv_wcs bw=0 | 0.6218 | 67.845 | 68.008 | 67.845 | 2.012 |  |
| fs_cold_lv_wcs bw=1 | 0.6218 | 67.837 | 68.005 | 67.837 | 2.007 |  |
| fs_cold_lv_wcs bw=2 | 0.6218 | 67.826 | 68.003 | 67.826 | 2.005 |  |
| sf_cold_lv_wcs bw=0 | 0.62134 | 67.515 | 67.675 | 67.515 | 2.029 |  |
| sf_cold_lv_wcs bw=1 | 0.62135 | 67.505 | 67.672 | 67.505 | 2.024 |  |
| sf_cold_lv_wcs bw=2 | 0.62135 | 67.493 | 67.67 | 67.493 | 2.022 |  |
| ss_cold_hv_bcs bw=0 | 0.70425 | 62.373 | 63.058 | 62.373 | 2.895 |  |
| ss_cold_hv_bcs bw=1 | 0.70425 | 62.409 | 63.055 | 62.409 | 2.886 |  |
| ss_cold_hv_bcs bw=2 | 0.70425 | 62.415 | 63.053 | 62.415 | 2.882 |  |
| ff_cold_hv_wcs bw=0 | 0.69412 | 66.289 | 66.822 | 66.289 | 2.116 |  |
| ff_cold_hv_wcs bw=1 | 0.69413 | 66.307 | 66.819 | 66.307 | 2.109 |  |
| ff_cold_hv_wcs bw=2 | 0.69413 | 66.305 | 66.817 | 66.305 | 2.106 |  |
| fs_cold_hv_bcs bw=0 | 0.70458 | 62.876 | 63.71 | 62.876 | 2.885 |  |
| fs_cold_hv_bcs bw=1 | 0.70458 | 62.924 | 63.707 | 62.924 | 2.875 |  |
| fs_cold_hv_bcs bw=2 | 0.70458 | 62.935 | 63.705 | 62.935 | 2.871 |  |
| sf_cold_hv_bcs bw=0 | 0.70422 | 62.674 | 63.509 | 62.674 | 2.898 |  |
| sf_cold_hv_bcs bw=1 | 0.70422 | 62.721 | 63.505 | 62.721 | 2.889 |  |
| sf_cold_hv_bcs bw=2 | 0.70422 | 62.731 | 63.504 | 62.731 | 2.885 |  |

The rows on this bench, as signoff printed them:

    row ff2_pm, met on the schematic: 62.373 deg (at least 55) at ss_cold_hv_bcs bw=0; 51 values from 62.373 to 68.853
