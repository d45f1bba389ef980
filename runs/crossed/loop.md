# loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-20 20:52 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.66311 | 61.402 | 237.9 |  |
| slow_cold | 0.6215 | 57.924 | 249.66 |  |
| slow_hot | 0.62116 | 61.898 | 202.31 |  |
| fast_cold | 0.70469 | 59.798 | 284.33 |  |
| ss_hot_lv_bcs | 0.63178 | 61.444 | 197.31 |  |
| ff_hot_lv_wcs | 0.62261 | 62.074 | 221.06 |  |
| ff_hot_lv_bcs | 0.63342 | 61.521 | 214.72 |  |
| fs_hot_lv_wcs | 0.62187 | 61.37 | 213.44 |  |
| fs_hot_lv_bcs | 0.63259 | 60.828 | 207.71 |  |
| sf_hot_lv_wcs | 0.62167 | 63.094 | 209.57 |  |
| sf_hot_lv_bcs | 0.63238 | 62.563 | 203.92 |  |
| fs_cold_lv_wcs | 0.6218 | 58.391 | 270.92 |  |
| sf_cold_lv_wcs | 0.62135 | 61.452 | 267.56 |  |
| ss_cold_hv_bcs | 0.70425 | 59.206 | 263.62 |  |
| ff_cold_hv_wcs | 0.69412 | 60.519 | 292.3 |  |
| fs_cold_hv_bcs | 0.70458 | 58.815 | 277.07 |  |
| sf_cold_hv_bcs | 0.70422 | 60.829 | 270.96 |  |
| typ bw=1 | 0.66311 | 62.503 | 225.72 |  |
| typ bw=2 | 0.66311 | 64.672 | 204.32 |  |
| slow_cold bw=1 | 0.6215 | 60.746 | 236.21 |  |
| slow_cold bw=2 | 0.6215 | 65.617 | 227.86 |  |
| slow_hot bw=1 | 0.62116 | 63.105 | 191.67 |  |
| slow_hot bw=2 | 0.62116 | 66.549 | 175.87 |  |
| fast_cold bw=1 | 0.70469 | 60.87 | 269.46 |  |
| fast_cold bw=2 | 0.70469 | 62.171 | 241.99 |  |
| ss_hot_lv_bcs bw=1 | 0.63178 | 62.533 | 185.16 |  |
| ss_hot_lv_bcs bw=2 | 0.63178 | 64.863 | 166.28 |  |
| ff_hot_lv_wcs bw=1 | 0.62261 | 63.393 | 211.24 |  |
| ff_hot_lv_wcs bw=2 | 0.62261 | 65.443 | 192.4 |  |
| ff_hot_lv_bcs bw=1 | 0.63343 | 62.83 | 202.92 |  |
| ff_hot_lv_bcs bw=2 | 0.63343 | 63.995 | 181.62 |  |
| fs_hot_lv_wcs bw=1 | 0.62187 | 62.565 | 203.22 |  |
| fs_hot_lv_wcs bw=2 | 0.62187 | 65.255 | 185.54 |  |
| fs_hot_lv_bcs bw=1 | 0.63259 | 61.979 | 195.67 |  |
| fs_hot_lv_bcs bw=2 | 0.63259 | 63.691 | 175.37 |  |
| sf_hot_lv_wcs bw=1 | 0.62167 | 64.35 | 199.67 |  |
| sf_hot_lv_wcs bw=2 | 0.62168 | 66.648 | 181.66 |  |
| sf_hot_lv_bcs bw=1 | 0.63238 | 63.783 | 192.13 |  |
| sf_hot_lv_bcs bw=2 | 0.63238 | 65.07 | 171.65 |  |
| fs_cold_lv_wcs bw=1 | 0.6218 | 59.815 | 256.47 |  |
| fs_cold_lv_wcs bw=2 | 0.6218 | 64.224 | 240.01 |  |
| sf_cold_lv_wcs bw=1 | 0.62135 | 62.509 | 254.22 |  |
| sf_cold_lv_wcs bw=2 | 0.62135 | 65.78 | 233.54 |  |
| ss_cold_hv_bcs bw=1 | 0.70425 | 60.136 | 247.82 |  |
| ss_cold_hv_bcs bw=2 | 0.70425 | 63.02 | 224.21 |  |
| ff_cold_hv_wcs bw=1 | 0.69413 | 61.585 | 279.97 |  |
| ff_cold_hv_wcs bw=2 | 0.69413 | 63.565 | 255.86 |  |
| fs_cold_hv_bcs bw=1 | 0.70458 | 59.767 | 261.66 |  |
| fs_cold_hv_bcs bw=2 | 0.70458 | 61.908 | 235.8 |  |
| sf_cold_hv_bcs bw=1 | 0.70422 | 61.812 | 255.94 |  |
| sf_cold_hv_bcs bw=2 | 0.70422 | 63.317 | 229.5 |  |

The rows on this bench, as signoff printed them:

    row loop_pm, met on the schematic: 57.9244 deg (at least 55) at slow_cold; 17 values from 57.924 to 63.094
    row loop_pm_modes, met on the schematic: 59.7675 deg (at least 55) at fs_cold_hv_bcs bw=1; 34 values from 59.767 to 66.648
