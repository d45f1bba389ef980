# hd3 over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 15:21 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vout_vpp | hd3_dbc | failure |
|---|---|---|---|---|
| typ | 0.67725 | 0.59989 | -84.658 |  |
| slow_cold | 0.63365 | 0.59991 | -87.753 |  |
| slow_hot | 0.6379 | 0.5998 | -79.456 |  |
| fast_cold | 0.71661 | 0.5999 | -89.173 |  |
| ss_hot_lv_bcs | 0.64741 | 0.59983 | -78.968 |  |
| ff_hot_lv_wcs | 0.64067 | 0.59951 | -72.914 |  |
| ff_hot_lv_bcs | 0.65007 | 0.59953 | -71.88 |  |
| fs_hot_lv_wcs | 0.63998 | 0.59976 | -78.231 |  |
| fs_hot_lv_bcs | 0.64948 | 0.59979 | -77.599 |  |
| sf_hot_lv_wcs | 0.63882 | 0.59963 | -75.087 |  |
| sf_hot_lv_bcs | 0.64823 | 0.59966 | -74.204 |  |
| fs_cold_lv_wcs | 0.63452 | 0.59993 | -87.479 |  |
| sf_cold_lv_wcs | 0.63407 | 0.59989 | -86.752 |  |
| ss_cold_hv_bcs | 0.71527 | 0.59993 | -91.538 |  |
| ff_cold_hv_wcs | 0.70732 | 0.59993 | -89.332 |  |
| fs_cold_hv_bcs | 0.71609 | 0.59992 | -90.854 |  |
| sf_cold_hv_bcs | 0.71568 | 0.59991 | -89.949 |  |

The rows on this bench, as signoff printed them:

    row hd3, met on the schematic: -71.8798 dBc (at most -50) at ff_hot_lv_bcs; 17 values from -91.538 to -71.88
