# ota_ol over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 15:21 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | gain_db | dc_gain_db | ugf | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ | 0.67725 | 38.787 | 48.193 | 171520000.0 | 171.52 |  |
| slow_cold | 0.63365 | 40.346 | 51.334 | 177500000.0 | 177.5 |  |
| slow_hot | 0.6379 | 36.797 | 46.681 | 139120000.0 | 139.12 |  |
| fast_cold | 0.71661 | 40.928 | 49.771 | 218460000.0 | 218.46 |  |
| ss_hot_lv_bcs | 0.64741 | 36.402 | 45.491 | 152610000.0 | 152.61 |  |
| ff_hot_lv_wcs | 0.64067 | 36.56 | 44.037 | 152030000.0 | 152.03 |  |
| ff_hot_lv_bcs | 0.65007 | 36.19 | 43.138 | 166230000.0 | 166.22 |  |
| fs_hot_lv_wcs | 0.63998 | 37.293 | 46.485 | 146850000.0 | 146.84 |  |
| fs_hot_lv_bcs | 0.64948 | 36.879 | 45.348 | 160800000.0 | 160.8 |  |
| sf_hot_lv_wcs | 0.63882 | 36.395 | 44.749 | 143430000.0 | 143.43 |  |
| sf_hot_lv_bcs | 0.64823 | 36.015 | 43.741 | 157180000.0 | 157.18 |  |
| fs_cold_lv_wcs | 0.63452 | 40.961 | 51.347 | 187470000.0 | 187.47 |  |
| sf_cold_lv_wcs | 0.63407 | 40.295 | 50.437 | 181750000.0 | 181.75 |  |
| ss_cold_hv_bcs | 0.71527 | 40.526 | 50.693 | 202440000.0 | 202.44 |  |
| ff_cold_hv_wcs | 0.70732 | 41.392 | 50.892 | 198880000.0 | 198.88 |  |
| fs_cold_hv_bcs | 0.71609 | 41.07 | 50.702 | 213060000.0 | 213.06 |  |
| sf_cold_hv_bcs | 0.71568 | 40.425 | 49.818 | 206930000.0 | 206.93 |  |

The rows on this bench, as signoff printed them:

    row ol_gain, met on the schematic: 36.01538 dB (at least 30) at sf_hot_lv_bcs; 17 values from 36.015 to 41.392
    row ol_gain_stretch, met on the schematic: 36.01538 dB (at least 36) at sf_hot_lv_bcs; 17 values from 36.015 to 41.392
