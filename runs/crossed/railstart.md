# railstart over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 15:21 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | holdp1 | holdn1 | holdv1 | cm_err_lo_mv | diff_lo_mv | holdp2 | holdn2 | holdv2 | cm_err_hi_mv | diff_hi_mv | cm_err_ramp_mv | vin_cm | diff_ramp_mv | cm_ripple_mv | diff_ripple_mv | cm_fall_fast_mv | cm_err_mv | diff_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.0030467 | 0.0030467 | 1.2 | 6.0501 | 1.5289 | 1.1994 | 1.1994 | 1.2 | 6.0502 | 1.5289 | 6.0501 | 0.67725 | 1.5289 | 4.5212e-6 | 6.9444e-8 | 0 | 6.0502 | 1.5289 |  |
| slow_cold | 0.0027089 | 0.0027089 | 1.14 | 2.5375 | 1.6623 | 1.1395 | 1.1395 | 1.14 | 2.5376 | 1.6623 | 2.5375 | 0.63365 | 1.6623 | 5.1433e-6 | 7.1279e-8 | 3.6437 | 2.5376 | 1.6623 |  |
| slow_hot | 0.0021689 | 0.0021689 | 1.14 | 7.8499 | 1.6857 | 1.1395 | 1.1395 | 1.14 | 7.8502 | 1.6857 | 7.8499 | 0.6379 | 1.6857 | 1.0361e-5 | 9.0394e-8 | 0.0098897 | 7.8502 | 1.6857 |  |
| fast_cold | 0.0044042 | 0.0044042 | 1.26 | 4.4117 | 1.3751 | 1.2594 | 1.2594 | 1.26 | 4.4118 | 1.3751 | 4.4117 | 0.71661 | 1.3751 | 2.4607e-6 | 5.3989e-8 | 0 | 4.4118 | 1.3751 |  |
| ss_hot_lv_bcs | 0.0021713 | 0.0021713 | 1.14 | 7.7556 | 1.3848 | 1.1395 | 1.1395 | 1.14 | 7.7556 | 1.3848 | 7.7556 | 0.64741 | 1.3848 | 1.1276e-5 | 6.7861e-8 | 0 | 7.7556 | 1.3848 |  |
| ff_hot_lv_wcs | 0.0028056 | 0.0028056 | 1.14 | 11.136 | 1.6927 | 1.1394 | 1.1394 | 1.14 | 11.137 | 1.6927 | 11.136 | 0.64067 | 1.6927 | 1.5638e-5 | 7.129e-8 | 0 | 11.137 | 1.6927 |  |
| ff_hot_lv_bcs | 0.0028073 | 0.0028073 | 1.14 | 10.725 | 1.3879 | 1.1394 | 1.1394 | 1.14 | 10.725 | 1.3879 | 10.725 | 0.65007 | 1.3879 | 1.5511e-5 | 6.753e-8 | 0 | 10.725 | 1.3879 |  |
| fs_hot_lv_wcs | 0.0023093 | 0.0023093 | 1.14 | 10.196 | 1.6935 | 1.1395 | 1.1395 | 1.14 | 10.196 | 1.6935 | 10.196 | 0.63998 | 1.6935 | 8.1564e-5 | 8.5266e-8 | 0 | 10.196 | 1.6935 |  |
| fs_hot_lv_bcs | 0.0023117 | 0.0023117 | 1.14 | 9.9928 | 1.3895 | 1.1395 | 1.1395 | 1.14 | 9.9928 | 1.3895 | 9.9928 | 0.64948 | 1.3895 | 8.5383e-5 | 6.6475e-8 | 0 | 9.9928 | 1.3895 |  |
| sf_hot_lv_wcs | 0.0026284 | 0.0026284 | 1.14 | 8.9079 | 1.6837 | 1.1395 | 1.1395 | 1.14 | 8.9084 | 1.6837 | 8.908 | 0.63882 | 1.6837 | 3.6766e-6 | 8.9861e-8 | 3.4251 | 8.9084 | 1.6837 |  |
| sf_hot_lv_bcs | 0.0026304 | 0.0026304 | 1.14 | 8.6757 | 1.3832 | 1.1395 | 1.1395 | 1.14 | 8.6757 | 1.3832 | 8.6757 | 0.64823 | 1.3832 | 3.2066e-6 | 7.0197e-8 | 0 | 8.6757 | 1.3832 |  |
| fs_cold_lv_wcs | 0.0028725 | 0.0028725 | 1.14 | 3.5227 | 1.6662 | 1.1394 | 1.1394 | 1.14 | 3.5229 | 1.6662 | 3.5227 | 0.63452 | 1.6662 | 3.5456e-6 | 6.263e-8 | 0 | 3.5229 | 1.6662 |  |
| sf_cold_lv_wcs | 0.0032361 | 0.0032361 | 1.14 | 3.0565 | 1.6641 | 1.1395 | 1.1395 | 1.14 | 3.0567 | 1.6641 | 3.0566 | 0.63407 | 1.6641 | 2.9445e-6 | 6.7358e-8 | 0 | 3.0567 | 1.6641 |  |
| ss_cold_hv_bcs | 0.0036136 | 0.0036136 | 1.26 | 2.9003 | 1.3709 | 1.2594 | 1.2594 | 1.26 | 2.9003 | 1.3709 | 2.9002 | 0.71527 | 1.3709 | 3.5801e-6 | 6.7038e-8 | 0.30388 | 2.9003 | 1.3709 |  |
| ff_cold_hv_wcs | 0.0044024 | 0.0044024 | 1.26 | 4.5633 | 1.6728 | 1.2594 | 1.2594 | 1.26 | 4.564 | 1.6728 | 4.5633 | 0.70732 | 1.6728 | 2.8889e-6 | 5.7732e-8 | 10.657 | 4.564 | 1.6728 |  |
| fs_cold_hv_bcs | 0.0037907 | 0.0037907 | 1.26 | 3.8155 | 1.3742 | 1.2594 | 1.2594 | 1.26 | 3.8155 | 1.3742 | 3.8155 | 0.71609 | 1.3742 | 3.2215e-6 | 5.0497e-8 | 1.2801 | 3.8155 | 1.3742 |  |
| sf_cold_hv_bcs | 0.0041841 | 0.0041841 | 1.26 | 3.3866 | 1.3723 | 1.2594 | 1.2594 | 1.26 | 3.3866 | 1.3723 | 3.3866 | 0.71568 | 1.3723 | 2.4944e-6 | 5.3754e-8 | 0 | 3.3866 | 1.3723 |  |

The rows on this bench, as signoff printed them:

    row railstart_cm, met on the schematic: 11.1368 mV (at most 50) at ff_hot_lv_wcs; 17 values from 2.5376 to 11.137
    row railstart_diff, met on the schematic: 1.6935 mV (at most 100) at fs_hot_lv_wcs; 17 values from 1.3709 to 1.6935
    row railstart_cm_ripple, met on the schematic: 8.53831e-05 mV (at most 10) at fs_hot_lv_bcs; 17 values from 2.4607e-06 to 8.5383e-05
    row railstart_diff_ripple, met on the schematic: 9.03942e-08 mV (at most 10) at slow_hot; 17 values from 5.0497e-08 to 9.0394e-08
    row railstart_fast_fall, met on the schematic: 10.6567 mV (at most 50) at ff_cold_hv_wcs; 17 values from 0 to 10.657
