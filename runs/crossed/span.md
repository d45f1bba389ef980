# span over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-21 03:13 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vout_c0_mv | vout_c31_mv | vout_c32_mv | vin_cm | vout_c63_mv | span_mv | lsb_mv | failure |
|---|---|---|---|---|---|---|---|---|
| typ | 96.308 | 1.5287 | -1.5287 | 0.66311 | -96.308 | 96.308 | 3.0574 |  |
| slow_cold | 104.72 | 1.6622 | -1.6622 | 0.6215 | -104.72 | 104.72 | 3.3243 |  |
| slow_hot | 106.18 | 1.6854 | -1.6854 | 0.62116 | -106.18 | 106.18 | 3.3708 |  |
| fast_cold | 86.62 | 1.3749 | -1.3749 | 0.70469 | -86.62 | 86.62 | 2.7498 |  |
| ss_hot_lv_bcs | 87.23 | 1.3846 | -1.3846 | 0.63178 | -87.23 | 87.23 | 2.7692 |  |
| ff_hot_lv_wcs | 106.61 | 1.6923 | -1.6924 | 0.62261 | -106.61 | 106.61 | 3.3844 |  |
| ff_hot_lv_bcs | 87.416 | 1.3876 | -1.3876 | 0.63342 | -87.415 | 87.415 | 2.7751 |  |
| fs_hot_lv_wcs | 106.67 | 1.6932 | -1.6932 | 0.62187 | -106.67 | 106.67 | 3.3863 |  |
| fs_hot_lv_bcs | 87.521 | 1.3893 | -1.3893 | 0.63259 | -87.521 | 87.521 | 2.7785 |  |
| sf_hot_lv_wcs | 106.05 | 1.6834 | -1.6834 | 0.62167 | -106.05 | 106.05 | 3.3667 |  |
| sf_hot_lv_bcs | 87.127 | 1.383 | -1.383 | 0.63238 | -87.127 | 87.127 | 2.766 |  |
| fs_cold_lv_wcs | 104.96 | 1.666 | -1.666 | 0.6218 | -104.96 | 104.96 | 3.332 |  |
| sf_cold_lv_wcs | 104.83 | 1.6639 | -1.6639 | 0.62135 | -104.83 | 104.83 | 3.3278 |  |
| ss_cold_hv_bcs | 86.362 | 1.3708 | -1.3708 | 0.70425 | -86.362 | 86.362 | 2.7417 |  |
| ff_cold_hv_wcs | 105.38 | 1.6726 | -1.6726 | 0.69412 | -105.38 | 105.38 | 3.3452 |  |
| fs_cold_hv_bcs | 86.564 | 1.374 | -1.374 | 0.70458 | -86.564 | 86.564 | 2.7481 |  |
| sf_cold_hv_bcs | 86.444 | 1.3721 | -1.3721 | 0.70422 | -86.444 | 86.444 | 2.7443 |  |

The rows on this bench, as signoff printed them:

    row dac_span, met on the schematic: 86.3623 mV (at least 80) at ss_cold_hv_bcs; 17 values from 86.362 to 106.67
