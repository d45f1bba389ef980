# startup over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-21 03:13 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | start_us | failure |
|---|---|---|---|
| typ ccm_scale=10 | 0.66311 | 2.204 |  |
| slow_cold ccm_scale=10 | 0.62149 | 2.54 |  |
| slow_hot ccm_scale=10 | 0.62115 | 2.386 |  |
| fast_cold ccm_scale=10 | 0.70469 | 2.032 |  |
| ss_hot_lv_bcs ccm_scale=10 | 0.63178 | 1.874 |  |
| ff_hot_lv_wcs ccm_scale=10 | 0.6226 | 2.378 |  |
| ff_hot_lv_bcs ccm_scale=10 | 0.63342 | 1.848 |  |
| fs_hot_lv_wcs ccm_scale=10 | 0.62186 | 2.398 |  |
| fs_hot_lv_bcs ccm_scale=10 | 0.63258 | 1.874 |  |
| sf_hot_lv_wcs ccm_scale=10 | 0.62166 | 2.374 |  |
| sf_hot_lv_bcs ccm_scale=10 | 0.63238 | 1.854 |  |
| fs_cold_lv_wcs ccm_scale=10 | 0.62179 | 2.536 |  |
| sf_cold_lv_wcs ccm_scale=10 | 0.62134 | 2.534 |  |
| ss_cold_hv_bcs ccm_scale=10 | 0.70425 | 2.048 |  |
| ff_cold_hv_wcs ccm_scale=10 | 0.69411 | 2.61 |  |
| fs_cold_hv_bcs ccm_scale=10 | 0.70458 | 2.04 |  |
| sf_cold_hv_bcs ccm_scale=10 | 0.70422 | 2.038 |  |

The rows on this bench, as signoff printed them:

    row startup_ccm10, met on the schematic: 2.61 us (at most 3) at ff_cold_hv_wcs ccm_scale=10; 17 values from 1.848 to 2.61
