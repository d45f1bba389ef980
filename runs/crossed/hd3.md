# hd3 over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-21 03:13 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vout_vpp | p_mw | hd3_dbc | failure |
|---|---|---|---|---|---|
| typ | 0.66311 | 0.59987 | 2.1218 | -85.63 |  |
| slow_cold | 0.6215 | 0.59993 | 1.8478 | -101.5 |  |
| slow_hot | 0.62116 | 0.59981 | 1.9261 | -81.158 |  |
| fast_cold | 0.70469 | 0.59994 | 2.3384 | -89.747 |  |
| ss_hot_lv_bcs | 0.63178 | 0.59983 | 1.9338 | -80.439 |  |
| ff_hot_lv_wcs | 0.62261 | 0.59953 | 2.0989 | -73.52 |  |
| ff_hot_lv_bcs | 0.63342 | 0.59952 | 2.068 | -72.383 |  |
| fs_hot_lv_wcs | 0.62187 | 0.59978 | 2.0346 | -79.627 |  |
| fs_hot_lv_bcs | 0.63259 | 0.5998 | 2.0397 | -78.9 |  |
| sf_hot_lv_wcs | 0.62167 | 0.59964 | 1.9808 | -75.821 |  |
| sf_hot_lv_bcs | 0.63238 | 0.59965 | 1.9879 | -74.822 |  |
| fs_cold_lv_wcs | 0.6218 | 0.59992 | 1.9573 | -89.962 |  |
| sf_cold_lv_wcs | 0.62135 | 0.59989 | 1.9012 | -88.517 |  |
| ss_cold_hv_bcs | 0.70425 | 0.59996 | 2.145 | -93.866 |  |
| ff_cold_hv_wcs | 0.69412 | 0.5999 | 2.33 | -89.994 |  |
| fs_cold_hv_bcs | 0.70458 | 0.59994 | 2.2691 | -91.838 |  |
| sf_cold_hv_bcs | 0.70422 | 0.59994 | 2.2058 | -90.75 |  |
| typ bw=1 | 0.66311 | 0.59987 | 2.122 | -80.109 |  |
| typ bw=2 | 0.66311 | 0.59989 | 2.1025 | -76.542 |  |
| slow_cold bw=1 | 0.6215 | 0.59988 | 1.8479 | -83.461 |  |
| slow_cold bw=2 | 0.6215 | 0.59991 | 1.8481 | -76.922 |  |
| slow_hot bw=1 | 0.62116 | 0.59979 | 1.9174 | -76.481 |  |
| slow_hot bw=2 | 0.62116 | 0.59979 | 1.9175 | -72.027 |  |
| fast_cold bw=1 | 0.70469 | 0.59989 | 2.3388 | -83.375 |  |
| fast_cold bw=2 | 0.70469 | 0.59992 | 2.3391 | -79.424 |  |
| ss_hot_lv_bcs bw=1 | 0.63178 | 0.59979 | 1.9253 | -75.388 |  |
| ss_hot_lv_bcs bw=2 | 0.63178 | 0.59979 | 1.9254 | -71.488 |  |
| ff_hot_lv_wcs bw=1 | 0.62261 | 0.59951 | 2.0989 | -71.476 |  |
| ff_hot_lv_wcs bw=2 | 0.62261 | 0.59945 | 2.0653 | -70.208 |  |
| ff_hot_lv_bcs bw=1 | 0.63343 | 0.59947 | 2.1019 | -70.136 |  |
| ff_hot_lv_bcs bw=2 | 0.63343 | 0.59942 | 2.0682 | -68.876 |  |
| fs_hot_lv_wcs bw=1 | 0.62187 | 0.59978 | 2.0347 | -75.683 |  |
| fs_hot_lv_wcs bw=2 | 0.62187 | 0.59979 | 2.0165 | -71.793 |  |
| fs_hot_lv_bcs bw=1 | 0.63259 | 0.59979 | 2.0399 | -74.633 |  |
| fs_hot_lv_bcs bw=2 | 0.63259 | 0.59978 | 2.0218 | -71.031 |  |
| sf_hot_lv_wcs bw=1 | 0.62167 | 0.59962 | 1.9808 | -73.055 |  |
| sf_hot_lv_wcs bw=2 | 0.62168 | 0.59959 | 1.962 | -71.162 |  |
| sf_hot_lv_bcs bw=1 | 0.63238 | 0.59962 | 1.9881 | -71.814 |  |
| sf_hot_lv_bcs bw=2 | 0.63238 | 0.59957 | 1.9693 | -70.091 |  |
| fs_cold_lv_wcs bw=1 | 0.6218 | 0.5999 | 1.9491 | -82.711 |  |
| fs_cold_lv_wcs bw=2 | 0.6218 | 0.59992 | 1.9493 | -77.162 |  |
| sf_cold_lv_wcs bw=1 | 0.62135 | 0.59989 | 1.8928 | -81.74 |  |
| sf_cold_lv_wcs bw=2 | 0.62135 | 0.59991 | 1.8929 | -77.126 |  |
| ss_cold_hv_bcs bw=1 | 0.70425 | 0.59994 | 2.1362 | -84.241 |  |
| ss_cold_hv_bcs bw=2 | 0.70425 | 0.59992 | 2.1365 | -79.684 |  |
| ff_cold_hv_wcs bw=1 | 0.69412 | 0.59989 | 2.3302 | -84.04 |  |
| ff_cold_hv_wcs bw=2 | 0.69413 | 0.59993 | 2.2914 | -80.591 |  |
| fs_cold_hv_bcs bw=1 | 0.70458 | 0.59991 | 2.2695 | -84.128 |  |
| fs_cold_hv_bcs bw=2 | 0.70458 | 0.59991 | 2.2494 | -79.681 |  |
| sf_cold_hv_bcs bw=1 | 0.70422 | 0.59989 | 2.2062 | -83.303 |  |
| sf_cold_hv_bcs bw=2 | 0.70422 | 0.59991 | 2.1855 | -79.437 |  |

The rows on this bench, as signoff printed them:

    row hd3, met on the schematic: -72.3833 dBc (at most -50) at ff_hot_lv_bcs; 17 values from -101.5 to -72.383
    row hd3_modes, met on the schematic: -68.8765 dBc (at most -50) at ff_hot_lv_bcs bw=2; 34 values from -84.241 to -68.876
    row power_modes, met on the schematic: 2.3391 mW (at most 3.6) at fast_cold bw=2; 34 values from 1.8479 to 2.3391
