# noise over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 15:21 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | in_pa_c0 | vin_cm | zt_dbohm | in_pa_c32 | in_pa_c63 | in_pa | failure |
|---|---|---|---|---|---|---|---|
| typ | 4.3147 | 0.67725 | 71.02 | 4.2166 | 4.3157 | 4.3157 |  |
| slow_cold | 3.6258 | 0.63365 | 71.404 | 3.5095 | 3.6271 | 3.6271 |  |
| slow_hot | 4.8338 | 0.6379 | 71.503 | 4.776 | 4.8345 | 4.8345 |  |
| fast_cold | 3.7517 | 0.71661 | 70.38 | 3.5819 | 3.7523 | 3.7523 |  |
| ss_hot_lv_bcs | 5.2042 | 0.64741 | 70.498 | 5.1214 | 5.2049 | 5.2049 |  |
| ff_hot_lv_wcs | 4.641 | 0.64067 | 71.481 | 4.5784 | 4.6415 | 4.6415 |  |
| ff_hot_lv_bcs | 5.0111 | 0.65007 | 70.476 | 4.9255 | 5.012 | 5.012 |  |
| fs_hot_lv_wcs | 4.7051 | 0.63998 | 71.5 | 4.6473 | 4.7059 | 4.7059 |  |
| fs_hot_lv_bcs | 5.0692 | 0.64948 | 70.495 | 4.9864 | 5.0699 | 5.0699 |  |
| sf_hot_lv_wcs | 4.7773 | 0.63882 | 71.488 | 4.7171 | 4.7779 | 4.7779 |  |
| sf_hot_lv_bcs | 5.1511 | 0.64823 | 70.483 | 5.0668 | 5.152 | 5.152 |  |
| fs_cold_lv_wcs | 3.5384 | 0.63452 | 71.403 | 3.4205 | 3.5397 | 3.5397 |  |
| sf_cold_lv_wcs | 3.5861 | 0.63407 | 71.4 | 3.4693 | 3.5874 | 3.5874 |  |
| ss_cold_hv_bcs | 3.885 | 0.71527 | 70.386 | 3.7155 | 3.8855 | 3.8855 |  |
| ff_cold_hv_wcs | 3.4699 | 0.70732 | 71.4 | 3.3501 | 3.4714 | 3.4714 |  |
| fs_cold_hv_bcs | 3.7959 | 0.71609 | 70.385 | 3.6259 | 3.7964 | 3.7964 |  |
| sf_cold_hv_bcs | 3.8449 | 0.71568 | 70.382 | 3.6758 | 3.8454 | 3.8454 |  |

The rows on this bench, as signoff printed them:

    row noise, met on the schematic: 5.20491 pA/rtHz (at most 8) at ss_hot_lv_bcs; 17 values from 3.4714 to 5.2049
