# ota_ol over the corners

Made by `tclsh scripts/corners.tcl -jobs 2 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-21 09:18 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 2 --out build/corners/runs_crossed`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | gain_db | edge_gain_db | dc_gain_db | ugf | ugf_mhz | failure |
|---|---|---|---|---|---|---|---|
| typ | 0.663 | 38.535 | 38.535 | 48.215 | 167130000.0 | 167.13 |  |
| slow_cold | 0.6214 | 39.939 | 39.939 | 51.353 | 236550000.0 | 236.55 |  |
| slow_hot | 0.62101 | 36.484 | 36.484 | 46.713 | 139070000.0 | 139.07 |  |
| fast_cold | 0.70461 | 40.715 | 40.715 | 49.785 | 211420000.0 | 211.41 |  |
| ss_hot_lv_bcs | 0.63165 | 36.135 | 36.135 | 45.521 | 149920000.0 | 149.92 |  |
| ff_hot_lv_wcs | 0.62248 | 36.33 | 36.33 | 44.057 | 147570000.0 | 147.57 |  |
| ff_hot_lv_bcs | 0.6333 | 35.988 | 35.988 | 43.157 | 160610000.0 | 160.61 |  |
| fs_hot_lv_wcs | 0.62176 | 37.027 | 37.027 | 46.529 | 143780000.0 | 143.78 |  |
| fs_hot_lv_bcs | 0.63248 | 36.647 | 36.647 | 45.388 | 156150000.0 | 156.15 |  |
| sf_hot_lv_wcs | 0.62151 | 36.138 | 36.138 | 44.768 | 139530000.0 | 139.53 |  |
| sf_hot_lv_bcs | 0.63223 | 35.791 | 35.791 | 43.759 | 152000000.0 | 152 |  |
| fs_cold_lv_wcs | 0.6217 | 40.652 | 40.652 | 51.369 | 201000000.0 | 201 |  |
| sf_cold_lv_wcs | 0.62123 | 40.014 | 40.014 | 50.455 | 181240000.0 | 181.24 |  |
| ss_cold_hv_bcs | 0.70419 | 40.264 | 40.264 | 50.707 | 202360000.0 | 202.36 |  |
| ff_cold_hv_wcs | 0.69402 | 41.154 | 41.154 | 50.91 | 193730000.0 | 193.73 |  |
| fs_cold_hv_bcs | 0.70452 | 40.833 | 40.833 | 50.718 | 208570000.0 | 208.57 |  |
| sf_cold_hv_bcs | 0.70414 | 40.194 | 40.194 | 49.83 | 200700000.0 | 200.7 |  |
| typ bw=1 | 0.663 | 39.333 | 33.234 | 48.215 | 230200000.0 | 230.2 |  |
| typ bw=2 | 0.663 | 39.637 | 26.785 | 48.215 | 294710000.0 | 294.71 |  |
| slow_cold bw=1 | 0.6214 | 40.906 | 34.313 | 51.353 | 290900000.0 | 290.9 |  |
| slow_cold bw=2 | 0.6214 | 41.295 | 27.883 | 51.353 | 313200000.0 | 313.2 |  |
| slow_hot bw=1 | 0.62101 | 37.548 | 31.036 | 46.713 | 192770000.0 | 192.77 |  |
| slow_hot bw=2 | 0.62101 | 37.963 | 24.488 | 46.713 | 241020000.0 | 241.02 |  |
| fast_cold bw=1 | 0.70461 | 41.296 | 35.648 | 49.785 | 289090000.0 | 289.09 |  |
| fast_cold bw=2 | 0.70461 | 41.519 | 29.359 | 49.785 | 369900000.0 | 369.9 |  |
| ss_hot_lv_bcs bw=1 | 0.63165 | 36.835 | 30.779 | 45.521 | 204500000.0 | 204.5 |  |
| ss_hot_lv_bcs bw=2 | 0.63165 | 37.101 | 24.33 | 45.521 | 254750000.0 | 254.75 |  |
| ff_hot_lv_wcs bw=1 | 0.62248 | 37.374 | 31.851 | 44.057 | 202700000.0 | 202.7 |  |
| ff_hot_lv_wcs bw=2 | 0.62248 | 37.781 | 25.692 | 44.057 | 261960000.0 | 261.96 |  |
| ff_hot_lv_bcs bw=1 | 0.6333 | 36.675 | 31.55 | 43.157 | 217510000.0 | 217.51 |  |
| ff_hot_lv_bcs bw=2 | 0.6333 | 36.937 | 25.478 | 43.157 | 276260000.0 | 276.26 |  |
| fs_hot_lv_wcs bw=1 | 0.62176 | 38.062 | 31.799 | 46.529 | 198090000.0 | 198.09 |  |
| fs_hot_lv_wcs bw=2 | 0.62176 | 38.464 | 25.317 | 46.529 | 253180000.0 | 253.18 |  |
| fs_hot_lv_bcs bw=1 | 0.63248 | 37.329 | 31.505 | 45.388 | 211830000.0 | 211.83 |  |
| fs_hot_lv_bcs bw=2 | 0.63248 | 37.588 | 25.126 | 45.388 | 267240000.0 | 267.24 |  |
| sf_hot_lv_wcs bw=1 | 0.62151 | 37.192 | 31.219 | 44.768 | 192390000.0 | 192.38 |  |
| sf_hot_lv_wcs bw=2 | 0.62151 | 37.601 | 24.854 | 44.768 | 248390000.0 | 248.38 |  |
| sf_hot_lv_bcs bw=1 | 0.63223 | 36.483 | 30.94 | 43.759 | 206500000.0 | 206.5 |  |
| sf_hot_lv_bcs bw=2 | 0.63223 | 36.746 | 24.676 | 43.759 | 262440000.0 | 262.44 |  |
| fs_cold_lv_wcs bw=1 | 0.6217 | 41.552 | 35.172 | 51.369 | 277800000.0 | 277.8 |  |
| fs_cold_lv_wcs bw=2 | 0.6217 | 41.903 | 28.726 | 51.369 | 328820000.0 | 328.82 |  |
| sf_cold_lv_wcs bw=1 | 0.62123 | 40.91 | 34.604 | 50.455 | 253620000.0 | 253.62 |  |
| sf_cold_lv_wcs bw=2 | 0.62123 | 41.255 | 28.146 | 50.455 | 321130000.0 | 321.13 |  |
| ss_cold_hv_bcs bw=1 | 0.70419 | 40.869 | 34.771 | 50.707 | 278480000.0 | 278.48 |  |
| ss_cold_hv_bcs bw=2 | 0.70419 | 41.099 | 28.33 | 50.707 | 343930000.0 | 343.93 |  |
| ff_cold_hv_wcs bw=1 | 0.69402 | 42.032 | 36 | 50.91 | 268500000.0 | 268.5 |  |
| ff_cold_hv_wcs bw=2 | 0.69402 | 42.37 | 29.618 | 50.91 | 349320000.0 | 349.31 |  |
| fs_cold_hv_bcs bw=1 | 0.70452 | 41.419 | 35.491 | 50.718 | 285630000.0 | 285.63 |  |
| fs_cold_hv_bcs bw=2 | 0.70452 | 41.643 | 29.1 | 50.718 | 360180000.0 | 360.18 |  |
| sf_cold_hv_bcs bw=1 | 0.70414 | 40.786 | 34.927 | 49.83 | 275430000.0 | 275.43 |  |
| sf_cold_hv_bcs bw=2 | 0.70414 | 41.011 | 28.554 | 49.83 | 352110000.0 | 352.11 |  |

The rows on this bench, as signoff printed them:

    row ol_gain, met: 35.79065 dB (at least 30) at sf_hot_lv_bcs; 17 values from 35.791 to 41.154
    row ol_gain_stretch, missed: 35.79065 dB (at least 36) at sf_hot_lv_bcs; 17 values from 35.791 to 41.154, 2 outside
    row ota_gain_modes, missed: 24.32978 dB (at least 30) at ss_hot_lv_bcs bw=2; 34 values from 24.33 to 36, 17 outside
