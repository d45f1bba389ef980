# ff2loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 08:40 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_cm_deg | pm_dm_deg | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ | 0.67413 | 66.374 | 66.861 | 66.374 | 2.281 |  |
| slow_cold | 0.63162 | 67.499 | 67.612 | 67.499 | 2.021 |  |
| slow_hot | 0.63414 | 68.859 | 69.243 | 68.859 | 1.827 |  |
| fast_cold | 0.71411 | 63.635 | 64.287 | 63.635 | 2.893 |  |
| ss_hot_lv_bcs | 0.64376 | 65.911 | 66.47 | 65.911 | 2.516 |  |
| ff_hot_lv_wcs | 0.63573 | 68.996 | 69.558 | 68.996 | 1.863 |  |
| ff_hot_lv_bcs | 0.64538 | 66.045 | 66.838 | 66.045 | 2.562 |  |
| fs_hot_lv_wcs | 0.63549 | 68.983 | 69.515 | 68.983 | 1.839 |  |
| fs_hot_lv_bcs | 0.64517 | 66.018 | 66.758 | 66.018 | 2.531 |  |
| sf_hot_lv_wcs | 0.63467 | 68.828 | 69.284 | 68.828 | 1.852 |  |
| sf_hot_lv_bcs | 0.64426 | 65.889 | 66.551 | 65.889 | 2.547 |  |
| fs_cold_lv_wcs | 0.63217 | 67.981 | 68.182 | 67.981 | 2.015 |  |
| sf_cold_lv_wcs | 0.63186 | 67.646 | 67.845 | 67.646 | 2.033 |  |
| ss_cold_hv_bcs | 0.71325 | 62.785 | 63.214 | 62.785 | 2.897 |  |
| ff_cold_hv_wcs | 0.70466 | 66.572 | 66.995 | 66.572 | 2.117 |  |
| fs_cold_hv_bcs | 0.71377 | 63.344 | 63.879 | 63.344 | 2.887 |  |
| sf_cold_hv_bcs | 0.7135 | 63.132 | 63.675 | 63.132 | 2.901 |  |

The rows on this bench, as signoff printed them:

    row ff2_pm, met on the schematic: 62.785 deg (at least 55) at ss_cold_hv_bcs; 17 values from 62.785 to 68.996
