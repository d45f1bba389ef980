# cmloop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 15:21 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.67725 | 66.593 | 4.0783 |  |
| slow_cold | 0.63365 | 63.242 | 4.329 |  |
| slow_hot | 0.6379 | 66.683 | 3.7022 |  |
| fast_cold | 0.71661 | 66.83 | 4.5432 |  |
| ss_hot_lv_bcs | 0.64741 | 67.052 | 4.3247 |  |
| ff_hot_lv_wcs | 0.64067 | 71.357 | 3.3318 |  |
| ff_hot_lv_bcs | 0.65007 | 71.507 | 3.883 |  |
| fs_hot_lv_wcs | 0.63998 | 69.582 | 3.422 |  |
| fs_hot_lv_bcs | 0.64948 | 69.868 | 3.9912 |  |
| sf_hot_lv_wcs | 0.63882 | 68.055 | 3.5791 |  |
| sf_hot_lv_bcs | 0.64823 | 68.343 | 4.178 |  |
| fs_cold_lv_wcs | 0.63452 | 65.314 | 4.0897 |  |
| sf_cold_lv_wcs | 0.63407 | 64.211 | 4.1816 |  |
| ss_cold_hv_bcs | 0.71527 | 63.429 | 4.9933 |  |
| ff_cold_hv_wcs | 0.70732 | 66.362 | 3.8794 |  |
| fs_cold_hv_bcs | 0.71609 | 65.506 | 4.724 |  |
| sf_cold_hv_bcs | 0.71568 | 64.494 | 4.8206 |  |

The rows on this bench, as signoff printed them:

    row cm_pm, met on the schematic: 63.242 deg (at least 55) at slow_cold; 17 values from 63.242 to 71.507
