# s1loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 08:40 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.67413 | 104.1 | 25.01 |  |
| slow_cold | 0.63162 | 104.72 | 30.12 |  |
| slow_hot | 0.63414 | 104.32 | 24.98 |  |
| fast_cold | 0.71411 | 103.95 | 25.04 |  |
| ss_hot_lv_bcs | 0.64376 | 97.928 | 21.88 |  |
| ff_hot_lv_wcs | 0.63573 | 113.08 | 21.84 |  |
| ff_hot_lv_bcs | 0.64538 | 105.54 | 19.16 |  |
| fs_hot_lv_wcs | 0.63549 | 106.61 | 25.05 |  |
| fs_hot_lv_bcs | 0.64517 | 100.24 | 21.79 |  |
| sf_hot_lv_wcs | 0.63467 | 108.94 | 22.87 |  |
| sf_hot_lv_bcs | 0.64426 | 101.92 | 20.07 |  |
| fs_cold_lv_wcs | 0.63217 | 106.27 | 30.56 |  |
| sf_cold_lv_wcs | 0.63186 | 106.57 | 28.66 |  |
| ss_cold_hv_bcs | 0.71325 | 100.3 | 26.44 |  |
| ff_cold_hv_wcs | 0.70466 | 109.13 | 29.41 |  |
| fs_cold_hv_bcs | 0.71377 | 101.95 | 26.61 |  |
| sf_cold_hv_bcs | 0.7135 | 101.98 | 25.06 |  |

The rows on this bench, as signoff printed them:

    row s1_cm_pm, met on the schematic: 97.928 deg (at least 55) at ss_hot_lv_bcs; 17 values from 97.928 to 113.08
