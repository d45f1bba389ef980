# hd3 over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 19:17 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vout_vpp | hd3_dbc | failure |
|---|---|---|---|---|
| typ | 0.66311 | 0.5999 | -85.498 |  |
| slow_cold | 0.6215 | 0.59991 | -88.549 |  |
| slow_hot | 0.62115 | 0.59981 | -80.673 |  |
| fast_cold | 0.70469 | 0.59991 | -89.748 |  |
| ss_hot_lv_bcs | 0.63178 | 0.59985 | -80.164 |  |
| ff_hot_lv_wcs | 0.62261 | 0.59954 | -73.637 |  |
| ff_hot_lv_bcs | 0.63343 | 0.59955 | -72.508 |  |
| fs_hot_lv_wcs | 0.62187 | 0.59978 | -79.615 |  |
| fs_hot_lv_bcs | 0.63258 | 0.59982 | -78.931 |  |
| sf_hot_lv_wcs | 0.62167 | 0.59965 | -75.862 |  |
| sf_hot_lv_bcs | 0.63238 | 0.59967 | -74.9 |  |
| fs_cold_lv_wcs | 0.6218 | 0.59994 | -88.27 |  |
| sf_cold_lv_wcs | 0.62135 | 0.5999 | -87.521 |  |
| ss_cold_hv_bcs | 0.70425 | 0.59993 | -92.237 |  |
| ff_cold_hv_wcs | 0.69413 | 0.59993 | -89.954 |  |
| fs_cold_hv_bcs | 0.70458 | 0.59992 | -91.506 |  |
| sf_cold_hv_bcs | 0.70422 | 0.59992 | -90.565 |  |

The rows on this bench, as signoff printed them:

    row hd3, met on the schematic: -72.5083 dBc (at most -50) at ff_hot_lv_bcs; 17 values from -92.237 to -72.508
