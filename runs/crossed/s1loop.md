# s1loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 07:19 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.67413 | 104.15 | 25.05 |  |
| slow_cold | 0.63162 | 104.74 | 30.19 |  |
| slow_hot | 0.63414 | 104.36 | 25.03 |  |
| fast_cold | 0.71411 | 104.01 | 25.08 |  |
| ss_hot_lv_bcs | 0.64376 | 98.002 | 21.91 |  |
| ff_hot_lv_wcs | 0.63573 | 113.12 | 21.89 |  |
| ff_hot_lv_bcs | 0.64538 | 105.6 | 19.19 |  |
| fs_hot_lv_wcs | 0.63549 | 106.65 | 25.1 |  |
| fs_hot_lv_bcs | 0.64517 | 100.31 | 21.83 |  |
| sf_hot_lv_wcs | 0.63467 | 108.98 | 22.92 |  |
| sf_hot_lv_bcs | 0.64426 | 101.98 | 20.1 |  |
| fs_cold_lv_wcs | 0.63217 | 106.3 | 30.63 |  |
| sf_cold_lv_wcs | 0.63186 | 106.59 | 28.72 |  |
| ss_cold_hv_bcs | 0.71325 | 100.36 | 26.49 |  |
| ff_cold_hv_wcs | 0.70466 | 109.16 | 29.48 |  |
| fs_cold_hv_bcs | 0.71377 | 102.02 | 26.66 |  |
| sf_cold_hv_bcs | 0.7135 | 102.04 | 25.1 |  |

The rows on this bench, as signoff printed them:

    row s1_cm_pm, met on the schematic: 98.002 deg (at least 55) at ss_hot_lv_bcs; 17 values from 98.002 to 113.12
