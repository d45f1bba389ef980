# loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 19:17 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.66311 | 67.042 | 265.83 |  |
| slow_cold | 0.6215 | 67.987 | 294.48 |  |
| slow_hot | 0.62115 | 68.494 | 226.75 |  |
| fast_cold | 0.70469 | 64.965 | 317.77 |  |
| ss_hot_lv_bcs | 0.63178 | 67.79 | 219.96 |  |
| ff_hot_lv_wcs | 0.62261 | 67.01 | 246.22 |  |
| ff_hot_lv_bcs | 0.63343 | 66.341 | 238.45 |  |
| fs_hot_lv_wcs | 0.62187 | 67.079 | 237.95 |  |
| fs_hot_lv_bcs | 0.63258 | 66.395 | 230.82 |  |
| sf_hot_lv_wcs | 0.62167 | 68.371 | 233.68 |  |
| sf_hot_lv_bcs | 0.63238 | 67.691 | 226.57 |  |
| fs_cold_lv_wcs | 0.6218 | 66.507 | 308.56 |  |
| sf_cold_lv_wcs | 0.62135 | 68.025 | 301.56 |  |
| ss_cold_hv_bcs | 0.70425 | 66.172 | 296.19 |  |
| ff_cold_hv_wcs | 0.69413 | 65.827 | 327.73 |  |
| fs_cold_hv_bcs | 0.70458 | 64.885 | 310.01 |  |
| sf_cold_hv_bcs | 0.70422 | 66.287 | 302.95 |  |

The rows on this bench, as signoff printed them:

    row loop_pm, met on the schematic: 64.885 deg (at least 55) at fs_cold_hv_bcs; 17 values from 64.885 to 68.494
