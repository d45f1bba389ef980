# s1loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 15:21 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.67725 | 105.21 | 26.57 |  |
| slow_cold | 0.63366 | 105.22 | 32.42 |  |
| slow_hot | 0.6379 | 105.24 | 26.67 |  |
| fast_cold | 0.71661 | 105.21 | 26.42 |  |
| ss_hot_lv_bcs | 0.64741 | 99.222 | 23.07 |  |
| ff_hot_lv_wcs | 0.64067 | 115.3 | 22.55 |  |
| ff_hot_lv_bcs | 0.65007 | 107.78 | 19.52 |  |
| fs_hot_lv_wcs | 0.63998 | 107.77 | 26.6 |  |
| fs_hot_lv_bcs | 0.64948 | 101.75 | 22.85 |  |
| sf_hot_lv_wcs | 0.63882 | 110.62 | 24.04 |  |
| sf_hot_lv_bcs | 0.64823 | 103.82 | 20.8 |  |
| fs_cold_lv_wcs | 0.63452 | 106.85 | 32.8 |  |
| sf_cold_lv_wcs | 0.63407 | 107.26 | 30.73 |  |
| ss_cold_hv_bcs | 0.71527 | 101.3 | 28.15 |  |
| ff_cold_hv_wcs | 0.70732 | 109.97 | 31.41 |  |
| fs_cold_hv_bcs | 0.71609 | 103.01 | 28.25 |  |
| sf_cold_hv_bcs | 0.71568 | 103.17 | 26.54 |  |

The rows on this bench, as signoff printed them:

    row s1_cm_pm, met on the schematic: 99.222 deg (at least 55) at ss_hot_lv_bcs; 17 values from 99.222 to 115.3
