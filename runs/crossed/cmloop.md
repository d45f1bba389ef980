# cmloop over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 19:17 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.66311 | 66.844 | 4.0652 |  |
| slow_cold | 0.6215 | 63.347 | 4.3047 |  |
| slow_hot | 0.62115 | 65.779 | 3.7304 |  |
| fast_cold | 0.70469 | 68.56 | 4.4955 |  |
| ss_hot_lv_bcs | 0.63178 | 67.52 | 4.3479 |  |
| ff_hot_lv_wcs | 0.62261 | 70.225 | 3.3533 |  |
| ff_hot_lv_bcs | 0.63343 | 71.779 | 3.8976 |  |
| fs_hot_lv_wcs | 0.62187 | 68.122 | 3.5064 |  |
| fs_hot_lv_bcs | 0.63258 | 69.825 | 4.0821 |  |
| sf_hot_lv_wcs | 0.62167 | 67.277 | 3.5948 |  |
| sf_hot_lv_bcs | 0.63238 | 68.931 | 4.1855 |  |
| fs_cold_lv_wcs | 0.6218 | 65.479 | 4.0616 |  |
| sf_cold_lv_wcs | 0.62135 | 64.65 | 4.1573 |  |
| ss_cold_hv_bcs | 0.70425 | 64.674 | 4.9549 |  |
| ff_cold_hv_wcs | 0.69413 | 66.942 | 3.8458 |  |
| fs_cold_hv_bcs | 0.70458 | 66.835 | 4.6807 |  |
| sf_cold_hv_bcs | 0.70422 | 66.071 | 4.7804 |  |

The rows on this bench, as signoff printed them:

    row cm_pm, met on the schematic: 63.3469 deg (at least 55) at slow_cold; 17 values from 63.347 to 71.779
