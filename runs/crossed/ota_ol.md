# ota_ol over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-20 20:52 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | gain_db | edge_gain_db | dc_gain_db | ugf | ugf_mhz | failure |
|---|---|---|---|---|---|---|---|
| typ | 0.66311 | 38.693 | 38.693 | 48.215 | 169820000.0 | 169.82 |  |
| slow_cold | 0.6215 | 40.101 | 40.101 | 51.352 | 243140000.0 | 243.14 |  |
| slow_hot | 0.62116 | 36.645 | 36.645 | 46.712 | 140960000.0 | 140.96 |  |
| fast_cold | 0.70469 | 40.866 | 40.866 | 49.785 | 215250000.0 | 215.25 |  |
| ss_hot_lv_bcs | 0.63178 | 36.294 | 36.294 | 45.519 | 152500000.0 | 152.5 |  |
| ff_hot_lv_wcs | 0.62261 | 36.471 | 36.471 | 44.057 | 149770000.0 | 149.77 |  |
| ff_hot_lv_bcs | 0.63342 | 36.128 | 36.128 | 43.157 | 163520000.0 | 163.52 |  |
| fs_hot_lv_wcs | 0.62187 | 37.184 | 37.184 | 46.529 | 145910000.0 | 145.91 |  |
| fs_hot_lv_bcs | 0.63259 | 36.803 | 36.803 | 45.388 | 158830000.0 | 158.83 |  |
| sf_hot_lv_wcs | 0.62167 | 36.286 | 36.286 | 44.768 | 141540000.0 | 141.54 |  |
| sf_hot_lv_bcs | 0.63238 | 35.937 | 35.937 | 43.759 | 154690000.0 | 154.69 |  |
| fs_cold_lv_wcs | 0.6218 | 40.811 | 40.811 | 51.369 | 203830000.0 | 203.83 |  |
| sf_cold_lv_wcs | 0.62135 | 40.171 | 40.171 | 50.454 | 183770000.0 | 183.77 |  |
| ss_cold_hv_bcs | 0.70425 | 40.427 | 40.427 | 50.706 | 205750000.0 | 205.75 |  |
| ff_cold_hv_wcs | 0.69412 | 41.307 | 41.307 | 50.91 | 196560000.0 | 196.56 |  |
| fs_cold_hv_bcs | 0.70458 | 40.992 | 40.992 | 50.718 | 212100000.0 | 212.1 |  |
| sf_cold_hv_bcs | 0.70422 | 40.35 | 40.35 | 49.829 | 204290000.0 | 204.29 |  |
| typ bw=1 | 0.66311 | 39.509 | 33.492 | 48.215 | 238450000.0 | 238.45 |  |
| typ bw=2 | 0.66311 | 39.829 | 27.261 | 48.215 | 317670000.0 | 317.67 |  |
| slow_cold bw=1 | 0.6215 | 41.083 | 34.555 | 51.352 | 309090000.0 | 309.09 |  |
| slow_cold bw=2 | 0.6215 | 41.489 | 28.353 | 51.352 | 336460000.0 | 336.46 |  |
| slow_hot bw=1 | 0.62116 | 37.729 | 31.299 | 46.712 | 199700000.0 | 199.7 |  |
| slow_hot bw=2 | 0.62116 | 38.163 | 25.001 | 46.712 | 258480000.0 | 258.48 |  |
| fast_cold bw=1 | 0.70469 | 41.464 | 35.895 | 49.785 | 300240000.0 | 300.24 |  |
| fast_cold bw=2 | 0.70469 | 41.699 | 29.793 | 49.785 | 400890000.0 | 400.89 |  |
| ss_hot_lv_bcs bw=1 | 0.63178 | 37.008 | 31.036 | 45.519 | 212790000.0 | 212.79 |  |
| ss_hot_lv_bcs bw=2 | 0.63178 | 37.287 | 24.803 | 45.519 | 275590000.0 | 275.59 |  |
| ff_hot_lv_wcs bw=1 | 0.62261 | 37.54 | 32.109 | 44.057 | 209200000.0 | 209.2 |  |
| ff_hot_lv_wcs bw=2 | 0.62261 | 37.966 | 26.198 | 44.057 | 280740000.0 | 280.74 |  |
| ff_hot_lv_bcs bw=1 | 0.63343 | 36.832 | 31.802 | 43.157 | 225730000.0 | 225.73 |  |
| ff_hot_lv_bcs bw=2 | 0.63343 | 37.108 | 25.947 | 43.157 | 298520000.0 | 298.52 |  |
| fs_hot_lv_wcs bw=1 | 0.62187 | 38.242 | 32.063 | 46.529 | 204770000.0 | 204.77 |  |
| fs_hot_lv_wcs bw=2 | 0.62187 | 38.662 | 25.826 | 46.529 | 271450000.0 | 271.45 |  |
| fs_hot_lv_bcs bw=1 | 0.63259 | 37.501 | 31.762 | 45.388 | 220150000.0 | 220.15 |  |
| fs_hot_lv_bcs bw=2 | 0.63259 | 37.773 | 25.597 | 45.388 | 289020000.0 | 289.02 |  |
| sf_hot_lv_wcs bw=1 | 0.62167 | 37.363 | 31.478 | 44.768 | 198540000.0 | 198.54 |  |
| sf_hot_lv_wcs bw=2 | 0.62168 | 37.792 | 25.362 | 44.768 | 266270000.0 | 266.27 |  |
| sf_hot_lv_bcs bw=1 | 0.63238 | 36.647 | 31.194 | 43.759 | 214380000.0 | 214.38 |  |
| sf_hot_lv_bcs bw=2 | 0.63238 | 36.923 | 25.147 | 43.759 | 283850000.0 | 283.85 |  |
| fs_cold_lv_wcs bw=1 | 0.6218 | 41.727 | 35.419 | 51.369 | 290690000.0 | 290.69 |  |
| fs_cold_lv_wcs bw=2 | 0.6218 | 42.095 | 29.189 | 51.369 | 352910000.0 | 352.91 |  |
| sf_cold_lv_wcs bw=1 | 0.62135 | 41.085 | 34.853 | 50.454 | 262960000.0 | 262.96 |  |
| sf_cold_lv_wcs bw=2 | 0.62135 | 41.446 | 28.612 | 50.454 | 345170000.0 | 345.17 |  |
| ss_cold_hv_bcs bw=1 | 0.70425 | 41.045 | 35.022 | 50.706 | 290950000.0 | 290.95 |  |
| ss_cold_hv_bcs bw=2 | 0.70425 | 41.287 | 28.771 | 50.706 | 372880000.0 | 372.88 |  |
| ff_cold_hv_wcs bw=1 | 0.69413 | 42.206 | 36.253 | 50.91 | 277300000.0 | 277.3 |  |
| ff_cold_hv_wcs bw=2 | 0.69413 | 42.561 | 30.084 | 50.91 | 375040000.0 | 375.04 |  |
| fs_cold_hv_bcs bw=1 | 0.70458 | 41.593 | 35.741 | 50.718 | 297200000.0 | 297.2 |  |
| fs_cold_hv_bcs bw=2 | 0.70458 | 41.829 | 29.536 | 50.718 | 390360000.0 | 390.36 |  |
| sf_cold_hv_bcs bw=1 | 0.70422 | 40.957 | 35.177 | 49.829 | 286330000.0 | 286.33 |  |
| sf_cold_hv_bcs bw=2 | 0.70422 | 41.195 | 28.993 | 49.829 | 382080000.0 | 382.08 |  |

The rows on this bench, as signoff printed them:

    row ol_gain, met on the schematic: 35.93715 dB (at least 30) at sf_hot_lv_bcs; 17 values from 35.937 to 41.307
    row ol_gain_stretch, missed on the schematic: 35.93715 dB (at least 36) at sf_hot_lv_bcs; 17 values from 35.937 to 41.307, 1 outside
    row ota_gain_modes, missed on the schematic: 24.80345 dB (at least 30) at ss_hot_lv_bcs bw=2; 34 values from 24.803 to 36.253, 16 outside
