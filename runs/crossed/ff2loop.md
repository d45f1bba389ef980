# ff2loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-20 20:52 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_cm_deg | pm_dm_deg | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ | 0.66311 | 66.145 | 66.87 | 66.145 | 2.29 |  |
| slow_cold | 0.6215 | 67.478 | 67.619 | 67.478 | 2.024 |  |
| slow_hot | 0.62116 | 68.826 | 69.253 | 68.826 | 1.833 |  |
| fast_cold | 0.70469 | 63.203 | 64.294 | 63.203 | 2.902 |  |
| ss_hot_lv_bcs | 0.63178 | 65.649 | 66.481 | 65.649 | 2.526 |  |
| ff_hot_lv_wcs | 0.62261 | 68.787 | 69.566 | 68.787 | 1.87 |  |
| ff_hot_lv_bcs | 0.63342 | 65.595 | 66.847 | 65.595 | 2.572 |  |
| fs_hot_lv_wcs | 0.62187 | 68.912 | 69.524 | 68.912 | 1.845 |  |
| fs_hot_lv_bcs | 0.63259 | 65.716 | 66.769 | 65.716 | 2.541 |  |
| sf_hot_lv_wcs | 0.62167 | 68.712 | 69.293 | 68.712 | 1.858 |  |
| sf_hot_lv_bcs | 0.63238 | 65.534 | 66.561 | 65.534 | 2.558 |  |
| fs_cold_lv_wcs | 0.6218 | 67.907 | 68.188 | 67.907 | 2.02 |  |
| sf_cold_lv_wcs | 0.62134 | 67.578 | 67.852 | 67.578 | 2.036 |  |
| ss_cold_hv_bcs | 0.70425 | 62.473 | 63.222 | 62.473 | 2.907 |  |
| ff_cold_hv_wcs | 0.69412 | 66.356 | 67.002 | 66.356 | 2.123 |  |
| fs_cold_hv_bcs | 0.70458 | 62.969 | 63.886 | 62.969 | 2.897 |  |
| sf_cold_hv_bcs | 0.70422 | 62.77 | 63.683 | 62.77 | 2.91 |  |

The rows on this bench, as signoff printed them:

    row ff2_pm, met on the schematic: 62.473 deg (at least 55) at ss_cold_hv_bcs; 17 values from 62.473 to 68.912
