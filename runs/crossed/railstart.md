# railstart over the corners

Made by `tclsh scripts/corners.tcl -jobs 2 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-21 09:18 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 2 --out build/corners/runs_crossed`.
Generated file; failures are recorded, not dropped.

| run | holdp1 | holdn1 | holdv1 | cm_err_lo_mv | diff_lo_mv | holdp2 | holdn2 | holdv2 | cm_err_hi_mv | diff_hi_mv | cm_err_ramp_mv | vin_cm | diff_ramp_mv | cm_ripple_mv | diff_ripple_mv | cm_fall_fast_mv | cm_err_mv | diff_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.0030466 | 0.0030466 | 1.2 | 8.2996 | 1.5282 | 1.1994 | 1.1994 | 1.2 | 8.2996 | 1.5282 | 8.2996 | 0.663 | 1.5282 | 3.0006e-6 | 1.0916e-7 | 0.82294 | 8.2996 | 1.5282 |  |
| slow_cold | 0.0027089 | 0.0027089 | 1.14 | 9.7745 | 1.6626 | 1.1395 | 1.1395 | 1.14 | 9.7745 | 1.6626 | 9.7743 | 0.6214 | 1.6626 | 1.4253e-5 | 9.3601e-8 | 38.445 | 9.7745 | 1.6626 |  |
| slow_hot | 0.002169 | 0.002169 | 1.14 | 9.105 | 1.6855 | 1.1395 | 1.1395 | 1.14 | 9.105 | 1.6855 | 9.105 | 0.62101 | 1.6855 | 4.3214e-6 | 9.8684e-8 | 0.64497 | 9.105 | 1.6855 |  |
| fast_cold | 0.0044042 | 0.0044042 | 1.26 | 7.7129 | 1.374 | 1.2594 | 1.2594 | 1.26 | 7.7129 | 1.374 | 7.7129 | 0.70461 | 1.374 | 2.3596e-6 | 7.3726e-8 | 0.94669 | 7.7129 | 1.374 |  |
| ss_hot_lv_bcs | 0.0021714 | 0.0021714 | 1.14 | 8.0742 | 1.3847 | 1.1395 | 1.1395 | 1.14 | 8.0742 | 1.3847 | 8.0742 | 0.63165 | 1.3847 | 3.4403e-6 | 9.7033e-8 | 1.3015 | 8.0742 | 1.3847 |  |
| ff_hot_lv_wcs | 0.0028073 | 0.0028073 | 1.14 | 7.1961 | 1.6902 | 1.1394 | 1.1394 | 1.14 | 7.1961 | 1.6902 | 7.1961 | 0.62248 | 1.6902 | 2.9117e-6 | 1.0323e-7 | 0.40626 | 7.1961 | 1.6902 |  |
| ff_hot_lv_bcs | 0.002809 | 0.002809 | 1.14 | 6.1716 | 1.3863 | 1.1394 | 1.1394 | 1.14 | 6.1716 | 1.3863 | 6.1716 | 0.6333 | 1.3863 | 2.8014e-6 | 8.8571e-8 | 0.9792 | 6.1716 | 1.3863 |  |
| fs_hot_lv_wcs | 0.0023102 | 0.0023102 | 1.14 | 8.1301 | 1.6921 | 1.1395 | 1.1395 | 1.14 | 8.1301 | 1.6921 | 8.1301 | 0.62176 | 1.6921 | 4.8729e-6 | 9.5173e-8 | 0.55335 | 8.1301 | 1.6921 |  |
| fs_hot_lv_bcs | 0.0023126 | 0.0023126 | 1.14 | 7.1136 | 1.3886 | 1.1395 | 1.1395 | 1.14 | 7.1136 | 1.3886 | 7.1136 | 0.63248 | 1.3886 | 4.9075e-6 | 8.6192e-8 | 1.1856 | 7.1136 | 1.3886 |  |
| sf_hot_lv_wcs | 0.0026286 | 0.0026286 | 1.14 | 8.4908 | 1.683 | 1.1395 | 1.1395 | 1.14 | 8.4908 | 1.683 | 8.4908 | 0.62151 | 1.683 | 4.3825e-6 | 8.9471e-8 | 0.51271 | 8.4908 | 1.683 |  |
| sf_hot_lv_bcs | 0.0026307 | 0.0026307 | 1.14 | 7.4149 | 1.3827 | 1.1395 | 1.1395 | 1.14 | 7.4149 | 1.3827 | 7.4149 | 0.63223 | 1.3827 | 3.685e-6 | 1.0615e-7 | 1.1296 | 7.4149 | 1.3827 |  |
| fs_cold_lv_wcs | 0.0028725 | 0.0028725 | 1.14 | 9.3701 | 1.6659 | 1.1394 | 1.1394 | 1.14 | 9.3701 | 1.6659 | 9.3701 | 0.6217 | 1.6659 | 2.3834e-6 | 8.1249e-8 | 4.8505 | 9.3701 | 1.6659 |  |
| sf_cold_lv_wcs | 0.0032361 | 0.0032361 | 1.14 | 9.8565 | 1.6639 | 1.1395 | 1.1395 | 1.14 | 9.8565 | 1.6639 | 9.8565 | 0.62123 | 1.6639 | 1.4286e-5 | 8.7054e-8 | 5.0178 | 9.8565 | 1.6639 |  |
| ss_cold_hv_bcs | 0.0036136 | 0.0036136 | 1.26 | 8.2781 | 1.3707 | 1.2594 | 1.2594 | 1.26 | 8.2781 | 1.3707 | 8.2781 | 0.70419 | 1.3707 | 1.2203e-5 | 7.7487e-8 | 71.188 | 8.2781 | 1.3707 |  |
| ff_cold_hv_wcs | 0.0044024 | 0.0044024 | 1.26 | 8.8434 | 1.6717 | 1.2594 | 1.2594 | 1.26 | 8.8434 | 1.6717 | 8.8434 | 0.69402 | 1.6717 | 2.9493e-6 | 7.5852e-8 | 0.31644 | 8.8434 | 1.6717 |  |
| fs_cold_hv_bcs | 0.0037906 | 0.0037906 | 1.26 | 7.8592 | 1.3734 | 1.2594 | 1.2594 | 1.26 | 7.8592 | 1.3734 | 7.8592 | 0.70452 | 1.3734 | 2.3265e-6 | 7.6095e-8 | 1.1535 | 7.8592 | 1.3734 |  |
| sf_cold_hv_bcs | 0.0041841 | 0.0041841 | 1.26 | 8.2586 | 1.3717 | 1.2594 | 1.2594 | 1.26 | 8.2586 | 1.3717 | 8.2586 | 0.70414 | 1.3717 | 8.9144e-6 | 8.3673e-8 | 11.727 | 8.2586 | 1.3717 |  |

The rows on this bench, as signoff printed them:

    row railstart_cm, met: 9.85646 mV (at most 50) at sf_cold_lv_wcs; 17 values from 6.1716 to 9.8565
    row railstart_diff, met: 1.69211 mV (at most 100) at fs_hot_lv_wcs; 17 values from 1.3707 to 1.6921
    row railstart_cm_ripple, met: 1.42864e-05 mV (at most 10) at sf_cold_lv_wcs; 17 values from 2.3265e-06 to 1.4286e-05
    row railstart_diff_ripple, met: 1.09155e-07 mV (at most 10) at typ; 17 values from 7.3726e-08 to 1.0916e-07
    row railstart_fast_fall, missed: 71.188 mV (at most 50) at ss_cold_hv_bcs; 17 values from 0.31644 to 71.188, 1 outside
