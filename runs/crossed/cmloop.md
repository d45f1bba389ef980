# cmloop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 07:19 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.67413 | 63.334 | 4.5997 |  |
| slow_cold | 0.63162 | 61.091 | 4.726 |  |
| slow_hot | 0.63414 | 63.402 | 4.1745 |  |
| fast_cold | 0.71411 | 63.662 | 5.1241 |  |
| ss_hot_lv_bcs | 0.64376 | 63.884 | 4.8978 |  |
| ff_hot_lv_wcs | 0.63574 | 65.807 | 3.9109 |  |
| ff_hot_lv_bcs | 0.64538 | 66.156 | 4.5897 |  |
| fs_hot_lv_wcs | 0.6355 | 65.43 | 3.943 |  |
| fs_hot_lv_bcs | 0.64517 | 65.856 | 4.6276 |  |
| sf_hot_lv_wcs | 0.63467 | 63.915 | 4.0932 |  |
| sf_hot_lv_bcs | 0.64426 | 64.332 | 4.8024 |  |
| fs_cold_lv_wcs | 0.63217 | 62.655 | 4.524 |  |
| sf_cold_lv_wcs | 0.63186 | 61.733 | 4.5991 |  |
| ss_cold_hv_bcs | 0.71325 | 61.304 | 5.497 |  |
| ff_cold_hv_wcs | 0.70466 | 63.036 | 4.3531 |  |
| fs_cold_hv_bcs | 0.71377 | 62.836 | 5.2723 |  |
| sf_cold_hv_bcs | 0.7135 | 61.971 | 5.3474 |  |

The rows on this bench, as signoff printed them:

    row cm_pm, met on the schematic: 61.0913 deg (at least 55) at slow_cold; 17 values from 61.091 to 66.156
