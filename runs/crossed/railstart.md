# railstart over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 07:19 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | holdp1 | holdn1 | holdv1 | cm_err_lo_mv | diff_lo_mv | holdp2 | holdn2 | holdv2 | cm_err_hi_mv | diff_hi_mv | cm_err_ramp_mv | vin_cm | diff_ramp_mv | cm_ripple_mv | diff_ripple_mv | cm_fall_fast_mv | cm_err_mv | diff_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.0030458 | 0.0030458 | 1.2 | 2.9244 | 1.5273 | 1.1994 | 1.1994 | 1.2 | 2.9244 | 1.5273 | 2.9244 | 0.67413 | 1.5273 | 4.5919e-6 | 3.6858e-7 | 0 | 2.9244 | 1.5273 |  |
| slow_cold | 0.0027082 | 0.0027082 | 1.14 | 0.50039 | 1.6609 | 1.1395 | 1.1395 | 1.14 | 0.50045 | 1.6609 | 0.50041 | 0.63162 | 1.6609 | 3.448e-6 | 3.018e-7 | 2.0718 | 0.50045 | 1.6609 |  |
| slow_hot | 0.0021679 | 0.0021679 | 1.14 | 4.0834 | 1.6834 | 1.1395 | 1.1395 | 1.14 | 4.0835 | 1.6834 | 4.0834 | 0.63414 | 1.6834 | 6.0019e-6 | 4.4604e-7 | 0 | 4.0835 | 1.6834 |  |
| fast_cold | 0.0044033 | 0.0044033 | 1.26 | 1.9021 | 1.374 | 1.2594 | 1.2594 | 1.26 | 1.9021 | 1.374 | 1.9021 | 0.71411 | 1.374 | 3.5335e-6 | 3.3321e-7 | 0 | 1.9021 | 1.374 |  |
| ss_hot_lv_bcs | 0.0021701 | 0.0021701 | 1.14 | 4.1069 | 1.3829 | 1.1395 | 1.1395 | 1.14 | 4.1069 | 1.3829 | 4.1069 | 0.64376 | 1.3829 | 6.2151e-6 | 4.3402e-7 | 0 | 4.1069 | 1.3829 |  |
| ff_hot_lv_wcs | 0.0028036 | 0.0028036 | 1.14 | 6.1921 | 1.6907 | 1.1394 | 1.1394 | 1.14 | 6.1923 | 1.6907 | 6.1922 | 0.63574 | 1.6907 | 1.2452e-5 | 4.7665e-7 | 0 | 6.1923 | 1.6907 |  |
| ff_hot_lv_bcs | 0.0028053 | 0.0028053 | 1.14 | 6.0299 | 1.3861 | 1.1394 | 1.1394 | 1.14 | 6.03 | 1.3861 | 6.03 | 0.64538 | 1.3861 | 1.2717e-5 | 4.4762e-7 | 0 | 6.03 | 1.3861 |  |
| fs_hot_lv_wcs | 0.0023083 | 0.0023083 | 1.14 | 5.7111 | 1.6914 | 1.1395 | 1.1395 | 1.14 | 5.7113 | 1.6914 | 5.7112 | 0.6355 | 1.6914 | 3.7615e-5 | 5.2274e-7 | 0 | 5.7113 | 1.6914 |  |
| fs_hot_lv_bcs | 0.0023104 | 0.0023104 | 1.14 | 5.6736 | 1.3877 | 1.1395 | 1.1395 | 1.14 | 5.6737 | 1.3877 | 5.6736 | 0.64517 | 1.3877 | 4.1589e-5 | 3.757e-7 | 0 | 5.6737 | 1.3877 |  |
| sf_hot_lv_wcs | 0.0026269 | 0.0026269 | 1.14 | 4.7574 | 1.6815 | 1.1395 | 1.1395 | 1.14 | 4.7575 | 1.6815 | 4.7574 | 0.63467 | 1.6815 | 4.4538e-6 | 4.7674e-7 | 0 | 4.7575 | 1.6815 |  |
| sf_hot_lv_bcs | 0.0026289 | 0.0026289 | 1.14 | 4.7006 | 1.3814 | 1.1395 | 1.1395 | 1.14 | 4.7006 | 1.3814 | 4.7006 | 0.64426 | 1.3814 | 4.5599e-6 | 4.3822e-7 | 0 | 4.7006 | 1.3814 |  |
| fs_cold_lv_wcs | 0.0028718 | 0.0028718 | 1.14 | 1.1705 | 1.6648 | 1.1394 | 1.1394 | 1.14 | 1.1706 | 1.6648 | 1.1705 | 0.63217 | 1.6648 | 3.51e-6 | 3.054e-7 | 0 | 1.1706 | 1.6648 |  |
| sf_cold_lv_wcs | 0.0032354 | 0.0032354 | 1.14 | 0.84554 | 1.6626 | 1.1395 | 1.1395 | 1.14 | 0.8456 | 1.6626 | 0.84556 | 0.63186 | 1.6626 | 3.6333e-6 | 3.4935e-7 | 0 | 0.8456 | 1.6626 |  |
| ss_cold_hv_bcs | 0.0036127 | 0.0036127 | 1.26 | 0.87932 | 1.3698 | 1.2594 | 1.2594 | 1.26 | 0.87932 | 1.3698 | 0.87941 | 0.71325 | 1.3698 | 3.359e-6 | 3.0045e-7 | 0.91292 | 0.87941 | 1.3698 |  |
| ff_cold_hv_wcs | 0.0044017 | 0.0044017 | 1.26 | 1.9078 | 1.6715 | 1.2594 | 1.2594 | 1.26 | 1.908 | 1.6715 | 1.9079 | 0.70466 | 1.6715 | 4.0709e-6 | 3.0311e-7 | 1.1862 | 1.908 | 1.6715 |  |
| fs_cold_hv_bcs | 0.0037898 | 0.0037898 | 1.26 | 1.4989 | 1.3731 | 1.2594 | 1.2594 | 1.26 | 1.4989 | 1.3731 | 1.4989 | 0.71377 | 1.3731 | 3.0451e-6 | 3.1383e-7 | 0 | 1.4989 | 1.3731 |  |
| sf_cold_hv_bcs | 0.0041832 | 0.0041832 | 1.26 | 1.2066 | 1.3711 | 1.2594 | 1.2594 | 1.26 | 1.2066 | 1.3711 | 1.2066 | 0.7135 | 1.3711 | 3.5534e-6 | 3.7551e-7 | 0 | 1.2066 | 1.3711 |  |

The rows on this bench, as signoff printed them:

    row railstart_cm, met on the schematic: 6.19231 mV (at most 50) at ff_hot_lv_wcs; 17 values from 0.50045 to 6.1923
    row railstart_diff, met on the schematic: 1.69136 mV (at most 100) at fs_hot_lv_wcs; 17 values from 1.3698 to 1.6914
    row railstart_cm_ripple, met on the schematic: 4.15887e-05 mV (at most 10) at fs_hot_lv_bcs; 17 values from 3.0451e-06 to 4.1589e-05
    row railstart_diff_ripple, met on the schematic: 5.22743e-07 mV (at most 10) at fs_hot_lv_wcs; 17 values from 3.0045e-07 to 5.2274e-07
    row railstart_fast_fall, met on the schematic: 2.07177 mV (at most 50) at slow_cold; 17 values from 0 to 2.0718
