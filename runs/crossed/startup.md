# startup over the corners

Made by `tclsh scripts/corners.tcl -jobs 2 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-21 09:18 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 2 --out build/corners/runs_crossed`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | start_us | failure |
|---|---|---|---|
| typ ccm_scale=10 | 0.66299 | 2.216 |  |
| slow_cold ccm_scale=10 | 0.62139 | 2.556 |  |
| slow_hot ccm_scale=10 | 0.621 | 2.396 |  |
| fast_cold ccm_scale=10 | 0.70461 | 2.048 |  |
| ss_hot_lv_bcs ccm_scale=10 | 0.63165 | 1.884 |  |
| ff_hot_lv_wcs ccm_scale=10 | 0.62247 | 2.384 |  |
| ff_hot_lv_bcs ccm_scale=10 | 0.63329 | 1.854 |  |
| fs_hot_lv_wcs ccm_scale=10 | 0.62175 | 2.398 |  |
| fs_hot_lv_bcs ccm_scale=10 | 0.63248 | 1.876 |  |
| sf_hot_lv_wcs ccm_scale=10 | 0.6215 | 2.384 |  |
| sf_hot_lv_bcs ccm_scale=10 | 0.63223 | 1.864 |  |
| fs_cold_lv_wcs ccm_scale=10 | 0.62169 | 2.548 |  |
| sf_cold_lv_wcs ccm_scale=10 | 0.62122 | 2.548 |  |
| ss_cold_hv_bcs ccm_scale=10 | 0.70419 | 2.066 |  |
| ff_cold_hv_wcs ccm_scale=10 | 0.69401 | 2.624 |  |
| fs_cold_hv_bcs ccm_scale=10 | 0.70452 | 2.056 |  |
| sf_cold_hv_bcs ccm_scale=10 | 0.70414 | 2.052 |  |

The rows on this bench, as signoff printed them:

    row startup_ccm10, met: 2.624 us (at most 3) at ff_cold_hv_wcs ccm_scale=10; 17 values from 1.854 to 2.624
