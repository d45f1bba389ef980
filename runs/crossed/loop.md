# loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 15:21 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.67725 | 66.972 | 266.64 |  |
| slow_cold | 0.63365 | 67.883 | 295.38 |  |
| slow_hot | 0.6379 | 68.396 | 227.57 |  |
| fast_cold | 0.71661 | 64.918 | 318.59 |  |
| ss_hot_lv_bcs | 0.64741 | 67.704 | 220.69 |  |
| ff_hot_lv_wcs | 0.64067 | 66.961 | 246.98 |  |
| ff_hot_lv_bcs | 0.65007 | 66.306 | 239.17 |  |
| fs_hot_lv_wcs | 0.63998 | 67.036 | 238.76 |  |
| fs_hot_lv_bcs | 0.64948 | 66.359 | 231.54 |  |
| sf_hot_lv_wcs | 0.63882 | 68.28 | 234.47 |  |
| sf_hot_lv_bcs | 0.64823 | 67.617 | 227.32 |  |
| fs_cold_lv_wcs | 0.63452 | 66.439 | 309.49 |  |
| sf_cold_lv_wcs | 0.63407 | 67.929 | 302.53 |  |
| ss_cold_hv_bcs | 0.71527 | 66.093 | 296.95 |  |
| ff_cold_hv_wcs | 0.70732 | 65.769 | 328.61 |  |
| fs_cold_hv_bcs | 0.71609 | 64.834 | 310.8 |  |
| sf_cold_hv_bcs | 0.71568 | 66.213 | 303.77 |  |

The rows on this bench, as signoff printed them:

    row loop_pm, met on the schematic: 64.834 deg (at least 55) at fs_cold_hv_bcs; 17 values from 64.834 to 68.396
