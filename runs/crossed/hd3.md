# hd3 over the corners

Made by `tclsh scripts/corners.tcl -jobs 2 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-21 09:18 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 2 --out build/corners/runs_crossed`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vout_vpp | p_mw | hd3_dbc | failure |
|---|---|---|---|---|---|
| typ | 0.663 | 0.59987 | 2.1209 | -85.584 |  |
| slow_cold | 0.6214 | 0.5999 | 1.8478 | -100.3 |  |
| slow_hot | 0.62101 | 0.59981 | 1.9259 | -81.133 |  |
| fast_cold | 0.70461 | 0.59994 | 2.3368 | -89.678 |  |
| ss_hot_lv_bcs | 0.63165 | 0.59982 | 1.9249 | -80.419 |  |
| ff_hot_lv_wcs | 0.62248 | 0.59953 | 2.0963 | -73.495 |  |
| ff_hot_lv_bcs | 0.6333 | 0.59952 | 2.0997 | -72.367 |  |
| fs_hot_lv_wcs | 0.62176 | 0.59978 | 2.015 | -79.597 |  |
| fs_hot_lv_bcs | 0.63248 | 0.59979 | 2.0386 | -78.875 |  |
| sf_hot_lv_wcs | 0.62151 | 0.59965 | 1.98 | -75.792 |  |
| sf_hot_lv_bcs | 0.63223 | 0.59964 | 1.9873 | -74.802 |  |
| fs_cold_lv_wcs | 0.6217 | 0.59991 | 1.9568 | -89.947 |  |
| sf_cold_lv_wcs | 0.62123 | 0.59989 | 1.9009 | -88.485 |  |
| ss_cold_hv_bcs | 0.70419 | 0.59995 | 2.1445 | -93.796 |  |
| ff_cold_hv_wcs | 0.69402 | 0.5999 | 2.3285 | -89.936 |  |
| fs_cold_hv_bcs | 0.70452 | 0.59996 | 2.2679 | -91.785 |  |
| sf_cold_hv_bcs | 0.70414 | 0.59993 | 2.2048 | -90.705 |  |
| typ bw=1 | 0.663 | 0.5999 | 2.1211 | -79.177 |  |
| typ bw=2 | 0.663 | 0.59985 | 2.1016 | -75.106 |  |
| slow_cold bw=1 | 0.6214 | 0.59992 | 1.848 | -83.788 |  |
| slow_cold bw=2 | 0.6214 | 0.59991 | 1.8482 | -76.19 |  |
| slow_hot bw=1 | 0.62101 | 0.59978 | 1.9172 | -75.845 |  |
| slow_hot bw=2 | 0.62101 | 0.59977 | 1.9172 | -71.382 |  |
| fast_cold bw=1 | 0.70461 | 0.59989 | 2.3372 | -82.45 |  |
| fast_cold bw=2 | 0.70461 | 0.59992 | 2.3375 | -77.545 |  |
| ss_hot_lv_bcs bw=1 | 0.63165 | 0.59981 | 1.9251 | -74.721 |  |
| ss_hot_lv_bcs bw=2 | 0.63165 | 0.59977 | 1.9252 | -70.597 |  |
| ff_hot_lv_wcs bw=1 | 0.62248 | 0.59948 | 2.0627 | -71.246 |  |
| ff_hot_lv_wcs bw=2 | 0.62248 | 0.59945 | 2.0627 | -69.528 |  |
| ff_hot_lv_bcs bw=1 | 0.6333 | 0.59946 | 2.0999 | -69.966 |  |
| ff_hot_lv_bcs bw=2 | 0.6333 | 0.59939 | 2.0663 | -68.256 |  |
| fs_hot_lv_wcs bw=1 | 0.62176 | 0.59976 | 2.0332 | -74.983 |  |
| fs_hot_lv_wcs bw=2 | 0.62176 | 0.59975 | 2.0151 | -70.882 |  |
| fs_hot_lv_bcs bw=1 | 0.63248 | 0.59976 | 2.0387 | -73.958 |  |
| fs_hot_lv_bcs bw=2 | 0.63248 | 0.59973 | 2.0207 | -69.941 |  |
| sf_hot_lv_wcs bw=1 | 0.62151 | 0.5996 | 1.98 | -72.754 |  |
| sf_hot_lv_wcs bw=2 | 0.62151 | 0.5996 | 1.9612 | -70.474 |  |
| sf_hot_lv_bcs bw=1 | 0.63223 | 0.59959 | 1.9874 | -71.575 |  |
| sf_hot_lv_bcs bw=2 | 0.63223 | 0.59954 | 1.9686 | -69.384 |  |
| fs_cold_lv_wcs bw=1 | 0.6217 | 0.59988 | 1.9487 | -81.086 |  |
| fs_cold_lv_wcs bw=2 | 0.6217 | 0.59989 | 1.9489 | -75.684 |  |
| sf_cold_lv_wcs bw=1 | 0.62123 | 0.59991 | 1.8924 | -81 |  |
| sf_cold_lv_wcs bw=2 | 0.62123 | 0.59991 | 1.8926 | -76.213 |  |
| ss_cold_hv_bcs bw=1 | 0.70419 | 0.59991 | 2.1357 | -82.925 |  |
| ss_cold_hv_bcs bw=2 | 0.70419 | 0.59991 | 2.136 | -77.83 |  |
| ff_cold_hv_wcs bw=1 | 0.69402 | 0.5999 | 2.3287 | -83.012 |  |
| ff_cold_hv_wcs bw=2 | 0.69402 | 0.5999 | 2.3289 | -78.667 |  |
| fs_cold_hv_bcs bw=1 | 0.70452 | 0.59991 | 2.2683 | -82.242 |  |
| fs_cold_hv_bcs bw=2 | 0.70452 | 0.5999 | 2.2483 | -77.062 |  |
| sf_cold_hv_bcs bw=1 | 0.70414 | 0.5999 | 2.2052 | -82.696 |  |
| sf_cold_hv_bcs bw=2 | 0.70414 | 0.59992 | 2.1845 | -78.092 |  |

The rows on this bench, as signoff printed them:

    row hd3, met: -72.3665 dBc (at most -50) at ff_hot_lv_bcs; 17 values from -100.3 to -72.367
    row hd3_modes, met: -68.2558 dBc (at most -50) at ff_hot_lv_bcs bw=2; 34 values from -83.788 to -68.256
    row power_modes, met: 2.33748 mW (at most 3.6) at fast_cold bw=2; 34 values from 1.848 to 2.3375
