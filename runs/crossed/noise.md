# noise over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 19:17 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | in_pa_c0 | vin_cm | zt_dbohm | in_pa_c32 | in_pa_c63 | in_pa | failure |
|---|---|---|---|---|---|---|---|
| typ | 4.3205 | 0.66311 | 71.02 | 4.2243 | 4.3213 | 4.3213 |  |
| slow_cold | 3.6303 | 0.6215 | 71.404 | 3.5161 | 3.6313 | 3.6313 |  |
| slow_hot | 4.8443 | 0.62115 | 71.503 | 4.7877 | 4.8449 | 4.8449 |  |
| fast_cold | 3.7536 | 0.70469 | 70.381 | 3.5867 | 3.754 | 3.754 |  |
| ss_hot_lv_bcs | 5.2138 | 0.63178 | 70.499 | 5.1327 | 5.2143 | 5.2143 |  |
| ff_hot_lv_wcs | 4.6499 | 0.62261 | 71.481 | 4.5882 | 4.6504 | 4.6504 |  |
| ff_hot_lv_bcs | 5.019 | 0.63343 | 70.476 | 4.9349 | 5.0198 | 5.0198 |  |
| fs_hot_lv_wcs | 4.7147 | 0.62187 | 71.5 | 4.658 | 4.7153 | 4.7153 |  |
| fs_hot_lv_bcs | 5.0777 | 0.63258 | 70.496 | 4.9967 | 5.0783 | 5.0783 |  |
| sf_hot_lv_wcs | 4.7874 | 0.62167 | 71.489 | 4.7282 | 4.7879 | 4.7879 |  |
| sf_hot_lv_bcs | 5.1601 | 0.63238 | 70.484 | 5.0775 | 5.1609 | 5.1609 |  |
| fs_cold_lv_wcs | 3.5421 | 0.6218 | 71.403 | 3.4264 | 3.5432 | 3.5432 |  |
| sf_cold_lv_wcs | 3.5904 | 0.62135 | 71.4 | 3.4758 | 3.5915 | 3.5915 |  |
| ss_cold_hv_bcs | 3.8875 | 0.70425 | 70.386 | 3.7209 | 3.8878 | 3.8878 |  |
| ff_cold_hv_wcs | 3.4728 | 0.69413 | 71.4 | 3.3552 | 3.4741 | 3.4741 |  |
| fs_cold_hv_bcs | 3.7979 | 0.70458 | 70.385 | 3.6307 | 3.7982 | 3.7982 |  |
| sf_cold_hv_bcs | 3.8473 | 0.70422 | 70.382 | 3.6811 | 3.8476 | 3.8476 |  |

The rows on this bench, as signoff printed them:

    row noise, met on the schematic: 5.21428 pA/rtHz (at most 8) at ss_hot_lv_bcs; 17 values from 3.4741 to 5.2143
