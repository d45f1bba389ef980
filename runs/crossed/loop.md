# loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 2 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-21 09:18 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 2 --out build/corners/runs_crossed`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.663 | 59.79 | 223.1 |  |
| slow_cold | 0.6214 | 55.691 | 232.55 |  |
| slow_hot | 0.62101 | 60.089 | 189.16 |  |
| fast_cold | 0.70461 | 58.313 | 267.47 |  |
| ss_hot_lv_bcs | 0.63165 | 59.643 | 184.61 |  |
| ff_hot_lv_wcs | 0.62248 | 60.657 | 207.81 |  |
| ff_hot_lv_bcs | 0.6333 | 60.076 | 201.83 |  |
| fs_hot_lv_wcs | 0.62176 | 59.744 | 200.03 |  |
| fs_hot_lv_bcs | 0.63248 | 59.196 | 194.75 |  |
| sf_hot_lv_wcs | 0.62151 | 61.551 | 196.65 |  |
| sf_hot_lv_bcs | 0.63223 | 60.995 | 191.3 |  |
| fs_cold_lv_wcs | 0.6217 | 56.501 | 253.45 |  |
| sf_cold_lv_wcs | 0.62123 | 59.742 | 250.68 |  |
| ss_cold_hv_bcs | 0.70419 | 57.394 | 246.8 |  |
| ff_cold_hv_wcs | 0.69402 | 59.056 | 275.04 |  |
| fs_cold_hv_bcs | 0.70452 | 57.172 | 260.03 |  |
| sf_cold_hv_bcs | 0.70414 | 59.24 | 254.31 |  |
| typ bw=1 | 0.663 | 60.453 | 208.13 |  |
| typ bw=2 | 0.663 | 62.07 | 186.71 |  |
| slow_cold bw=1 | 0.6214 | 58.273 | 217.63 |  |
| slow_cold bw=2 | 0.6214 | 63.024 | 207.99 |  |
| slow_hot bw=1 | 0.62101 | 60.988 | 176.69 |  |
| slow_hot bw=2 | 0.62101 | 64.029 | 160.71 |  |
| fast_cold bw=1 | 0.70461 | 58.832 | 248.73 |  |
| fast_cold bw=2 | 0.70461 | 59.511 | 221.53 |  |
| ss_hot_lv_bcs bw=1 | 0.63165 | 60.363 | 170.72 |  |
| ss_hot_lv_bcs bw=2 | 0.63165 | 62.128 | 152.37 |  |
| ff_hot_lv_wcs bw=1 | 0.62248 | 61.55 | 195.18 |  |
| ff_hot_lv_wcs bw=2 | 0.62248 | 63.098 | 175.97 |  |
| ff_hot_lv_bcs bw=1 | 0.6333 | 60.885 | 187.35 |  |
| ff_hot_lv_bcs bw=2 | 0.6333 | 61.441 | 166.51 |  |
| fs_hot_lv_wcs bw=1 | 0.62176 | 60.565 | 187.46 |  |
| fs_hot_lv_wcs bw=2 | 0.62176 | 62.8 | 169.63 |  |
| fs_hot_lv_bcs bw=1 | 0.63248 | 59.912 | 180.53 |  |
| fs_hot_lv_bcs bw=2 | 0.63248 | 61.029 | 160.75 |  |
| sf_hot_lv_wcs bw=1 | 0.62151 | 62.41 | 184.28 |  |
| sf_hot_lv_wcs bw=2 | 0.62151 | 64.211 | 166.03 |  |
| sf_hot_lv_bcs bw=1 | 0.63223 | 61.74 | 177.17 |  |
| sf_hot_lv_bcs bw=2 | 0.63223 | 62.416 | 157.27 |  |
| fs_cold_lv_wcs bw=1 | 0.6217 | 57.595 | 236.6 |  |
| fs_cold_lv_wcs bw=2 | 0.6217 | 61.689 | 219.33 |  |
| sf_cold_lv_wcs bw=1 | 0.62123 | 60.411 | 234.41 |  |
| sf_cold_lv_wcs bw=2 | 0.62123 | 63.225 | 213.18 |  |
| ss_cold_hv_bcs bw=1 | 0.70419 | 57.933 | 228.45 |  |
| ss_cold_hv_bcs bw=2 | 0.70419 | 60.279 | 205.17 |  |
| ff_cold_hv_wcs bw=1 | 0.69402 | 59.621 | 258.58 |  |
| ff_cold_hv_wcs bw=2 | 0.69402 | 61.079 | 233.78 |  |
| fs_cold_hv_bcs bw=1 | 0.70452 | 57.658 | 241.4 |  |
| fs_cold_hv_bcs bw=2 | 0.70452 | 59.218 | 215.89 |  |
| sf_cold_hv_bcs bw=1 | 0.70414 | 59.706 | 235.88 |  |
| sf_cold_hv_bcs bw=2 | 0.70414 | 60.596 | 209.89 |  |

The rows on this bench, as signoff printed them:

    row loop_pm, met: 55.691 deg (at least 55) at slow_cold; 17 values from 55.691 to 61.551
    row loop_pm_modes, met: 57.5954 deg (at least 55) at fs_cold_lv_wcs bw=1; 34 values from 57.595 to 64.211
