# hd3 over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 08:40 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vout_vpp | hd3_dbc | failure |
|---|---|---|---|---|
| typ | 0.67413 | 0.59987 | -84.652 |  |
| slow_cold | 0.63162 | 0.5999 | -87.601 |  |
| slow_hot | 0.63414 | 0.59979 | -79.268 |  |
| fast_cold | 0.71411 | 0.59994 | -89.241 |  |
| ss_hot_lv_bcs | 0.64376 | 0.59982 | -79.029 |  |
| ff_hot_lv_wcs | 0.63574 | 0.59947 | -72.271 |  |
| ff_hot_lv_bcs | 0.64538 | 0.59948 | -71.2 |  |
| fs_hot_lv_wcs | 0.6355 | 0.59975 | -78.047 |  |
| fs_hot_lv_bcs | 0.64517 | 0.59978 | -77.577 |  |
| sf_hot_lv_wcs | 0.63467 | 0.59961 | -74.55 |  |
| sf_hot_lv_bcs | 0.64426 | 0.59962 | -73.686 |  |
| fs_cold_lv_wcs | 0.63217 | 0.59989 | -87.229 |  |
| sf_cold_lv_wcs | 0.63186 | 0.59988 | -86.554 |  |
| ss_cold_hv_bcs | 0.71325 | 0.59994 | -92.143 |  |
| ff_cold_hv_wcs | 0.70466 | 0.5999 | -89.185 |  |
| fs_cold_hv_bcs | 0.71377 | 0.59994 | -91.113 |  |
| sf_cold_hv_bcs | 0.7135 | 0.59993 | -90.231 |  |

The rows on this bench, as signoff printed them:

    row hd3, met on the schematic: -71.1999 dBc (at most -50) at ff_hot_lv_bcs; 17 values from -92.143 to -71.2
