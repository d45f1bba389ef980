# ota_ol over the corners

Made by `tclsh scripts/corners.tcl -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop hd3 noise span railstart bias dac comp` on 2026-12-20 06:04 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 2`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | gain_db | dc_gain_db | ugf | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ | 0.67283 | 38.549 | 49.879 | 168660000.0 | 168.66 |  |
| slow_cold | 0.63096 | 39.699 | 52.134 | 176670000.0 | 176.67 |  |
| slow_hot | 0.63252 | 35.803 | 48.281 | 136210000.0 | 136.21 |  |
| fast_cold | 0.71309 | 41.235 | 51.156 | 215580000.0 | 215.58 |  |
| ss_hot_lv_bcs | 0.64209 | 36.079 | 46.628 | 149010000.0 | 149.01 |  |
| ff_hot_lv_wcs | 0.63339 | 36.472 | 47.514 | 145970000.0 | 145.97 |  |
| ff_hot_lv_bcs | 0.64305 | 36.99 | 46.701 | 160570000.0 | 160.57 |  |
| fs_hot_lv_wcs | 0.63348 | 35.596 | 45.946 | 140990000.0 | 140.99 |  |
| fs_hot_lv_bcs | 0.6431 | 36.459 | 45.897 | 156100000.0 | 156.1 |  |
| sf_hot_lv_wcs | 0.63276 | 36.051 | 48.192 | 139300000.0 | 139.3 |  |
| sf_hot_lv_bcs | 0.64232 | 36.354 | 46.662 | 152690000.0 | 152.69 |  |
| fs_cold_lv_wcs | 0.63135 | 40.448 | 52.351 | 186250000.0 | 186.25 |  |
| sf_cold_lv_wcs | 0.63107 | 39.768 | 51.708 | 179680000.0 | 179.68 |  |
| ss_cold_hv_bcs | 0.71253 | 40.504 | 51.302 | 201400000.0 | 201.4 |  |
| ff_cold_hv_wcs | 0.70365 | 41.1 | 52.468 | 196010000.0 | 196.01 |  |
| fs_cold_hv_bcs | 0.71291 | 41.202 | 51.593 | 211800000.0 | 211.8 |  |
| sf_cold_hv_bcs | 0.71266 | 40.545 | 50.914 | 204680000.0 | 204.68 |  |

The rows on this bench, as signoff printed them:

    row ol_gain, met on the schematic: 35.59573 dB (at least 30) at fs_hot_lv_wcs; 17 values from 35.596 to 41.235
    row ol_gain_stretch, missed on the schematic: 35.59573 dB (at least 36) at fs_hot_lv_wcs; 17 values from 35.596 to 41.235, 2 outside
