# s1loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-21 03:13 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ bw=0 | 0.66311 | 105.13 | 26.24 |  |
| typ bw=1 | 0.66311 | 105.34 | 25.33 |  |
| typ bw=2 | 0.66311 | 104.5 | 24.56 |  |
| slow_cold bw=0 | 0.6215 | 104.96 | 31.91 |  |
| slow_cold bw=1 | 0.6215 | 105.54 | 31.07 |  |
| slow_cold bw=2 | 0.6215 | 105.6 | 29.95 |  |
| slow_hot bw=0 | 0.62116 | 105.01 | 26.37 |  |
| slow_hot bw=1 | 0.62116 | 105.58 | 25.52 |  |
| slow_hot bw=2 | 0.62116 | 105.18 | 24.56 |  |
| fast_cold bw=0 | 0.70469 | 105.18 | 26.04 |  |
| fast_cold bw=1 | 0.70469 | 104.95 | 25.17 |  |
| fast_cold bw=2 | 0.70469 | 103.88 | 24.65 |  |
| ss_hot_lv_bcs bw=0 | 0.63178 | 98.977 | 22.87 |  |
| ss_hot_lv_bcs bw=1 | 0.63178 | 98.612 | 22.19 |  |
| ss_hot_lv_bcs bw=2 | 0.63178 | 97.562 | 21.8 |  |
| ff_hot_lv_wcs bw=0 | 0.62261 | 115.27 | 22.26 |  |
| ff_hot_lv_wcs bw=1 | 0.62261 | 115.67 | 21.25 |  |
| ff_hot_lv_wcs bw=2 | 0.62261 | 114.9 | 20.41 |  |
| ff_hot_lv_bcs bw=0 | 0.63342 | 107.7 | 19.31 |  |
| ff_hot_lv_bcs bw=1 | 0.63343 | 107.03 | 18.68 |  |
| ff_hot_lv_bcs bw=2 | 0.63343 | 105.95 | 18.44 |  |
| fs_hot_lv_wcs bw=0 | 0.62187 | 107.64 | 26.3 |  |
| fs_hot_lv_wcs bw=1 | 0.62187 | 108.23 | 25.38 |  |
| fs_hot_lv_wcs bw=2 | 0.62187 | 107.78 | 24.37 |  |
| fs_hot_lv_bcs bw=0 | 0.63259 | 101.58 | 22.64 |  |
| fs_hot_lv_bcs bw=1 | 0.63259 | 101.17 | 21.92 |  |
| fs_hot_lv_bcs bw=2 | 0.63259 | 100.07 | 21.53 |  |
| sf_hot_lv_wcs bw=0 | 0.62167 | 110.52 | 23.77 |  |
| sf_hot_lv_wcs bw=1 | 0.62168 | 111.02 | 22.84 |  |
| sf_hot_lv_wcs bw=2 | 0.62168 | 110.39 | 21.96 |  |
| sf_hot_lv_bcs bw=0 | 0.63238 | 103.7 | 20.61 |  |
| sf_hot_lv_bcs bw=1 | 0.63238 | 103.16 | 19.97 |  |
| sf_hot_lv_bcs bw=2 | 0.63238 | 102.08 | 19.67 |  |
| fs_cold_lv_wcs bw=0 | 0.6218 | 106.76 | 32.31 |  |
| fs_cold_lv_wcs bw=1 | 0.6218 | 107.39 | 31.4 |  |
| fs_cold_lv_wcs bw=2 | 0.6218 | 107.34 | 30.19 |  |
| sf_cold_lv_wcs bw=0 | 0.62134 | 107.2 | 30.31 |  |
| sf_cold_lv_wcs bw=1 | 0.62135 | 107.82 | 29.4 |  |
| sf_cold_lv_wcs bw=2 | 0.62135 | 107.61 | 28.27 |  |
| ss_cold_hv_bcs bw=0 | 0.70425 | 101.18 | 27.79 |  |
| ss_cold_hv_bcs bw=1 | 0.70425 | 101.04 | 26.95 |  |
| ss_cold_hv_bcs bw=2 | 0.70425 | 100.05 | 26.37 |  |
| ff_cold_hv_wcs bw=0 | 0.69412 | 110.01 | 30.95 |  |
| ff_cold_hv_wcs bw=1 | 0.69413 | 110.68 | 29.94 |  |
| ff_cold_hv_wcs bw=2 | 0.69413 | 110.45 | 28.7 |  |
| fs_cold_hv_bcs bw=0 | 0.70458 | 102.94 | 27.87 |  |
| fs_cold_hv_bcs bw=1 | 0.70458 | 102.8 | 26.98 |  |
| fs_cold_hv_bcs bw=2 | 0.70458 | 101.78 | 26.37 |  |
| sf_cold_hv_bcs bw=0 | 0.70422 | 103.11 | 26.2 |  |
| sf_cold_hv_bcs bw=1 | 0.70422 | 102.89 | 25.37 |  |
| sf_cold_hv_bcs bw=2 | 0.70422 | 101.85 | 24.86 |  |

The rows on this bench, as signoff printed them:

    row s1_cm_pm, met on the schematic: 97.562 deg (at least 55) at ss_hot_lv_bcs bw=2; 51 values from 97.562 to 115.67
