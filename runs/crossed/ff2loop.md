# ff2loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 15:21 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_cm_deg | pm_dm_deg | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ | 0.67725 | 65.898 | 66.869 | 65.898 | 2.287 |  |
| slow_cold | 0.63366 | 67.206 | 67.619 | 67.206 | 2.026 |  |
| slow_hot | 0.6379 | 68.471 | 69.252 | 68.471 | 1.832 |  |
| fast_cold | 0.71661 | 63.065 | 64.294 | 63.065 | 2.901 |  |
| ss_hot_lv_bcs | 0.64741 | 65.404 | 66.481 | 65.404 | 2.522 |  |
| ff_hot_lv_wcs | 0.64067 | 68.479 | 69.567 | 68.479 | 1.866 |  |
| ff_hot_lv_bcs | 0.65007 | 65.398 | 66.847 | 65.398 | 2.566 |  |
| fs_hot_lv_wcs | 0.63998 | 68.529 | 69.524 | 68.529 | 1.843 |  |
| fs_hot_lv_bcs | 0.64948 | 65.433 | 66.768 | 65.433 | 2.537 |  |
| sf_hot_lv_wcs | 0.63882 | 68.382 | 69.293 | 68.382 | 1.856 |  |
| sf_hot_lv_bcs | 0.64823 | 65.317 | 66.561 | 65.317 | 2.553 |  |
| fs_cold_lv_wcs | 0.63452 | 67.65 | 68.188 | 67.65 | 2.021 |  |
| sf_cold_lv_wcs | 0.63407 | 67.32 | 67.852 | 67.32 | 2.038 |  |
| ss_cold_hv_bcs | 0.71527 | 62.306 | 63.222 | 62.306 | 2.906 |  |
| ff_cold_hv_wcs | 0.70732 | 66.124 | 67.002 | 66.124 | 2.123 |  |
| fs_cold_hv_bcs | 0.71609 | 62.817 | 63.886 | 62.817 | 2.895 |  |
| sf_cold_hv_bcs | 0.71568 | 62.614 | 63.683 | 62.614 | 2.91 |  |

The rows on this bench, as signoff printed them:

    row ff2_pm, met on the schematic: 62.306 deg (at least 55) at ss_cold_hv_bcs; 17 values from 62.306 to 68.529
