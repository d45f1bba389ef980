# railstart over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 08:40 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | holdp1 | holdn1 | holdv1 | cm_err_lo_mv | diff_lo_mv | holdp2 | holdn2 | holdv2 | cm_err_hi_mv | diff_hi_mv | cm_err_ramp_mv | vin_cm | diff_ramp_mv | cm_ripple_mv | diff_ripple_mv | cm_fall_fast_mv | cm_err_mv | diff_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.0030458 | 0.0030458 | 1.2 | 2.9244 | 1.5273 | 1.1994 | 1.1994 | 1.2 | 2.9244 | 1.5273 | 2.9244 | 0.67413 | 1.5273 | 3.1005e-6 | 6.0847e-8 | 0 | 2.9244 | 1.5273 |  |
| slow_cold | 0.0027082 | 0.0027082 | 1.14 | 0.5004 | 1.6609 | 1.1395 | 1.1395 | 1.14 | 0.50044 | 1.6609 | 0.50041 | 0.63162 | 1.6609 | 2.9572e-6 | 6.3581e-8 | 2.0556 | 0.50044 | 1.6609 |  |
| slow_hot | 0.0021679 | 0.0021679 | 1.14 | 4.0834 | 1.6834 | 1.1395 | 1.1395 | 1.14 | 4.0835 | 1.6834 | 4.0834 | 0.63414 | 1.6834 | 5.1244e-6 | 8.7744e-8 | 0 | 4.0835 | 1.6834 |  |
| fast_cold | 0.0044033 | 0.0044033 | 1.26 | 1.9021 | 1.374 | 1.2594 | 1.2594 | 1.26 | 1.9021 | 1.374 | 1.9021 | 0.71411 | 1.374 | 2.0322e-6 | 6.3234e-8 | 0 | 1.9021 | 1.374 |  |
| ss_hot_lv_bcs | 0.0021701 | 0.0021701 | 1.14 | 4.1069 | 1.3829 | 1.1395 | 1.1395 | 1.14 | 4.1069 | 1.3829 | 4.1069 | 0.64376 | 1.3829 | 5.5873e-6 | 6.9193e-8 | 0 | 4.1069 | 1.3829 |  |
| ff_hot_lv_wcs | 0.0028036 | 0.0028036 | 1.14 | 6.1921 | 1.6907 | 1.1394 | 1.1394 | 1.14 | 6.1923 | 1.6907 | 6.1922 | 0.63574 | 1.6907 | 1.1187e-5 | 7.5656e-8 | 0 | 6.1923 | 1.6907 |  |
| ff_hot_lv_bcs | 0.0028053 | 0.0028053 | 1.14 | 6.0299 | 1.3861 | 1.1394 | 1.1394 | 1.14 | 6.03 | 1.3861 | 6.03 | 0.64538 | 1.3861 | 1.1346e-5 | 6.8972e-8 | 0 | 6.03 | 1.3861 |  |
| fs_hot_lv_wcs | 0.0023083 | 0.0023083 | 1.14 | 5.7111 | 1.6914 | 1.1395 | 1.1395 | 1.14 | 5.7113 | 1.6914 | 5.7112 | 0.6355 | 1.6914 | 3.7877e-5 | 7.5134e-8 | 0 | 5.7113 | 1.6914 |  |
| fs_hot_lv_bcs | 0.0023104 | 0.0023104 | 1.14 | 5.6736 | 1.3877 | 1.1395 | 1.1395 | 1.14 | 5.6737 | 1.3877 | 5.6736 | 0.64517 | 1.3877 | 4.0734e-5 | 6.8935e-8 | 0 | 5.6737 | 1.3877 |  |
| sf_hot_lv_wcs | 0.0026269 | 0.0026269 | 1.14 | 4.7574 | 1.6815 | 1.1395 | 1.1395 | 1.14 | 4.7575 | 1.6815 | 4.7574 | 0.63467 | 1.6815 | 3.3688e-6 | 9.2789e-8 | 0 | 4.7575 | 1.6815 |  |
| sf_hot_lv_bcs | 0.0026289 | 0.0026289 | 1.14 | 4.7006 | 1.3814 | 1.1395 | 1.1395 | 1.14 | 4.7006 | 1.3814 | 4.7006 | 0.64426 | 1.3814 | 2.6857e-6 | 7.9399e-8 | 0 | 4.7006 | 1.3814 |  |
| fs_cold_lv_wcs | 0.0028718 | 0.0028718 | 1.14 | 1.1705 | 1.6648 | 1.1394 | 1.1394 | 1.14 | 1.1706 | 1.6648 | 1.1705 | 0.63217 | 1.6648 | 2.0684e-6 | 5.4509e-8 | 0 | 1.1706 | 1.6648 |  |
| sf_cold_lv_wcs | 0.0032354 | 0.0032354 | 1.14 | 0.84554 | 1.6626 | 1.1395 | 1.1395 | 1.14 | 0.84561 | 1.6626 | 0.84555 | 0.63186 | 1.6626 | 2.347e-6 | 6.5252e-8 | 0 | 0.84561 | 1.6626 |  |
| ss_cold_hv_bcs | 0.0036127 | 0.0036127 | 1.26 | 0.87932 | 1.3698 | 1.2594 | 1.2594 | 1.26 | 0.87932 | 1.3698 | 0.87928 | 0.71325 | 1.3698 | 2.2678e-6 | 7.1477e-8 | 0.79782 | 0.87932 | 1.3698 |  |
| ff_cold_hv_wcs | 0.0044017 | 0.0044017 | 1.26 | 1.9078 | 1.6715 | 1.2594 | 1.2594 | 1.26 | 1.908 | 1.6715 | 1.9079 | 0.70466 | 1.6715 | 2.2901e-6 | 6.029e-8 | 1.1237 | 1.908 | 1.6715 |  |
| fs_cold_hv_bcs | 0.0037898 | 0.0037898 | 1.26 | 1.4989 | 1.3731 | 1.2594 | 1.2594 | 1.26 | 1.4989 | 1.3731 | 1.4989 | 0.71377 | 1.3731 | 2.2241e-6 | 5.7544e-8 | 0 | 1.4989 | 1.3731 |  |
| sf_cold_hv_bcs | 0.0041832 | 0.0041832 | 1.26 | 1.2066 | 1.3711 | 1.2594 | 1.2594 | 1.26 | 1.2066 | 1.3711 | 1.2066 | 0.7135 | 1.3711 | 1.9127e-6 | 7.4574e-8 | 0 | 1.2066 | 1.3711 |  |

The rows on this bench, as signoff printed them:

    row railstart_cm, met on the schematic: 6.19231 mV (at most 50) at ff_hot_lv_wcs; 17 values from 0.50044 to 6.1923
    row railstart_diff, met on the schematic: 1.69136 mV (at most 100) at fs_hot_lv_wcs; 17 values from 1.3698 to 1.6914
    row railstart_cm_ripple, met on the schematic: 4.07343e-05 mV (at most 10) at fs_hot_lv_bcs; 17 values from 1.9127e-06 to 4.0734e-05
    row railstart_diff_ripple, met on the schematic: 9.27888e-08 mV (at most 10) at sf_hot_lv_wcs; 17 values from 5.4509e-08 to 9.2789e-08
    row railstart_fast_fall, met on the schematic: 2.05561 mV (at most 50) at slow_cold; 17 values from 0 to 2.0556
