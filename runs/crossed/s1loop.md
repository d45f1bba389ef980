# s1loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-20 20:52 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.66311 | 105.08 | 26.49 |  |
| slow_cold | 0.6215 | 104.91 | 32.18 |  |
| slow_hot | 0.62116 | 104.97 | 26.58 |  |
| fast_cold | 0.70469 | 105.13 | 26.35 |  |
| ss_hot_lv_bcs | 0.63178 | 99.015 | 23.07 |  |
| ff_hot_lv_wcs | 0.62261 | 115.16 | 22.51 |  |
| ff_hot_lv_bcs | 0.63342 | 107.73 | 19.54 |  |
| fs_hot_lv_wcs | 0.62187 | 107.57 | 26.52 |  |
| fs_hot_lv_bcs | 0.63259 | 101.59 | 22.85 |  |
| sf_hot_lv_wcs | 0.62167 | 110.43 | 23.99 |  |
| sf_hot_lv_bcs | 0.63238 | 103.72 | 20.82 |  |
| fs_cold_lv_wcs | 0.6218 | 106.67 | 32.6 |  |
| sf_cold_lv_wcs | 0.62134 | 107.11 | 30.58 |  |
| ss_cold_hv_bcs | 0.70425 | 101.17 | 28.07 |  |
| ff_cold_hv_wcs | 0.69412 | 109.88 | 31.26 |  |
| fs_cold_hv_bcs | 0.70458 | 102.9 | 28.17 |  |
| sf_cold_hv_bcs | 0.70422 | 103.08 | 26.48 |  |

The rows on this bench, as signoff printed them:

    row s1_cm_pm, met on the schematic: 99.015 deg (at least 55) at ss_hot_lv_bcs; 17 values from 99.015 to 115.16
