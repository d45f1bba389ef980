# cmloop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 08:40 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.67413 | 63.351 | 4.5938 |  |
| slow_cold | 0.63162 | 61.128 | 4.7199 |  |
| slow_hot | 0.63414 | 63.434 | 4.1696 |  |
| fast_cold | 0.71411 | 63.659 | 5.1174 |  |
| ss_hot_lv_bcs | 0.64376 | 63.898 | 4.8917 |  |
| ff_hot_lv_wcs | 0.63574 | 65.827 | 3.9063 |  |
| ff_hot_lv_bcs | 0.64538 | 66.156 | 4.5843 |  |
| fs_hot_lv_wcs | 0.6355 | 65.453 | 3.9384 |  |
| fs_hot_lv_bcs | 0.64517 | 65.86 | 4.6221 |  |
| sf_hot_lv_wcs | 0.63467 | 63.942 | 4.0882 |  |
| sf_hot_lv_bcs | 0.64426 | 64.34 | 4.7964 |  |
| fs_cold_lv_wcs | 0.63217 | 62.681 | 4.5182 |  |
| sf_cold_lv_wcs | 0.63186 | 61.762 | 4.5931 |  |
| ss_cold_hv_bcs | 0.71325 | 61.317 | 5.4891 |  |
| ff_cold_hv_wcs | 0.70466 | 63.055 | 4.3474 |  |
| fs_cold_hv_bcs | 0.71377 | 62.84 | 5.2652 |  |
| sf_cold_hv_bcs | 0.7135 | 61.976 | 5.3398 |  |

The rows on this bench, as signoff printed them:

    row cm_pm, met on the schematic: 61.1277 deg (at least 55) at slow_cold; 17 values from 61.128 to 66.156
