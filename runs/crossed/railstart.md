# railstart over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-21 03:13 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | holdp1 | holdn1 | holdv1 | cm_err_lo_mv | diff_lo_mv | holdp2 | holdn2 | holdv2 | cm_err_hi_mv | diff_hi_mv | cm_err_ramp_mv | vin_cm | diff_ramp_mv | cm_ripple_mv | diff_ripple_mv | cm_fall_fast_mv | cm_err_mv | diff_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.0030466 | 0.0030466 | 1.2 | 8.0994 | 1.5287 | 1.1994 | 1.1994 | 1.2 | 8.0994 | 1.5287 | 8.0994 | 0.66311 | 1.5287 | 2.1262e-6 | 7.7182e-8 | 0.78811 | 8.0994 | 1.5287 |  |
| slow_cold | 0.0027089 | 0.0027089 | 1.14 | 9.627 | 1.6622 | 1.1395 | 1.1395 | 1.14 | 9.627 | 1.6622 | 9.6272 | 0.6215 | 1.6622 | 1.2954e-5 | 8.2288e-8 | 0.49778 | 9.6272 | 1.6622 |  |
| slow_hot | 0.0021688 | 0.0021688 | 1.14 | 8.9052 | 1.6854 | 1.1395 | 1.1395 | 1.14 | 8.9052 | 1.6854 | 8.9052 | 0.62116 | 1.6854 | 2.6983e-6 | 1.1564e-7 | 0.61399 | 8.9052 | 1.6854 |  |
| fast_cold | 0.0044042 | 0.0044042 | 1.26 | 7.5153 | 1.3749 | 1.2594 | 1.2594 | 1.26 | 7.5153 | 1.3749 | 7.5153 | 0.70469 | 1.3749 | 2.1762e-6 | 7.2558e-8 | 0.91537 | 7.5153 | 1.3749 |  |
| ss_hot_lv_bcs | 0.0021712 | 0.0021712 | 1.14 | 7.8786 | 1.3846 | 1.1395 | 1.1395 | 1.14 | 7.8786 | 1.3846 | 7.8786 | 0.63178 | 1.3846 | 2.7891e-6 | 8.0561e-8 | 1.2426 | 7.8786 | 1.3846 |  |
| ff_hot_lv_wcs | 0.0028054 | 0.0028054 | 1.14 | 6.9412 | 1.6924 | 1.1394 | 1.1394 | 1.14 | 6.9412 | 1.6924 | 6.9412 | 0.62261 | 1.6924 | 2.9605e-6 | 9.7729e-8 | 0.38186 | 6.9412 | 1.6924 |  |
| ff_hot_lv_bcs | 0.002807 | 0.002807 | 1.14 | 5.9318 | 1.3876 | 1.1394 | 1.1394 | 1.14 | 5.9318 | 1.3876 | 5.9318 | 0.63342 | 1.3876 | 2.688e-6 | 9.3582e-8 | 0.9335 | 5.9318 | 1.3876 |  |
| fs_hot_lv_wcs | 0.0023092 | 0.0023092 | 1.14 | 7.9244 | 1.6932 | 1.1395 | 1.1395 | 1.14 | 7.9244 | 1.6932 | 7.9244 | 0.62187 | 1.6932 | 8.698e-6 | 8.3734e-8 | 0.51451 | 7.9244 | 1.6932 |  |
| fs_hot_lv_bcs | 0.0023115 | 0.0023115 | 1.14 | 6.9163 | 1.3893 | 1.1395 | 1.1395 | 1.14 | 6.9163 | 1.3893 | 6.9163 | 0.63259 | 1.3893 | 7.9092e-6 | 8.367e-8 | 1.1206 | 6.9163 | 1.3893 |  |
| sf_hot_lv_wcs | 0.0026283 | 0.0026283 | 1.14 | 8.2507 | 1.6834 | 1.1395 | 1.1395 | 1.14 | 8.2507 | 1.6834 | 8.2507 | 0.62167 | 1.6834 | 3.2345e-6 | 9.1522e-8 | 0.48542 | 8.2507 | 1.6834 |  |
| sf_hot_lv_bcs | 0.0026304 | 0.0026304 | 1.14 | 7.1856 | 1.383 | 1.1395 | 1.1395 | 1.14 | 7.1857 | 1.383 | 7.1856 | 0.63238 | 1.383 | 2.6435e-6 | 9.5442e-8 | 1.083 | 7.1857 | 1.383 |  |
| fs_cold_lv_wcs | 0.0028725 | 0.0028725 | 1.14 | 9.2031 | 1.666 | 1.1394 | 1.1394 | 1.14 | 9.2031 | 1.666 | 9.2031 | 0.6218 | 1.666 | 2.0218e-6 | 7.9033e-8 | 0.4375 | 9.2031 | 1.666 |  |
| sf_cold_lv_wcs | 0.0032361 | 0.0032361 | 1.14 | 9.6736 | 1.6639 | 1.1395 | 1.1395 | 1.14 | 9.6736 | 1.6639 | 9.6736 | 0.62135 | 1.6639 | 7.4099e-6 | 7.3325e-8 | 0.39683 | 9.6736 | 1.6639 |  |
| ss_cold_hv_bcs | 0.0036136 | 0.0036136 | 1.26 | 8.1306 | 1.3708 | 1.2594 | 1.2594 | 1.26 | 8.1306 | 1.3708 | 8.1306 | 0.70425 | 1.3708 | 1.0038e-5 | 6.5183e-8 | 1.2118 | 8.1306 | 1.3708 |  |
| ff_cold_hv_wcs | 0.0044024 | 0.0044024 | 1.26 | 8.6345 | 1.6726 | 1.2594 | 1.2594 | 1.26 | 8.6345 | 1.6726 | 8.6345 | 0.69412 | 1.6726 | 2.5583e-6 | 8.609e-8 | 0.30263 | 8.6345 | 1.6726 |  |
| fs_cold_hv_bcs | 0.0037907 | 0.0037907 | 1.26 | 7.6986 | 1.374 | 1.2594 | 1.2594 | 1.26 | 7.6986 | 1.374 | 7.6986 | 0.70458 | 1.374 | 1.9267e-6 | 7.1202e-8 | 1.1055 | 7.6986 | 1.374 |  |
| sf_cold_hv_bcs | 0.0041841 | 0.0041841 | 1.26 | 8.08 | 1.3721 | 1.2594 | 1.2594 | 1.26 | 8.08 | 1.3721 | 8.08 | 0.70422 | 1.3721 | 3.5437e-6 | 6.9255e-8 | 1.0615 | 8.08 | 1.3721 |  |

The rows on this bench, as signoff printed them:

    row railstart_cm, met on the schematic: 9.67361 mV (at most 50) at sf_cold_lv_wcs; 17 values from 5.9318 to 9.6736
    row railstart_diff, met on the schematic: 1.69322 mV (at most 100) at fs_hot_lv_wcs; 17 values from 1.3708 to 1.6932
    row railstart_cm_ripple, met on the schematic: 1.29541e-05 mV (at most 10) at slow_cold; 17 values from 1.9267e-06 to 1.2954e-05
    row railstart_diff_ripple, met on the schematic: 1.15636e-07 mV (at most 10) at slow_hot; 17 values from 6.5183e-08 to 1.1564e-07
    row railstart_fast_fall, met on the schematic: 1.24263 mV (at most 50) at ss_hot_lv_bcs; 17 values from 0.30263 to 1.2426
