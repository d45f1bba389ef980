# ff2loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 2 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-21 09:18 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 2 --out build/corners/runs_crossed`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_cm_deg | pm_dm_deg | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ bw=0 | 0.663 | 66.016 | 66.693 | 66.016 | 2.281 |  |
| typ bw=1 | 0.663 | 66.04 | 66.69 | 66.04 | 2.275 |  |
| typ bw=2 | 0.663 | 66.043 | 66.688 | 66.043 | 2.272 |  |
| slow_cold bw=0 | 0.6214 | 67.386 | 67.451 | 67.386 | 2.018 |  |
| slow_cold bw=1 | 0.6214 | 67.372 | 67.448 | 67.372 | 2.013 |  |
| slow_cold bw=2 | 0.6214 | 67.359 | 67.446 | 67.359 | 2.011 |  |
| slow_hot bw=0 | 0.62101 | 68.728 | 69.09 | 68.728 | 1.826 |  |
| slow_hot bw=1 | 0.62101 | 68.725 | 69.087 | 68.725 | 1.822 |  |
| slow_hot bw=2 | 0.62101 | 68.718 | 69.085 | 68.718 | 1.82 |  |
| fast_cold bw=0 | 0.70461 | 63.052 | 64.103 | 63.052 | 2.891 |  |
| fast_cold bw=1 | 0.70461 | 63.116 | 64.1 | 63.116 | 2.881 |  |
| fast_cold bw=2 | 0.70461 | 63.133 | 64.098 | 63.133 | 2.877 |  |
| ss_hot_lv_bcs bw=0 | 0.63165 | 65.514 | 66.315 | 65.514 | 2.515 |  |
| ss_hot_lv_bcs bw=1 | 0.63165 | 65.543 | 66.311 | 65.543 | 2.508 |  |
| ss_hot_lv_bcs bw=2 | 0.63165 | 65.549 | 66.31 | 65.549 | 2.505 |  |
| ff_hot_lv_wcs bw=0 | 0.62248 | 68.675 | 69.383 | 68.675 | 1.863 |  |
| ff_hot_lv_wcs bw=1 | 0.62248 | 68.698 | 69.379 | 68.698 | 1.858 |  |
| ff_hot_lv_wcs bw=2 | 0.62248 | 68.7 | 69.377 | 68.7 | 1.856 |  |
| ff_hot_lv_bcs bw=0 | 0.6333 | 65.454 | 66.661 | 65.454 | 2.56 |  |
| ff_hot_lv_bcs bw=1 | 0.6333 | 65.515 | 66.658 | 65.515 | 2.553 |  |
| ff_hot_lv_bcs bw=2 | 0.6333 | 65.534 | 66.656 | 65.534 | 2.55 |  |
| fs_hot_lv_wcs bw=0 | 0.62176 | 68.804 | 69.349 | 68.804 | 1.839 |  |
| fs_hot_lv_wcs bw=1 | 0.62176 | 68.814 | 69.346 | 68.814 | 1.834 |  |
| fs_hot_lv_wcs bw=2 | 0.62176 | 68.811 | 69.344 | 68.811 | 1.832 |  |
| fs_hot_lv_bcs bw=0 | 0.63248 | 65.575 | 66.592 | 65.575 | 2.53 |  |
| fs_hot_lv_bcs bw=1 | 0.63248 | 65.62 | 66.589 | 65.62 | 2.523 |  |
| fs_hot_lv_bcs bw=2 | 0.63248 | 65.633 | 66.587 | 65.633 | 2.52 |  |
| sf_hot_lv_wcs bw=0 | 0.62151 | 68.608 | 69.124 | 68.608 | 1.852 |  |
| sf_hot_lv_wcs bw=1 | 0.62151 | 68.615 | 69.121 | 68.615 | 1.847 |  |
| sf_hot_lv_wcs bw=2 | 0.62151 | 68.612 | 69.119 | 68.612 | 1.845 |  |
| sf_hot_lv_bcs bw=0 | 0.63223 | 65.395 | 66.389 | 65.395 | 2.547 |  |
| sf_hot_lv_bcs bw=1 | 0.63223 | 65.44 | 66.386 | 65.44 | 2.539 |  |
| sf_hot_lv_bcs bw=2 | 0.63223 | 65.452 | 66.384 | 65.452 | 2.536 |  |
| fs_cold_lv_wcs bw=0 | 0.6217 | 67.814 | 68.008 | 67.814 | 2.013 |  |
| fs_cold_lv_wcs bw=1 | 0.6217 | 67.808 | 68.005 | 67.808 | 2.008 |  |
| fs_cold_lv_wcs bw=2 | 0.6217 | 67.798 | 68.003 | 67.798 | 2.006 |  |
| sf_cold_lv_wcs bw=0 | 0.62123 | 67.485 | 67.675 | 67.485 | 2.03 |  |
| sf_cold_lv_wcs bw=1 | 0.62123 | 67.477 | 67.672 | 67.477 | 2.025 |  |
| sf_cold_lv_wcs bw=2 | 0.62123 | 67.466 | 67.67 | 67.466 | 2.023 |  |
| ss_cold_hv_bcs bw=0 | 0.70419 | 62.311 | 63.057 | 62.311 | 2.897 |  |
| ss_cold_hv_bcs bw=1 | 0.70419 | 62.351 | 63.054 | 62.351 | 2.887 |  |
| ss_cold_hv_bcs bw=2 | 0.70419 | 62.359 | 63.052 | 62.359 | 2.883 |  |
| ff_cold_hv_wcs bw=0 | 0.69402 | 66.245 | 66.817 | 66.245 | 2.116 |  |
| ff_cold_hv_wcs bw=1 | 0.69402 | 66.266 | 66.814 | 66.266 | 2.11 |  |
| ff_cold_hv_wcs bw=2 | 0.69402 | 66.265 | 66.812 | 66.265 | 2.107 |  |
| fs_cold_hv_bcs bw=0 | 0.70452 | 62.811 | 63.706 | 62.811 | 2.886 |  |
| fs_cold_hv_bcs bw=1 | 0.70452 | 62.863 | 63.703 | 62.863 | 2.876 |  |
| fs_cold_hv_bcs bw=2 | 0.70452 | 62.876 | 63.701 | 62.876 | 2.872 |  |
| sf_cold_hv_bcs bw=0 | 0.70414 | 62.613 | 63.506 | 62.613 | 2.9 |  |
| sf_cold_hv_bcs bw=1 | 0.70414 | 62.663 | 63.502 | 62.663 | 2.89 |  |
| sf_cold_hv_bcs bw=2 | 0.70414 | 62.675 | 63.501 | 62.675 | 2.886 |  |

The rows on this bench, as signoff printed them:

    row ff2_pm, met: 62.311 deg (at least 55) at ss_cold_hv_bcs bw=0; 51 values from 62.311 to 68.814
