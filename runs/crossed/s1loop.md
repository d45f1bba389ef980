# s1loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 19:17 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.66311 | 105.19 | 26.65 |  |
| slow_cold | 0.6215 | 105.13 | 32.47 |  |
| slow_hot | 0.62115 | 105.08 | 26.76 |  |
| fast_cold | 0.70469 | 105.26 | 26.51 |  |
| ss_hot_lv_bcs | 0.63178 | 99.207 | 23.2 |  |
| ff_hot_lv_wcs | 0.62261 | 115.24 | 22.66 |  |
| ff_hot_lv_bcs | 0.63343 | 107.9 | 19.64 |  |
| fs_hot_lv_wcs | 0.62187 | 107.65 | 26.7 |  |
| fs_hot_lv_bcs | 0.63258 | 101.76 | 22.98 |  |
| sf_hot_lv_wcs | 0.62167 | 110.51 | 24.15 |  |
| sf_hot_lv_bcs | 0.63238 | 103.88 | 20.93 |  |
| fs_cold_lv_wcs | 0.6218 | 106.79 | 32.84 |  |
| sf_cold_lv_wcs | 0.62135 | 107.18 | 30.78 |  |
| ss_cold_hv_bcs | 0.70425 | 101.34 | 28.23 |  |
| ff_cold_hv_wcs | 0.69413 | 109.91 | 31.46 |  |
| fs_cold_hv_bcs | 0.70458 | 103.05 | 28.33 |  |
| sf_cold_hv_bcs | 0.70422 | 103.22 | 26.63 |  |

The rows on this bench, as signoff printed them:

    row s1_cm_pm, met on the schematic: 99.207 deg (at least 55) at ss_hot_lv_bcs; 17 values from 99.207 to 115.24
