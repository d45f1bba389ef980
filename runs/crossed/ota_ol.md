# ota_ol over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-21 03:13 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | gain_db | edge_gain_db | dc_gain_db | ugf | ugf_mhz | failure |
|---|---|---|---|---|---|---|---|
| typ | 0.66311 | 38.559 | 38.559 | 48.215 | 168040000.0 | 168.04 |  |
| slow_cold | 0.6215 | 39.957 | 39.957 | 51.352 | 239450000.0 | 239.45 |  |
| slow_hot | 0.62116 | 36.507 | 36.507 | 46.712 | 139500000.0 | 139.5 |  |
| fast_cold | 0.70469 | 40.738 | 40.738 | 49.785 | 213010000.0 | 213.01 |  |
| ss_hot_lv_bcs | 0.63178 | 36.158 | 36.158 | 45.519 | 150760000.0 | 150.76 |  |
| ff_hot_lv_wcs | 0.62261 | 36.359 | 36.359 | 44.057 | 148360000.0 | 148.35 |  |
| ff_hot_lv_bcs | 0.63342 | 36.015 | 36.015 | 43.157 | 161820000.0 | 161.82 |  |
| fs_hot_lv_wcs | 0.62187 | 37.053 | 37.053 | 46.529 | 144440000.0 | 144.44 |  |
| fs_hot_lv_bcs | 0.63259 | 36.673 | 36.673 | 45.388 | 157160000.0 | 157.16 |  |
| sf_hot_lv_wcs | 0.62167 | 36.163 | 36.163 | 44.768 | 140170000.0 | 140.17 |  |
| sf_hot_lv_bcs | 0.63238 | 35.815 | 35.815 | 43.759 | 153060000.0 | 153.06 |  |
| fs_cold_lv_wcs | 0.6218 | 40.672 | 40.672 | 51.369 | 201370000.0 | 201.37 |  |
| sf_cold_lv_wcs | 0.62135 | 40.034 | 40.034 | 50.454 | 181890000.0 | 181.89 |  |
| ss_cold_hv_bcs | 0.70425 | 40.285 | 40.285 | 50.706 | 203410000.0 | 203.41 |  |
| ff_cold_hv_wcs | 0.69412 | 41.177 | 41.177 | 50.91 | 194710000.0 | 194.71 |  |
| fs_cold_hv_bcs | 0.70458 | 40.855 | 40.855 | 50.718 | 209860000.0 | 209.87 |  |
| sf_cold_hv_bcs | 0.70422 | 40.216 | 40.216 | 49.829 | 202140000.0 | 202.13 |  |
| typ bw=1 | 0.66311 | 39.373 | 33.322 | 48.215 | 235620000.0 | 235.62 |  |
| typ bw=2 | 0.66311 | 39.692 | 27.069 | 48.215 | 313320000.0 | 313.32 |  |
| slow_cold bw=1 | 0.6215 | 40.936 | 34.382 | 51.352 | 304800000.0 | 304.8 |  |
| slow_cold bw=2 | 0.6215 | 41.342 | 28.16 | 51.352 | 332120000.0 | 332.12 |  |
| slow_hot bw=1 | 0.62116 | 37.589 | 31.128 | 46.712 | 197300000.0 | 197.3 |  |
| slow_hot bw=2 | 0.62116 | 38.023 | 24.809 | 46.712 | 255040000.0 | 255.03 |  |
| fast_cold bw=1 | 0.70469 | 41.334 | 35.727 | 49.785 | 296640000.0 | 296.64 |  |
| fast_cold bw=2 | 0.70469 | 41.569 | 29.601 | 49.785 | 395090000.0 | 395.09 |  |
| ss_hot_lv_bcs bw=1 | 0.63178 | 36.871 | 30.864 | 45.519 | 209990000.0 | 209.99 |  |
| ss_hot_lv_bcs bw=2 | 0.63178 | 37.15 | 24.61 | 45.519 | 271530000.0 | 271.53 |  |
| ff_hot_lv_wcs bw=1 | 0.62261 | 37.425 | 31.954 | 44.057 | 206920000.0 | 206.92 |  |
| ff_hot_lv_wcs bw=2 | 0.62261 | 37.85 | 26.014 | 44.057 | 277160000.0 | 277.16 |  |
| ff_hot_lv_bcs bw=1 | 0.63343 | 36.719 | 31.644 | 43.157 | 222960000.0 | 222.96 |  |
| ff_hot_lv_bcs bw=2 | 0.63343 | 36.995 | 25.761 | 43.157 | 294290000.0 | 294.29 |  |
| fs_hot_lv_wcs bw=1 | 0.62187 | 38.108 | 31.896 | 46.529 | 202380000.0 | 202.38 |  |
| fs_hot_lv_wcs bw=2 | 0.62187 | 38.528 | 25.636 | 46.529 | 267820000.0 | 267.82 |  |
| fs_hot_lv_bcs bw=1 | 0.63259 | 37.37 | 31.594 | 45.388 | 217410000.0 | 217.41 |  |
| fs_hot_lv_bcs bw=2 | 0.63259 | 37.642 | 25.406 | 45.388 | 284730000.0 | 284.74 |  |
| sf_hot_lv_wcs bw=1 | 0.62167 | 37.238 | 31.316 | 44.768 | 196350000.0 | 196.35 |  |
| sf_hot_lv_wcs bw=2 | 0.62168 | 37.666 | 25.174 | 44.768 | 262850000.0 | 262.85 |  |
| sf_hot_lv_bcs bw=1 | 0.63238 | 36.523 | 31.03 | 43.759 | 211660000.0 | 211.66 |  |
| sf_hot_lv_bcs bw=2 | 0.63238 | 36.8 | 24.957 | 43.759 | 279670000.0 | 279.67 |  |
| fs_cold_lv_wcs bw=1 | 0.6218 | 41.585 | 35.248 | 51.369 | 286790000.0 | 286.79 |  |
| fs_cold_lv_wcs bw=2 | 0.6218 | 41.952 | 28.998 | 51.369 | 348460000.0 | 348.46 |  |
| sf_cold_lv_wcs bw=1 | 0.62135 | 40.946 | 34.683 | 50.454 | 259850000.0 | 259.85 |  |
| sf_cold_lv_wcs bw=2 | 0.62135 | 41.306 | 28.422 | 50.454 | 340630000.0 | 340.63 |  |
| ss_cold_hv_bcs bw=1 | 0.70425 | 40.901 | 34.845 | 50.706 | 286990000.0 | 287 |  |
| ss_cold_hv_bcs bw=2 | 0.70425 | 41.143 | 28.574 | 50.706 | 367530000.0 | 367.53 |  |
| ff_cold_hv_wcs bw=1 | 0.69412 | 42.073 | 36.086 | 50.91 | 274290000.0 | 274.29 |  |
| ff_cold_hv_wcs bw=2 | 0.69413 | 42.427 | 29.896 | 50.91 | 370320000.0 | 370.32 |  |
| fs_cold_hv_bcs bw=1 | 0.70458 | 41.455 | 35.568 | 50.718 | 293540000.0 | 293.54 |  |
| fs_cold_hv_bcs bw=2 | 0.70458 | 41.69 | 29.341 | 50.718 | 384720000.0 | 384.72 |  |
| sf_cold_hv_bcs bw=1 | 0.70422 | 40.822 | 35.005 | 49.829 | 282720000.0 | 282.72 |  |
| sf_cold_hv_bcs bw=2 | 0.70422 | 41.059 | 28.8 | 49.829 | 376330000.0 | 376.33 |  |

The rows on this bench, as signoff printed them:

    row ol_gain, met on the schematic: 35.81515 dB (at least 30) at sf_hot_lv_bcs; 17 values from 35.815 to 41.177
    row ol_gain_stretch, missed on the schematic: 35.81515 dB (at least 36) at sf_hot_lv_bcs; 17 values from 35.815 to 41.177, 1 outside
    row ota_gain_modes, missed on the schematic: 24.60959 dB (at least 30) at ss_hot_lv_bcs bw=2; 34 values from 24.61 to 36.086, 17 outside
