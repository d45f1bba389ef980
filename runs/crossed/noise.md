# noise over the corners

Made by `tclsh scripts/corners.tcl -jobs 2 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-21 09:18 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 2 --out build/corners/runs_crossed`.
Generated file; failures are recorded, not dropped.

| run | in_pa_c0 | vin_cm | zt_dbohm | in_pa_c32 | in_pa_c63 | in_pa | failure |
|---|---|---|---|---|---|---|---|
| typ | 4.3207 | 0.663 | 70.966 | 4.2425 | 4.3202 | 4.3207 |  |
| slow_cold | 3.6497 | 0.6214 | 71.242 | 3.5568 | 3.6494 | 3.6497 |  |
| slow_hot | 4.8658 | 0.62101 | 71.413 | 4.8208 | 4.8661 | 4.8661 |  |
| fast_cold | 3.7356 | 0.70461 | 70.346 | 3.5977 | 3.7336 | 3.7356 |  |
| ss_hot_lv_bcs | 5.2211 | 0.63165 | 70.443 | 5.1563 | 5.2206 | 5.2211 |  |
| ff_hot_lv_wcs | 4.662 | 0.62248 | 71.422 | 4.6113 | 4.6634 | 4.6634 |  |
| ff_hot_lv_bcs | 5.0217 | 0.6333 | 70.44 | 4.9526 | 5.0221 | 5.0221 |  |
| fs_hot_lv_wcs | 4.7302 | 0.62176 | 71.428 | 4.6849 | 4.7306 | 4.7306 |  |
| fs_hot_lv_bcs | 5.082 | 0.63248 | 70.451 | 5.0168 | 5.0815 | 5.082 |  |
| sf_hot_lv_wcs | 4.8012 | 0.62151 | 71.424 | 4.7532 | 4.8022 | 4.8022 |  |
| sf_hot_lv_bcs | 5.1634 | 0.63223 | 70.444 | 5.0962 | 5.1634 | 5.1634 |  |
| fs_cold_lv_wcs | 3.5459 | 0.6217 | 71.303 | 3.4506 | 3.5455 | 3.5459 |  |
| sf_cold_lv_wcs | 3.5895 | 0.62123 | 71.324 | 3.495 | 3.5891 | 3.5895 |  |
| ss_cold_hv_bcs | 3.8723 | 0.70419 | 70.334 | 3.7364 | 3.8704 | 3.8723 |  |
| ff_cold_hv_wcs | 3.4669 | 0.69402 | 71.343 | 3.369 | 3.4665 | 3.4669 |  |
| fs_cold_hv_bcs | 3.7809 | 0.70452 | 70.342 | 3.6437 | 3.779 | 3.7809 |  |
| sf_cold_hv_bcs | 3.8294 | 0.70414 | 70.344 | 3.6931 | 3.8275 | 3.8294 |  |
| typ bw=1 | 4.2675 | 0.663 | 71.718 | 4.1878 | 4.2665 | 4.2675 |  |
| typ bw=2 | 4.2509 | 0.663 | 71.926 | 4.1705 | 4.2495 | 4.2509 |  |
| slow_cold bw=1 | 3.5827 | 0.6214 | 72.314 | 3.4876 | 3.5818 | 3.5827 |  |
| slow_cold bw=2 | 3.5597 | 0.6214 | 72.644 | 3.4635 | 3.5583 | 3.5597 |  |
| slow_hot bw=1 | 4.7827 | 0.62101 | 72.471 | 4.7365 | 4.7827 | 4.7827 |  |
| slow_hot bw=2 | 4.7572 | 0.62101 | 72.781 | 4.7104 | 4.7569 | 4.7572 |  |
| fast_cold bw=1 | 3.7031 | 0.70461 | 70.857 | 3.5634 | 3.7005 | 3.7031 |  |
| fast_cold bw=2 | 3.6926 | 0.70461 | 70.992 | 3.552 | 3.6896 | 3.6926 |  |
| ss_hot_lv_bcs bw=1 | 5.164 | 0.63165 | 70.983 | 5.0981 | 5.1633 | 5.164 |  |
| ss_hot_lv_bcs bw=2 | 5.1457 | 0.63165 | 71.13 | 5.0792 | 5.1446 | 5.1457 |  |
| ff_hot_lv_wcs bw=1 | 4.5867 | 0.62248 | 72.462 | 4.5347 | 4.5879 | 4.5879 |  |
| ff_hot_lv_wcs bw=2 | 4.5645 | 0.62248 | 72.76 | 4.5118 | 4.5652 | 4.5652 |  |
| ff_hot_lv_bcs bw=1 | 4.9696 | 0.6333 | 70.968 | 4.8993 | 4.9697 | 4.9697 |  |
| ff_hot_lv_bcs bw=2 | 4.9532 | 0.6333 | 71.108 | 4.8823 | 4.9529 | 4.9532 |  |
| fs_hot_lv_wcs bw=1 | 4.6533 | 0.62176 | 72.476 | 4.6068 | 4.6534 | 4.6534 |  |
| fs_hot_lv_wcs bw=2 | 4.6301 | 0.62176 | 72.779 | 4.583 | 4.6298 | 4.6301 |  |
| fs_hot_lv_bcs bw=1 | 5.0287 | 0.63248 | 70.984 | 4.9624 | 5.028 | 5.0287 |  |
| fs_hot_lv_bcs bw=2 | 5.0118 | 0.63248 | 71.127 | 4.9449 | 5.0107 | 5.0118 |  |
| sf_hot_lv_wcs bw=1 | 4.7228 | 0.62151 | 72.466 | 4.6735 | 4.7235 | 4.7235 |  |
| sf_hot_lv_wcs bw=2 | 4.6997 | 0.62151 | 72.767 | 4.6496 | 4.6999 | 4.6999 |  |
| sf_hot_lv_bcs bw=1 | 5.1093 | 0.63223 | 70.974 | 5.0409 | 5.109 | 5.1093 |  |
| sf_hot_lv_bcs bw=2 | 5.0923 | 0.63223 | 71.115 | 5.0233 | 5.0917 | 5.0923 |  |
| fs_cold_lv_wcs bw=1 | 3.4916 | 0.6217 | 72.338 | 3.3943 | 3.4905 | 3.4916 |  |
| fs_cold_lv_wcs bw=2 | 3.4741 | 0.6217 | 72.643 | 3.3759 | 3.4725 | 3.4741 |  |
| sf_cold_lv_wcs bw=1 | 3.5372 | 0.62123 | 72.344 | 3.4408 | 3.5362 | 3.5372 |  |
| sf_cold_lv_wcs bw=2 | 3.5209 | 0.62123 | 72.64 | 3.4236 | 3.5194 | 3.5209 |  |
| ss_cold_hv_bcs bw=1 | 3.8354 | 0.70419 | 70.856 | 3.6976 | 3.833 | 3.8354 |  |
| ss_cold_hv_bcs bw=2 | 3.823 | 0.70419 | 70.998 | 3.6844 | 3.8204 | 3.823 |  |
| ff_cold_hv_wcs bw=1 | 3.4203 | 0.69402 | 72.352 | 3.3206 | 3.4191 | 3.4203 |  |
| ff_cold_hv_wcs bw=2 | 3.406 | 0.69402 | 72.64 | 3.3055 | 3.4043 | 3.406 |  |
| fs_cold_hv_bcs bw=1 | 3.7468 | 0.70452 | 70.858 | 3.6078 | 3.7444 | 3.7468 |  |
| fs_cold_hv_bcs bw=2 | 3.7356 | 0.70452 | 70.997 | 3.5957 | 3.7328 | 3.7356 |  |
| sf_cold_hv_bcs bw=1 | 3.7951 | 0.70414 | 70.857 | 3.6569 | 3.7927 | 3.7951 |  |
| sf_cold_hv_bcs bw=2 | 3.784 | 0.70414 | 70.993 | 3.645 | 3.7812 | 3.784 |  |

The rows on this bench, as signoff printed them:

    row noise, met: 5.22108 pA/rtHz (at most 8) at ss_hot_lv_bcs; 17 values from 3.4669 to 5.2211
    row noise_modes, met: 5.16403 pA/rtHz (at most 8) at ss_hot_lv_bcs bw=1; 34 values from 3.406 to 5.164
