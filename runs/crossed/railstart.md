# railstart over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-20 20:52 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | holdp1 | holdn1 | holdv1 | cm_err_lo_mv | diff_lo_mv | holdp2 | holdn2 | holdv2 | cm_err_hi_mv | diff_hi_mv | cm_err_ramp_mv | vin_cm | diff_ramp_mv | cm_ripple_mv | diff_ripple_mv | cm_fall_fast_mv | cm_err_mv | diff_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.0030466 | 0.0030466 | 1.2 | 8.0994 | 1.5287 | 1.1994 | 1.1994 | 1.2 | 8.0994 | 1.5287 | 8.0994 | 0.66311 | 1.5287 | 2.0416e-6 | 6.9733e-8 | 0.58298 | 8.0994 | 1.5287 |  |
| slow_cold | 0.0027089 | 0.0027089 | 1.14 | 9.627 | 1.6622 | 1.1395 | 1.1395 | 1.14 | 9.627 | 1.6622 | 9.627 | 0.6215 | 1.6622 | 1.2932e-5 | 7.5748e-8 | 0.31348 | 9.627 | 1.6622 |  |
| slow_hot | 0.0021688 | 0.0021688 | 1.14 | 8.9052 | 1.6854 | 1.1395 | 1.1395 | 1.14 | 8.9052 | 1.6854 | 8.9052 | 0.62116 | 1.6854 | 2.5456e-6 | 9.2705e-8 | 0.40732 | 8.9052 | 1.6854 |  |
| fast_cold | 0.0044042 | 0.0044042 | 1.26 | 7.5153 | 1.3749 | 1.2594 | 1.2594 | 1.26 | 7.5153 | 1.3749 | 7.5153 | 0.70469 | 1.3749 | 2.2083e-6 | 6.6322e-8 | 0.72569 | 7.5153 | 1.3749 |  |
| ss_hot_lv_bcs | 0.0021712 | 0.0021712 | 1.14 | 7.8786 | 1.3846 | 1.1395 | 1.1395 | 1.14 | 7.8786 | 1.3846 | 7.8786 | 0.63178 | 1.3846 | 2.4774e-6 | 8.4313e-8 | 0.99756 | 7.8786 | 1.3846 |  |
| ff_hot_lv_wcs | 0.0028054 | 0.0028054 | 1.14 | 6.9412 | 1.6924 | 1.1394 | 1.1394 | 1.14 | 6.9413 | 1.6924 | 6.9413 | 0.62261 | 1.6924 | 2.642e-6 | 7.5525e-8 | 0.22581 | 6.9413 | 1.6924 |  |
| ff_hot_lv_bcs | 0.002807 | 0.002807 | 1.14 | 5.9318 | 1.3876 | 1.1394 | 1.1394 | 1.14 | 5.9318 | 1.3876 | 5.9318 | 0.63342 | 1.3876 | 2.1784e-6 | 7.1531e-8 | 0.72488 | 5.9318 | 1.3876 |  |
| fs_hot_lv_wcs | 0.0023092 | 0.0023092 | 1.14 | 7.9244 | 1.6932 | 1.1395 | 1.1395 | 1.14 | 7.9244 | 1.6932 | 7.9244 | 0.62187 | 1.6932 | 8.3757e-6 | 7.8564e-8 | 0.33248 | 7.9244 | 1.6932 |  |
| fs_hot_lv_bcs | 0.0023115 | 0.0023115 | 1.14 | 6.9163 | 1.3893 | 1.1395 | 1.1395 | 1.14 | 6.9163 | 1.3893 | 6.9163 | 0.63259 | 1.3893 | 8.0079e-6 | 6.5504e-8 | 0.89318 | 6.9163 | 1.3893 |  |
| sf_hot_lv_wcs | 0.0026283 | 0.0026283 | 1.14 | 8.2507 | 1.6834 | 1.1395 | 1.1395 | 1.14 | 8.2507 | 1.6834 | 8.2507 | 0.62167 | 1.6834 | 3.3189e-6 | 9.1285e-8 | 0.30448 | 8.2507 | 1.6834 |  |
| sf_hot_lv_bcs | 0.0026304 | 0.0026304 | 1.14 | 7.1856 | 1.383 | 1.1395 | 1.1395 | 1.14 | 7.1856 | 1.383 | 7.1856 | 0.63238 | 1.383 | 2.3469e-6 | 7.8152e-8 | 0.85846 | 7.1856 | 1.383 |  |
| fs_cold_lv_wcs | 0.0028725 | 0.0028725 | 1.14 | 9.2031 | 1.666 | 1.1394 | 1.1394 | 1.14 | 9.2031 | 1.666 | 9.2031 | 0.6218 | 1.666 | 2.1068e-6 | 6.0127e-8 | 0.27001 | 9.2031 | 1.666 |  |
| sf_cold_lv_wcs | 0.0032361 | 0.0032361 | 1.14 | 9.6736 | 1.6639 | 1.1395 | 1.1395 | 1.14 | 9.6736 | 1.6639 | 9.6736 | 0.62135 | 1.6639 | 7.0134e-6 | 6.3475e-8 | 0.23683 | 9.6736 | 1.6639 |  |
| ss_cold_hv_bcs | 0.0036136 | 0.0036136 | 1.26 | 8.1306 | 1.3708 | 1.2594 | 1.2594 | 1.26 | 8.1306 | 1.3708 | 8.1308 | 0.70425 | 1.3708 | 9.9861e-6 | 5.3756e-8 | 0.98501 | 8.1308 | 1.3708 |  |
| ff_cold_hv_wcs | 0.0044024 | 0.0044024 | 1.26 | 8.6345 | 1.6726 | 1.2594 | 1.2594 | 1.26 | 8.6345 | 1.6726 | 8.6345 | 0.69412 | 1.6726 | 2.2508e-6 | 6.7887e-8 | 0.16895 | 8.6345 | 1.6726 |  |
| fs_cold_hv_bcs | 0.0037907 | 0.0037907 | 1.26 | 7.6986 | 1.374 | 1.2594 | 1.2594 | 1.26 | 7.6986 | 1.374 | 7.6986 | 0.70458 | 1.374 | 1.9002e-6 | 5.7539e-8 | 0.89506 | 7.6986 | 1.374 |  |
| sf_cold_hv_bcs | 0.0041841 | 0.0041841 | 1.26 | 8.08 | 1.3721 | 1.2594 | 1.2594 | 1.26 | 8.08 | 1.3721 | 8.08 | 0.70422 | 1.3721 | 3.5608e-6 | 5.9604e-8 | 0.85609 | 8.08 | 1.3721 |  |

The rows on this bench, as signoff printed them:

    row railstart_cm, met on the schematic: 9.67361 mV (at most 50) at sf_cold_lv_wcs; 17 values from 5.9318 to 9.6736
    row railstart_diff, met on the schematic: 1.69322 mV (at most 100) at fs_hot_lv_wcs; 17 values from 1.3708 to 1.6932
    row railstart_cm_ripple, met on the schematic: 1.2932e-05 mV (at most 10) at slow_cold; 17 values from 1.9002e-06 to 1.2932e-05
    row railstart_diff_ripple, met on the schematic: 9.27047e-08 mV (at most 10) at slow_hot; 17 values from 5.3756e-08 to 9.2705e-08
    row railstart_fast_fall, met on the schematic: 0.997563 mV (at most 50) at ss_hot_lv_bcs; 17 values from 0.16895 to 0.99756
