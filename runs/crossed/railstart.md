# railstart over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 19:17 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | holdp1 | holdn1 | holdv1 | cm_err_lo_mv | diff_lo_mv | holdp2 | holdn2 | holdv2 | cm_err_hi_mv | diff_hi_mv | cm_err_ramp_mv | vin_cm | diff_ramp_mv | cm_ripple_mv | diff_ripple_mv | cm_fall_fast_mv | cm_err_mv | diff_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.0030466 | 0.0030466 | 1.2 | 8.0994 | 1.5287 | 1.1994 | 1.1994 | 1.2 | 8.0994 | 1.5287 | 8.0994 | 0.66311 | 1.5287 | 2.2155e-6 | 6.5928e-8 | 0.58968 | 8.0994 | 1.5287 |  |
| slow_cold | 0.0027089 | 0.0027089 | 1.14 | 9.627 | 1.6622 | 1.1395 | 1.1395 | 1.14 | 9.627 | 1.6622 | 9.627 | 0.6215 | 1.6622 | 1.2586e-5 | 6.2358e-8 | 0.3155 | 9.627 | 1.6622 |  |
| slow_hot | 0.0021688 | 0.0021688 | 1.14 | 8.9054 | 1.6854 | 1.1395 | 1.1395 | 1.14 | 8.9054 | 1.6854 | 8.9054 | 0.62115 | 1.6854 | 2.3757e-6 | 8.5118e-8 | 0.41072 | 8.9054 | 1.6854 |  |
| fast_cold | 0.0044042 | 0.0044042 | 1.26 | 7.5152 | 1.3749 | 1.2594 | 1.2594 | 1.26 | 7.5152 | 1.3749 | 7.5152 | 0.70469 | 1.3749 | 2.3038e-6 | 5.8271e-8 | 0.73664 | 7.5152 | 1.3749 |  |
| ss_hot_lv_bcs | 0.0021712 | 0.0021712 | 1.14 | 7.8788 | 1.3846 | 1.1395 | 1.1395 | 1.14 | 7.8788 | 1.3846 | 7.8788 | 0.63178 | 1.3846 | 2.4269e-6 | 7.8556e-8 | 1.0069 | 7.8788 | 1.3846 |  |
| ff_hot_lv_wcs | 0.0028054 | 0.0028054 | 1.14 | 6.9412 | 1.6924 | 1.1394 | 1.1394 | 1.14 | 6.9412 | 1.6924 | 6.9412 | 0.62261 | 1.6924 | 2.3125e-6 | 8.0848e-8 | 0.22947 | 6.9412 | 1.6924 |  |
| ff_hot_lv_bcs | 0.002807 | 0.002807 | 1.14 | 5.9317 | 1.3876 | 1.1394 | 1.1394 | 1.14 | 5.9317 | 1.3876 | 5.9317 | 0.63343 | 1.3876 | 2.5811e-6 | 8.942e-8 | 0.73512 | 5.9317 | 1.3876 |  |
| fs_hot_lv_wcs | 0.0023092 | 0.0023092 | 1.14 | 7.9246 | 1.6932 | 1.1395 | 1.1395 | 1.14 | 7.9246 | 1.6932 | 7.9246 | 0.62187 | 1.6932 | 8.7425e-6 | 6.3742e-8 | 0.33671 | 7.9246 | 1.6932 |  |
| fs_hot_lv_bcs | 0.0023115 | 0.0023115 | 1.14 | 6.9164 | 1.3893 | 1.1395 | 1.1395 | 1.14 | 6.9164 | 1.3893 | 6.9164 | 0.63258 | 1.3893 | 7.9265e-6 | 6.0267e-8 | 0.90387 | 6.9164 | 1.3893 |  |
| sf_hot_lv_wcs | 0.0026283 | 0.0026283 | 1.14 | 8.2507 | 1.6834 | 1.1395 | 1.1395 | 1.14 | 8.2507 | 1.6834 | 8.2507 | 0.62167 | 1.6834 | 3.1123e-6 | 6.9962e-8 | 0.3079 | 8.2507 | 1.6834 |  |
| sf_hot_lv_bcs | 0.0026304 | 0.0026304 | 1.14 | 7.1857 | 1.383 | 1.1395 | 1.1395 | 1.14 | 7.1857 | 1.383 | 7.1857 | 0.63238 | 1.383 | 2.5512e-6 | 8.6577e-8 | 0.86801 | 7.1857 | 1.383 |  |
| fs_cold_lv_wcs | 0.0028725 | 0.0028725 | 1.14 | 9.2031 | 1.666 | 1.1394 | 1.1394 | 1.14 | 9.2031 | 1.666 | 9.2031 | 0.6218 | 1.666 | 1.8048e-6 | 5.1091e-8 | 0.27287 | 9.2031 | 1.666 |  |
| sf_cold_lv_wcs | 0.0032361 | 0.0032361 | 1.14 | 9.6736 | 1.6639 | 1.1395 | 1.1395 | 1.14 | 9.6736 | 1.6639 | 9.6736 | 0.62135 | 1.6639 | 7.1409e-6 | 5.6477e-8 | 0.23917 | 9.6736 | 1.6639 |  |
| ss_cold_hv_bcs | 0.0036136 | 0.0036136 | 1.26 | 8.1306 | 1.3708 | 1.2594 | 1.2594 | 1.26 | 8.1306 | 1.3708 | 8.1308 | 0.70425 | 1.3708 | 1.0077e-5 | 4.8303e-8 | 0.99459 | 8.1308 | 1.3708 |  |
| ff_cold_hv_wcs | 0.0044024 | 0.0044024 | 1.26 | 8.6343 | 1.6726 | 1.2594 | 1.2594 | 1.26 | 8.6343 | 1.6726 | 8.6343 | 0.69413 | 1.6726 | 2.1568e-6 | 5.4236e-8 | 0.17198 | 8.6343 | 1.6726 |  |
| fs_cold_hv_bcs | 0.0037907 | 0.0037907 | 1.26 | 7.6986 | 1.374 | 1.2594 | 1.2594 | 1.26 | 7.6986 | 1.374 | 7.6986 | 0.70458 | 1.374 | 2.002e-6 | 4.9311e-8 | 0.90629 | 7.6986 | 1.374 |  |
| sf_cold_hv_bcs | 0.0041841 | 0.0041841 | 1.26 | 8.0799 | 1.3721 | 1.2594 | 1.2594 | 1.26 | 8.0799 | 1.3721 | 8.0799 | 0.70422 | 1.3721 | 3.6526e-6 | 5.6822e-8 | 0.86608 | 8.0799 | 1.3721 |  |

The rows on this bench, as signoff printed them:

    row railstart_cm, met on the schematic: 9.67355 mV (at most 50) at sf_cold_lv_wcs; 17 values from 5.9317 to 9.6736
    row railstart_diff, met on the schematic: 1.69322 mV (at most 100) at fs_hot_lv_wcs; 17 values from 1.3708 to 1.6932
    row railstart_cm_ripple, met on the schematic: 1.25858e-05 mV (at most 10) at slow_cold; 17 values from 1.8048e-06 to 1.2586e-05
    row railstart_diff_ripple, met on the schematic: 8.94195e-08 mV (at most 10) at ff_hot_lv_bcs; 17 values from 4.8303e-08 to 8.942e-08
    row railstart_fast_fall, met on the schematic: 1.00688 mV (at most 50) at ss_hot_lv_bcs; 17 values from 0.17198 to 1.0069
