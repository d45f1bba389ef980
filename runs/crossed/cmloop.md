# cmloop over the corners

Made by `tclsh scripts/corners.tcl -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop hd3 noise span railstart bias dac comp` on 2026-12-20 06:04 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 2`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.67283 | 73.64 | 4.8801 |  |
| slow_cold | 0.63096 | 71.466 | 5.0717 |  |
| slow_hot | 0.63252 | 72.607 | 4.6033 |  |
| fast_cold | 0.71309 | 74.25 | 5.2098 |  |
| ss_hot_lv_bcs | 0.64209 | 73.792 | 5.2334 |  |
| ff_hot_lv_wcs | 0.63339 | 74.76 | 4.2813 |  |
| ff_hot_lv_bcs | 0.64305 | 75.374 | 4.8766 |  |
| fs_hot_lv_wcs | 0.63348 | 74.669 | 4.2879 |  |
| fs_hot_lv_bcs | 0.6431 | 75.454 | 4.8832 |  |
| sf_hot_lv_wcs | 0.63276 | 73.185 | 4.5105 |  |
| sf_hot_lv_bcs | 0.64232 | 74.152 | 5.1296 |  |
| fs_cold_lv_wcs | 0.63135 | 72.934 | 4.7842 |  |
| sf_cold_lv_wcs | 0.63107 | 72.291 | 4.8906 |  |
| ss_cold_hv_bcs | 0.71253 | 72.663 | 5.7009 |  |
| ff_cold_hv_wcs | 0.70365 | 73.801 | 4.5669 |  |
| fs_cold_hv_bcs | 0.71291 | 73.714 | 5.3975 |  |
| sf_cold_hv_bcs | 0.71266 | 73.203 | 5.4968 |  |

The rows on this bench, as signoff printed them:

    row cm_pm, met on the schematic: 71.4661 deg (at least 55) at slow_cold; 17 values from 71.466 to 75.454
