# hd3 over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-20 20:52 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vout_vpp | p_mw | hd3_dbc | failure |
|---|---|---|---|---|---|
| typ | 0.66311 | 0.59987 | 2.1218 | -85.767 |  |
| slow_cold | 0.6215 | 0.59994 | 1.8504 | -102.43 |  |
| slow_hot | 0.62116 | 0.59981 | 1.9261 | -81.29 |  |
| fast_cold | 0.70469 | 0.59993 | 2.3384 | -89.871 |  |
| ss_hot_lv_bcs | 0.63178 | 0.59984 | 1.9338 | -80.566 |  |
| ff_hot_lv_wcs | 0.62261 | 0.59954 | 2.0989 | -73.66 |  |
| ff_hot_lv_bcs | 0.63342 | 0.59953 | 2.1017 | -72.514 |  |
| fs_hot_lv_wcs | 0.62187 | 0.59978 | 2.0346 | -79.755 |  |
| fs_hot_lv_bcs | 0.63259 | 0.5998 | 2.0397 | -79.024 |  |
| sf_hot_lv_wcs | 0.62167 | 0.59965 | 1.9808 | -75.961 |  |
| sf_hot_lv_bcs | 0.63238 | 0.59966 | 1.9879 | -74.952 |  |
| fs_cold_lv_wcs | 0.6218 | 0.59993 | 1.9572 | -90.101 |  |
| sf_cold_lv_wcs | 0.62135 | 0.59989 | 1.8925 | -88.656 |  |
| ss_cold_hv_bcs | 0.70425 | 0.59994 | 2.145 | -93.999 |  |
| ff_cold_hv_wcs | 0.69412 | 0.5999 | 2.33 | -90.139 |  |
| fs_cold_hv_bcs | 0.70458 | 0.59993 | 2.269 | -91.968 |  |
| sf_cold_hv_bcs | 0.70422 | 0.59995 | 2.2058 | -90.903 |  |
| typ bw=1 | 0.66311 | 0.59986 | 2.122 | -80.262 |  |
| typ bw=2 | 0.66311 | 0.59987 | 2.1221 | -76.731 |  |
| slow_cold bw=1 | 0.6215 | 0.59989 | 1.8506 | -83.74 |  |
| slow_cold bw=2 | 0.6215 | 0.59993 | 1.8507 | -77.106 |  |
| slow_hot bw=1 | 0.62116 | 0.59981 | 1.9261 | -76.624 |  |
| slow_hot bw=2 | 0.62116 | 0.5998 | 1.9262 | -72.209 |  |
| fast_cold bw=1 | 0.70469 | 0.59989 | 2.3387 | -83.543 |  |
| fast_cold bw=2 | 0.70469 | 0.59991 | 2.3 | -79.607 |  |
| ss_hot_lv_bcs bw=1 | 0.63178 | 0.59983 | 1.934 | -75.538 |  |
| ss_hot_lv_bcs bw=2 | 0.63178 | 0.59979 | 1.9341 | -71.673 |  |
| ff_hot_lv_wcs bw=1 | 0.62261 | 0.59952 | 2.0989 | -71.609 |  |
| ff_hot_lv_wcs bw=2 | 0.62261 | 0.59946 | 2.0989 | -70.399 |  |
| ff_hot_lv_bcs bw=1 | 0.63343 | 0.59947 | 2.1018 | -70.3 |  |
| ff_hot_lv_bcs bw=2 | 0.63343 | 0.59942 | 2.1019 | -69.062 |  |
| fs_hot_lv_wcs bw=1 | 0.62187 | 0.59979 | 2.0346 | -75.818 |  |
| fs_hot_lv_wcs bw=2 | 0.62187 | 0.59976 | 2.0346 | -71.975 |  |
| fs_hot_lv_bcs bw=1 | 0.63259 | 0.59978 | 2.0398 | -74.785 |  |
| fs_hot_lv_bcs bw=2 | 0.63259 | 0.59975 | 2.0399 | -71.21 |  |
| sf_hot_lv_wcs bw=1 | 0.62167 | 0.59964 | 1.9808 | -73.193 |  |
| sf_hot_lv_wcs bw=2 | 0.62168 | 0.5996 | 1.9808 | -71.352 |  |
| sf_hot_lv_bcs bw=1 | 0.63238 | 0.59961 | 1.9881 | -71.978 |  |
| sf_hot_lv_bcs bw=2 | 0.63238 | 0.59958 | 1.9881 | -70.275 |  |
| fs_cold_lv_wcs bw=1 | 0.6218 | 0.59989 | 1.9574 | -82.905 |  |
| fs_cold_lv_wcs bw=2 | 0.6218 | 0.59993 | 1.9575 | -77.366 |  |
| sf_cold_lv_wcs bw=1 | 0.62135 | 0.59988 | 1.8927 | -81.909 |  |
| sf_cold_lv_wcs bw=2 | 0.62135 | 0.59992 | 1.9015 | -77.33 |  |
| ss_cold_hv_bcs bw=1 | 0.70425 | 0.59991 | 2.1454 | -84.461 |  |
| ss_cold_hv_bcs bw=2 | 0.70425 | 0.59995 | 2.1456 | -79.886 |  |
| ff_cold_hv_wcs bw=1 | 0.69413 | 0.59989 | 2.2912 | -84.191 |  |
| ff_cold_hv_wcs bw=2 | 0.69413 | 0.59992 | 2.3303 | -80.79 |  |
| fs_cold_hv_bcs bw=1 | 0.70458 | 0.59991 | 2.2694 | -84.306 |  |
| fs_cold_hv_bcs bw=2 | 0.70458 | 0.59993 | 2.2493 | -79.877 |  |
| sf_cold_hv_bcs bw=1 | 0.70422 | 0.5999 | 2.2061 | -83.48 |  |
| sf_cold_hv_bcs bw=2 | 0.70422 | 0.59991 | 2.2064 | -79.632 |  |

The rows on this bench, as signoff printed them:

    row hd3, met on the schematic: -72.5137 dBc (at most -50) at ff_hot_lv_bcs; 17 values from -102.43 to -72.514
    row hd3_modes, met on the schematic: -69.0623 dBc (at most -50) at ff_hot_lv_bcs bw=2; 34 values from -84.461 to -69.062
    row power_modes, met on the schematic: 2.33874 mW (at most 3.6) at fast_cold bw=1; 34 values from 1.8506 to 2.3387
