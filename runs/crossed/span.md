# span over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 08:40 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vout_c0_mv | vout_c31_mv | vout_c32_mv | vin_cm | vout_c63_mv | span_mv | lsb_mv | failure |
|---|---|---|---|---|---|---|---|---|
| typ | 96.218 | 1.5273 | -1.5273 | 0.67413 | -96.218 | 96.218 | 3.0545 |  |
| slow_cold | 104.64 | 1.6609 | -1.6609 | 0.63162 | -104.64 | 104.64 | 3.3218 |  |
| slow_hot | 106.05 | 1.6834 | -1.6834 | 0.63414 | -106.05 | 106.05 | 3.3667 |  |
| fast_cold | 86.56 | 1.374 | -1.374 | 0.71411 | -86.56 | 86.56 | 2.7479 |  |
| ss_hot_lv_bcs | 87.118 | 1.3829 | -1.3829 | 0.64376 | -87.118 | 87.118 | 2.7657 |  |
| ff_hot_lv_wcs | 106.5 | 1.6907 | -1.6907 | 0.63574 | -106.5 | 106.5 | 3.381 |  |
| ff_hot_lv_bcs | 87.322 | 1.3861 | -1.3861 | 0.64538 | -87.321 | 87.321 | 2.7721 |  |
| fs_hot_lv_wcs | 106.55 | 1.6914 | -1.6914 | 0.6355 | -106.55 | 106.55 | 3.3826 |  |
| fs_hot_lv_bcs | 87.42 | 1.3877 | -1.3877 | 0.64517 | -87.42 | 87.42 | 2.7752 |  |
| sf_hot_lv_wcs | 105.93 | 1.6815 | -1.6815 | 0.63467 | -105.93 | 105.93 | 3.3628 |  |
| sf_hot_lv_bcs | 87.021 | 1.3814 | -1.3814 | 0.64426 | -87.021 | 87.021 | 2.7626 |  |
| fs_cold_lv_wcs | 104.88 | 1.6648 | -1.6648 | 0.63217 | -104.88 | 104.88 | 3.3296 |  |
| sf_cold_lv_wcs | 104.74 | 1.6626 | -1.6626 | 0.63186 | -104.74 | 104.74 | 3.3252 |  |
| ss_cold_hv_bcs | 86.299 | 1.3698 | -1.3698 | 0.71325 | -86.299 | 86.299 | 2.7397 |  |
| ff_cold_hv_wcs | 105.31 | 1.6715 | -1.6715 | 0.70466 | -105.31 | 105.31 | 3.343 |  |
| fs_cold_hv_bcs | 86.505 | 1.3731 | -1.3731 | 0.71377 | -86.505 | 86.505 | 2.7462 |  |
| sf_cold_hv_bcs | 86.38 | 1.3711 | -1.3711 | 0.7135 | -86.38 | 86.38 | 2.7422 |  |

The rows on this bench, as signoff printed them:

    row dac_span, met on the schematic: 86.2991 mV (at least 80) at ss_cold_hv_bcs; 17 values from 86.299 to 106.55
