# loop over the corners

Made by `tclsh scripts/corners.tcl -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop hd3 noise span railstart bias dac comp` on 2026-12-20 06:04 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 2`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.67283 | 62.879 | 255 |  |
| slow_cold | 0.63096 | 64.093 | 285.62 |  |
| slow_hot | 0.63252 | 64.797 | 217.32 |  |
| fast_cold | 0.71309 | 60.594 | 304.63 |  |
| ss_hot_lv_bcs | 0.64209 | 64.41 | 210.72 |  |
| ff_hot_lv_wcs | 0.63339 | 63.471 | 230.85 |  |
| ff_hot_lv_bcs | 0.64305 | 62.247 | 224.97 |  |
| fs_hot_lv_wcs | 0.63348 | 65.73 | 225.79 |  |
| fs_hot_lv_bcs | 0.6431 | 63.539 | 219.86 |  |
| sf_hot_lv_wcs | 0.63276 | 64.344 | 221.65 |  |
| sf_hot_lv_bcs | 0.64232 | 63.938 | 215.72 |  |
| fs_cold_lv_wcs | 0.63135 | 62.213 | 297.13 |  |
| sf_cold_lv_wcs | 0.63107 | 64.249 | 290.28 |  |
| ss_cold_hv_bcs | 0.71253 | 62.19 | 288.09 |  |
| ff_cold_hv_wcs | 0.70365 | 61.317 | 311.93 |  |
| fs_cold_hv_bcs | 0.71291 | 60.367 | 299.69 |  |
| sf_cold_hv_bcs | 0.71266 | 62.383 | 292.47 |  |

The rows on this bench, as signoff printed them:

    row loop_pm, met on the schematic: 60.3667 deg (at least 55) at fs_cold_hv_bcs; 17 values from 60.367 to 65.73
