# loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 08:40 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.67413 | 73.464 | 254.9 |  |
| slow_cold | 0.63162 | 74.521 | 283.88 |  |
| slow_hot | 0.63414 | 75.037 | 217.04 |  |
| fast_cold | 0.71411 | 71.191 | 304.95 |  |
| ss_hot_lv_bcs | 0.64376 | 74.443 | 209.16 |  |
| ff_hot_lv_wcs | 0.63574 | 73.186 | 235.55 |  |
| ff_hot_lv_bcs | 0.64538 | 72.622 | 226.93 |  |
| fs_hot_lv_wcs | 0.6355 | 73.486 | 227.74 |  |
| fs_hot_lv_bcs | 0.64517 | 72.886 | 219.54 |  |
| sf_hot_lv_wcs | 0.63467 | 74.724 | 223.62 |  |
| sf_hot_lv_bcs | 0.64426 | 74.164 | 215.61 |  |
| fs_cold_lv_wcs | 0.63217 | 72.91 | 297.17 |  |
| sf_cold_lv_wcs | 0.63186 | 74.393 | 291.14 |  |
| ss_cold_hv_bcs | 0.71325 | 72.72 | 283.81 |  |
| ff_cold_hv_wcs | 0.70466 | 71.935 | 316.06 |  |
| fs_cold_hv_bcs | 0.71377 | 71.276 | 296.93 |  |
| sf_cold_hv_bcs | 0.7135 | 72.666 | 290.7 |  |

The rows on this bench, as signoff printed them:

    row loop_pm, met on the schematic: 71.1906 deg (at least 55) at fast_cold; 17 values from 71.191 to 75.037
