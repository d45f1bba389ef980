# loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-21 03:13 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.66311 | 61.145 | 231.24 |  |
| slow_cold | 0.6215 | 57.575 | 242.8 |  |
| slow_hot | 0.62116 | 61.64 | 196.53 |  |
| fast_cold | 0.70469 | 59.522 | 276.5 |  |
| ss_hot_lv_bcs | 0.63178 | 61.172 | 191.59 |  |
| ff_hot_lv_wcs | 0.62261 | 61.855 | 214.95 |  |
| ff_hot_lv_bcs | 0.63342 | 61.282 | 208.66 |  |
| fs_hot_lv_wcs | 0.62187 | 61.133 | 207.43 |  |
| fs_hot_lv_bcs | 0.63259 | 60.568 | 201.71 |  |
| sf_hot_lv_wcs | 0.62167 | 62.862 | 203.69 |  |
| sf_hot_lv_bcs | 0.63238 | 62.304 | 198.01 |  |
| fs_cold_lv_wcs | 0.6218 | 58.109 | 263.37 |  |
| sf_cold_lv_wcs | 0.62135 | 61.187 | 260.19 |  |
| ss_cold_hv_bcs | 0.70425 | 58.914 | 256.2 |  |
| ff_cold_hv_wcs | 0.69412 | 60.251 | 284.26 |  |
| fs_cold_hv_bcs | 0.70458 | 58.53 | 269.25 |  |
| sf_cold_hv_bcs | 0.70422 | 60.54 | 263.3 |  |
| typ bw=1 | 0.66311 | 62.245 | 218.93 |  |
| typ bw=2 | 0.66311 | 64.353 | 197.59 |  |
| slow_cold bw=1 | 0.6215 | 60.36 | 229.28 |  |
| slow_cold bw=2 | 0.6215 | 65.307 | 220.49 |  |
| slow_hot bw=1 | 0.62116 | 62.842 | 185.87 |  |
| slow_hot bw=2 | 0.62116 | 66.256 | 170.09 |  |
| fast_cold bw=1 | 0.70469 | 60.591 | 261.45 |  |
| fast_cold bw=2 | 0.70469 | 61.834 | 234.18 |  |
| ss_hot_lv_bcs bw=1 | 0.63178 | 62.249 | 179.42 |  |
| ss_hot_lv_bcs bw=2 | 0.63178 | 64.484 | 160.73 |  |
| ff_hot_lv_wcs bw=1 | 0.62261 | 63.193 | 205.08 |  |
| ff_hot_lv_wcs bw=2 | 0.62261 | 65.202 | 186.21 |  |
| ff_hot_lv_bcs bw=1 | 0.63343 | 62.591 | 196.76 |  |
| ff_hot_lv_bcs bw=2 | 0.63343 | 63.677 | 175.67 |  |
| fs_hot_lv_wcs bw=1 | 0.62187 | 62.326 | 197.09 |  |
| fs_hot_lv_wcs bw=2 | 0.62187 | 64.98 | 179.48 |  |
| fs_hot_lv_bcs bw=1 | 0.63259 | 61.712 | 189.61 |  |
| fs_hot_lv_bcs bw=2 | 0.63259 | 63.335 | 169.54 |  |
| sf_hot_lv_wcs bw=1 | 0.62167 | 64.132 | 193.74 |  |
| sf_hot_lv_wcs bw=2 | 0.62168 | 66.382 | 175.72 |  |
| sf_hot_lv_bcs bw=1 | 0.63238 | 63.525 | 186.19 |  |
| sf_hot_lv_bcs bw=2 | 0.63238 | 64.72 | 165.93 |  |
| fs_cold_lv_wcs bw=1 | 0.6218 | 59.51 | 248.91 |  |
| fs_cold_lv_wcs bw=2 | 0.6218 | 63.938 | 232.35 |  |
| sf_cold_lv_wcs bw=1 | 0.62135 | 62.24 | 246.74 |  |
| sf_cold_lv_wcs bw=2 | 0.62135 | 65.485 | 226.02 |  |
| ss_cold_hv_bcs bw=1 | 0.70425 | 59.835 | 240.38 |  |
| ss_cold_hv_bcs bw=2 | 0.70425 | 62.665 | 216.97 |  |
| ff_cold_hv_wcs bw=1 | 0.69412 | 61.328 | 271.87 |  |
| ff_cold_hv_wcs bw=2 | 0.69413 | 63.283 | 247.78 |  |
| fs_cold_hv_bcs bw=1 | 0.70458 | 59.48 | 253.77 |  |
| fs_cold_hv_bcs bw=2 | 0.70458 | 61.567 | 228.19 |  |
| sf_cold_hv_bcs bw=1 | 0.70422 | 61.522 | 248.2 |  |
| sf_cold_hv_bcs bw=2 | 0.70422 | 62.96 | 221.99 |  |

The rows on this bench, as signoff printed them:

    row loop_pm, met on the schematic: 57.5752 deg (at least 55) at slow_cold; 17 values from 57.575 to 62.862
    row loop_pm_modes, met on the schematic: 59.4797 deg (at least 55) at fs_cold_hv_bcs bw=1; 34 values from 59.48 to 66.382
