# span over the corners

Made by `tclsh scripts/corners.tcl -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop hd3 noise span railstart bias dac comp` on 2026-12-20 06:04 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 2`.
Generated file; failures are recorded, not dropped.

| run | vout_c0_mv | vout_c31_mv | vout_c32_mv | vin_cm | vout_c63_mv | span_mv | lsb_mv | failure |
|---|---|---|---|---|---|---|---|---|
| typ | 96.513 | 1.532 | -1.532 | 0.67283 | -96.513 | 96.513 | 3.0639 |  |
| slow_cold | 104.8 | 1.6636 | -1.6636 | 0.63096 | -104.8 | 104.8 | 3.3271 |  |
| slow_hot | 106.45 | 1.6898 | -1.6898 | 0.63252 | -106.45 | 106.45 | 3.3794 |  |
| fast_cold | 86.741 | 1.3768 | -1.3768 | 0.71309 | -86.741 | 86.741 | 2.7537 |  |
| ss_hot_lv_bcs | 87.395 | 1.3873 | -1.3873 | 0.64209 | -87.395 | 87.395 | 2.7744 |  |
| ff_hot_lv_wcs | 107.33 | 1.7037 | -1.7038 | 0.63339 | -107.33 | 107.33 | 3.4073 |  |
| ff_hot_lv_bcs | 88.002 | 1.3969 | -1.3969 | 0.64305 | -88.001 | 88.001 | 2.7937 |  |
| fs_hot_lv_wcs | 106.57 | 1.6917 | -1.6917 | 0.63348 | -106.57 | 106.57 | 3.3831 |  |
| fs_hot_lv_bcs | 87.605 | 1.3906 | -1.3906 | 0.6431 | -87.605 | 87.605 | 2.7811 |  |
| sf_hot_lv_wcs | 106.71 | 1.6938 | -1.6938 | 0.63276 | -106.71 | 106.71 | 3.3875 |  |
| sf_hot_lv_bcs | 87.591 | 1.3903 | -1.3903 | 0.64232 | -87.591 | 87.591 | 2.7807 |  |
| fs_cold_lv_wcs | 105.06 | 1.6677 | -1.6677 | 0.63135 | -105.06 | 105.06 | 3.3354 |  |
| sf_cold_lv_wcs | 104.97 | 1.6662 | -1.6662 | 0.63107 | -104.97 | 104.97 | 3.3323 |  |
| ss_cold_hv_bcs | 86.415 | 1.3717 | -1.3717 | 0.71253 | -86.415 | 86.415 | 2.7433 |  |
| ff_cold_hv_wcs | 105.54 | 1.6753 | -1.6753 | 0.70365 | -105.54 | 105.54 | 3.3505 |  |
| fs_cold_hv_bcs | 86.638 | 1.3752 | -1.3752 | 0.71291 | -86.638 | 86.638 | 2.7504 |  |
| sf_cold_hv_bcs | 86.542 | 1.3737 | -1.3737 | 0.71266 | -86.542 | 86.542 | 2.7474 |  |

The rows on this bench, as signoff printed them:

    row dac_span, met on the schematic: 86.4148 mV (at least 80) at ss_cold_hv_bcs; 17 values from 86.415 to 107.33
