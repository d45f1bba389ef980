# cmloop over the corners

Made by `tclsh scripts/corners.tcl -jobs 2 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-21 09:18 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 2 --out build/corners/runs_crossed`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.663 | 67.572 | 3.9625 |  |
| slow_cold | 0.6214 | 64.278 | 4.1904 |  |
| slow_hot | 0.62101 | 66.524 | 3.6391 |  |
| fast_cold | 0.70461 | 69.286 | 4.3863 |  |
| ss_hot_lv_bcs | 0.63165 | 68.226 | 4.2306 |  |
| ff_hot_lv_wcs | 0.62248 | 70.927 | 3.2714 |  |
| ff_hot_lv_bcs | 0.6333 | 72.469 | 3.7921 |  |
| fs_hot_lv_wcs | 0.62176 | 68.827 | 3.4173 |  |
| fs_hot_lv_bcs | 0.63248 | 70.509 | 3.9685 |  |
| sf_hot_lv_wcs | 0.62151 | 67.987 | 3.5083 |  |
| sf_hot_lv_bcs | 0.63223 | 69.647 | 4.0758 |  |
| fs_cold_lv_wcs | 0.6217 | 66.266 | 3.9611 |  |
| sf_cold_lv_wcs | 0.62123 | 65.383 | 4.0626 |  |
| ss_cold_hv_bcs | 0.70419 | 65.433 | 4.8281 |  |
| ff_cold_hv_wcs | 0.69402 | 67.634 | 3.7597 |  |
| fs_cold_hv_bcs | 0.70452 | 67.588 | 4.5617 |  |
| sf_cold_hv_bcs | 0.70414 | 66.799 | 4.6645 |  |
| typ bw=1 | 0.663 | 72.501 | 4.0546 |  |
| typ bw=2 | 0.663 | 75.194 | 4.0758 |  |
| slow_cold bw=1 | 0.6214 | 70.233 | 4.3554 |  |
| slow_cold bw=2 | 0.6214 | 73.724 | 4.4028 |  |
| slow_hot bw=1 | 0.62101 | 72.013 | 3.7449 |  |
| slow_hot bw=2 | 0.62101 | 75.093 | 3.7717 |  |
| fast_cold bw=1 | 0.70461 | 73.603 | 4.4666 |  |
| fast_cold bw=2 | 0.70461 | 75.928 | 4.4839 |  |
| ss_hot_lv_bcs bw=1 | 0.63165 | 72.472 | 4.3032 |  |
| ss_hot_lv_bcs bw=2 | 0.63165 | 74.722 | 4.3188 |  |
| ff_hot_lv_wcs bw=1 | 0.62248 | 75.9 | 3.3513 |  |
| ff_hot_lv_wcs bw=2 | 0.62248 | 78.658 | 3.3703 |  |
| ff_hot_lv_bcs bw=1 | 0.6333 | 76.292 | 3.8468 |  |
| ff_hot_lv_bcs bw=2 | 0.6333 | 78.3 | 3.8577 |  |
| fs_hot_lv_wcs bw=1 | 0.62176 | 74.036 | 3.5069 |  |
| fs_hot_lv_wcs bw=2 | 0.62176 | 76.923 | 3.5281 |  |
| fs_hot_lv_bcs bw=1 | 0.63248 | 74.514 | 4.0295 |  |
| fs_hot_lv_bcs bw=2 | 0.63248 | 76.623 | 4.042 |  |
| sf_hot_lv_wcs bw=1 | 0.62151 | 73.299 | 3.6039 |  |
| sf_hot_lv_wcs bw=2 | 0.62151 | 76.259 | 3.6272 |  |
| sf_hot_lv_bcs bw=1 | 0.63223 | 73.727 | 4.1401 |  |
| sf_hot_lv_bcs bw=2 | 0.63223 | 75.884 | 4.1534 |  |
| fs_cold_lv_wcs bw=1 | 0.6217 | 72.03 | 4.0994 |  |
| fs_cold_lv_wcs bw=2 | 0.6217 | 75.344 | 4.1357 |  |
| sf_cold_lv_wcs bw=1 | 0.62123 | 71.264 | 4.2055 |  |
| sf_cold_lv_wcs bw=2 | 0.62123 | 74.665 | 4.2436 |  |
| ss_cold_hv_bcs bw=1 | 0.70419 | 70.172 | 4.9309 |  |
| ss_cold_hv_bcs bw=2 | 0.70419 | 72.741 | 4.954 |  |
| ff_cold_hv_wcs bw=1 | 0.69402 | 73.211 | 3.878 |  |
| ff_cold_hv_wcs bw=2 | 0.69402 | 76.381 | 3.907 |  |
| fs_cold_hv_bcs bw=1 | 0.70452 | 72.085 | 4.6507 |  |
| fs_cold_hv_bcs bw=2 | 0.70452 | 74.506 | 4.6699 |  |
| sf_cold_hv_bcs bw=1 | 0.70414 | 71.374 | 4.7573 |  |
| sf_cold_hv_bcs bw=2 | 0.70414 | 73.851 | 4.7779 |  |

The rows on this bench, as signoff printed them:

    row cm_pm, met: 64.2782 deg (at least 55) at slow_cold; 17 values from 64.278 to 72.469
    row cm_pm_modes, met: 70.1718 deg (at least 55) at ss_cold_hv_bcs bw=1; 34 values from 70.172 to 78.658
