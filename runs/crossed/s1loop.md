# s1loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 2 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-21 09:18 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 2 --out build/corners/runs_crossed`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ bw=0 | 0.663 | 105.15 | 26.32 |  |
| typ bw=1 | 0.663 | 105.4 | 25.41 |  |
| typ bw=2 | 0.663 | 104.66 | 24.65 |  |
| slow_cold bw=0 | 0.6214 | 104.98 | 31.97 |  |
| slow_cold bw=1 | 0.6214 | 105.58 | 31.14 |  |
| slow_cold bw=2 | 0.6214 | 105.71 | 30.07 |  |
| slow_hot bw=0 | 0.62101 | 105.02 | 26.45 |  |
| slow_hot bw=1 | 0.62101 | 105.61 | 25.6 |  |
| slow_hot bw=2 | 0.62101 | 105.31 | 24.67 |  |
| fast_cold bw=0 | 0.70461 | 105.23 | 26.12 |  |
| fast_cold bw=1 | 0.70461 | 105.03 | 25.24 |  |
| fast_cold bw=2 | 0.70461 | 104.06 | 24.71 |  |
| ss_hot_lv_bcs bw=0 | 0.63165 | 99.029 | 22.96 |  |
| ss_hot_lv_bcs bw=1 | 0.63165 | 98.717 | 22.27 |  |
| ss_hot_lv_bcs bw=2 | 0.63165 | 97.751 | 21.87 |  |
| ff_hot_lv_wcs bw=0 | 0.62248 | 115.29 | 22.33 |  |
| ff_hot_lv_wcs bw=1 | 0.62248 | 115.72 | 21.33 |  |
| ff_hot_lv_wcs bw=2 | 0.62248 | 115.04 | 20.49 |  |
| ff_hot_lv_bcs bw=0 | 0.6333 | 107.79 | 19.38 |  |
| ff_hot_lv_bcs bw=1 | 0.6333 | 107.16 | 18.74 |  |
| ff_hot_lv_bcs bw=2 | 0.6333 | 106.14 | 18.48 |  |
| fs_hot_lv_wcs bw=0 | 0.62176 | 107.65 | 26.38 |  |
| fs_hot_lv_wcs bw=1 | 0.62176 | 108.26 | 25.46 |  |
| fs_hot_lv_wcs bw=2 | 0.62176 | 107.9 | 24.48 |  |
| fs_hot_lv_bcs bw=0 | 0.63248 | 101.63 | 22.72 |  |
| fs_hot_lv_bcs bw=1 | 0.63248 | 101.27 | 21.99 |  |
| fs_hot_lv_bcs bw=2 | 0.63248 | 100.25 | 21.59 |  |
| sf_hot_lv_wcs bw=0 | 0.62151 | 110.53 | 23.85 |  |
| sf_hot_lv_wcs bw=1 | 0.62151 | 111.06 | 22.92 |  |
| sf_hot_lv_wcs bw=2 | 0.62151 | 110.53 | 22.05 |  |
| sf_hot_lv_bcs bw=0 | 0.63223 | 103.77 | 20.69 |  |
| sf_hot_lv_bcs bw=1 | 0.63223 | 103.28 | 20.03 |  |
| sf_hot_lv_bcs bw=2 | 0.63223 | 102.27 | 19.72 |  |
| fs_cold_lv_wcs bw=0 | 0.6217 | 106.78 | 32.38 |  |
| fs_cold_lv_wcs bw=1 | 0.6217 | 107.43 | 31.47 |  |
| fs_cold_lv_wcs bw=2 | 0.6217 | 107.44 | 30.31 |  |
| sf_cold_lv_wcs bw=0 | 0.62123 | 107.21 | 30.38 |  |
| sf_cold_lv_wcs bw=1 | 0.62123 | 107.85 | 29.47 |  |
| sf_cold_lv_wcs bw=2 | 0.62123 | 107.71 | 28.38 |  |
| ss_cold_hv_bcs bw=0 | 0.70419 | 101.22 | 27.87 |  |
| ss_cold_hv_bcs bw=1 | 0.70419 | 101.12 | 27.03 |  |
| ss_cold_hv_bcs bw=2 | 0.70419 | 100.23 | 26.44 |  |
| ff_cold_hv_wcs bw=0 | 0.69402 | 110.02 | 31.03 |  |
| ff_cold_hv_wcs bw=1 | 0.69402 | 110.7 | 30.02 |  |
| ff_cold_hv_wcs bw=2 | 0.69402 | 110.55 | 28.82 |  |
| fs_cold_hv_bcs bw=0 | 0.70452 | 102.98 | 27.95 |  |
| fs_cold_hv_bcs bw=1 | 0.70452 | 102.88 | 27.05 |  |
| fs_cold_hv_bcs bw=2 | 0.70452 | 101.95 | 26.45 |  |
| sf_cold_hv_bcs bw=0 | 0.70414 | 103.16 | 26.27 |  |
| sf_cold_hv_bcs bw=1 | 0.70414 | 102.98 | 25.43 |  |
| sf_cold_hv_bcs bw=2 | 0.70414 | 102.03 | 24.92 |  |

The rows on this bench, as signoff printed them:

    row s1_cm_pm, met: 97.751 deg (at least 55) at ss_hot_lv_bcs bw=2; 51 values from 97.751 to 115.72
