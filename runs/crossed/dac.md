# dac over the corners

Made by `tclsh scripts/corners.tcl -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop hd3 noise span railstart bias dac comp` on 2026-12-20 06:04 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 2`.
Generated file; failures are recorded, not dropped.

| run | iu_ua | ibd_ua | vin_cm | vhi | dac_ratio_pct | unit_margin_mv | switch_margin_mv | dac_margin_mv | replica_margin_mv | yd_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.77367 | 10.04 | 0.67283 | 0.91041 | 0.17447 | 128.09 | 137.63 | 128.09 | -19.191 | -14.671 |  |
| slow_cold | 0.77012 | 10.004 | 0.63096 | 1.03 | 0.079172 | 187.15 | 110.43 | 110.43 | 25.36 | -6.0957 |  |
| slow_hot | 0.77134 | 10.02 | 0.63252 | 0.95998 | 0.071514 | 91.409 | 72.734 | 72.734 | 8.8412 | -6.3304 |  |
| fast_cold | 0.77598 | 10.06 | 0.71309 | 0.86121 | 0.27161 | 158.73 | 216.99 | 158.73 | -32.7 | -20.094 |  |
| ss_hot_lv_bcs | 0.772 | 10.027 | 0.64209 | 0.96008 | 0.084081 | 92.191 | 81.575 | 81.575 | 8.9048 | -7.1399 |  |
| ff_hot_lv_wcs | 0.77861 | 10.101 | 0.63339 | 0.7751 | 0.2087 | 53.917 | 105.45 | 53.917 | -44.835 | -16.366 |  |
| ff_hot_lv_bcs | 0.77728 | 10.081 | 0.64305 | 0.77471 | 0.23946 | 54.712 | 114.68 | 54.712 | -44.921 | -17.202 |  |
| fs_hot_lv_wcs | 0.77517 | 10.06 | 0.63348 | 0.82107 | 0.17388 | 63.857 | 95.925 | 63.857 | -33.497 | -13.985 |  |
| fs_hot_lv_bcs | 0.77477 | 10.052 | 0.6431 | 0.82092 | 0.19668 | 64.677 | 104.99 | 64.677 | -33.53 | -14.819 |  |
| sf_hot_lv_wcs | 0.77328 | 10.042 | 0.63276 | 0.91766 | 0.10258 | 85.417 | 75.742 | 75.742 | -10.001 | -8.9337 |  |
| sf_hot_lv_bcs | 0.77368 | 10.046 | 0.64232 | 0.91773 | 0.11719 | 86.239 | 84.576 | 84.576 | -9.9787 | -9.7634 |  |
| fs_cold_lv_wcs | 0.7719 | 10.019 | 0.63135 | 0.90371 | 0.16008 | 161.57 | 131.06 | 131.06 | -19.783 | -12.543 |  |
| sf_cold_lv_wcs | 0.77164 | 10.021 | 0.63107 | 0.99513 | 0.10706 | 183.8 | 110.88 | 110.88 | 3.797 | -8.2804 |  |
| ss_cold_hv_bcs | 0.77296 | 10.033 | 0.71253 | 1.0488 | 0.15256 | 208.14 | 172.22 | 172.22 | 9.2835 | -11.513 |  |
| ff_cold_hv_wcs | 0.77531 | 10.053 | 0.70365 | 0.86111 | 0.25438 | 158.15 | 208.06 | 158.15 | -32.716 | -19.511 |  |
| fs_cold_hv_bcs | 0.77476 | 10.047 | 0.71291 | 0.90743 | 0.24633 | 169.78 | 205.54 | 169.78 | -22.538 | -18.056 |  |
| sf_cold_hv_bcs | 0.77436 | 10.048 | 0.71266 | 1.0035 | 0.18514 | 195.94 | 181.6 | 181.6 | -3.0422 | -13.782 |  |

The rows on this bench, as signoff printed them:

    row dac_headroom, met on the schematic: 53.9169 mV (at least 50) at ff_hot_lv_wcs; 17 values from 53.917 to 181.6
