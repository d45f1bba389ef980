# noise over the corners

Made by `tclsh scripts/corners.tcl -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop hd3 noise span railstart bias dac comp` on 2026-12-20 06:04 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 2`.
Generated file; failures are recorded, not dropped.

| run | in_pa_c0 | vin_cm | zt_dbohm | in_pa_c32 | in_pa_c63 | in_pa | failure |
|---|---|---|---|---|---|---|---|
| typ | 4.8068 | 0.67283 | 71.064 | 4.7161 | 4.8068 | 4.8068 |  |
| slow_cold | 4.0054 | 0.63096 | 71.446 | 3.898 | 4.0054 | 4.0054 |  |
| slow_hot | 5.5522 | 0.63252 | 71.564 | 5.4997 | 5.5522 | 5.5522 |  |
| fast_cold | 4.0653 | 0.71309 | 70.408 | 3.9052 | 4.0653 | 4.0653 |  |
| ss_hot_lv_bcs | 5.9405 | 0.64209 | 70.54 | 5.8652 | 5.9405 | 5.9405 |  |
| ff_hot_lv_wcs | 5.3 | 0.63339 | 71.555 | 5.245 | 5.3 | 5.3 |  |
| ff_hot_lv_bcs | 5.6454 | 0.64305 | 70.536 | 5.5687 | 5.6454 | 5.6454 |  |
| fs_hot_lv_wcs | 5.3537 | 0.63348 | 71.549 | 5.2864 | 5.3537 | 5.3537 |  |
| fs_hot_lv_bcs | 5.7204 | 0.6431 | 70.534 | 5.6405 | 5.7204 | 5.7204 |  |
| sf_hot_lv_wcs | 5.484 | 0.63276 | 71.561 | 5.4311 | 5.484 | 5.484 |  |
| sf_hot_lv_bcs | 5.8412 | 0.64232 | 70.538 | 5.765 | 5.8412 | 5.8412 |  |
| fs_cold_lv_wcs | 3.8862 | 0.63135 | 71.444 | 3.7766 | 3.8862 | 3.8862 |  |
| sf_cold_lv_wcs | 3.9509 | 0.63107 | 71.443 | 3.8428 | 3.9509 | 3.9509 |  |
| ss_cold_hv_bcs | 4.239 | 0.71253 | 70.411 | 4.0805 | 4.239 | 4.239 |  |
| ff_cold_hv_wcs | 3.7973 | 0.70365 | 71.442 | 3.6857 | 3.7973 | 3.7973 |  |
| fs_cold_hv_bcs | 4.1185 | 0.71291 | 70.41 | 3.9587 | 4.1185 | 4.1185 |  |
| sf_cold_hv_bcs | 4.1839 | 0.71266 | 70.409 | 4.0251 | 4.1839 | 4.1839 |  |

The rows on this bench, as signoff printed them:

    row noise, met on the schematic: 5.94054 pA/rtHz (at most 8) at ss_hot_lv_bcs; 17 values from 3.7973 to 5.9405
