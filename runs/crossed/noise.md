# noise over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 07:19 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | in_pa_c0 | vin_cm | zt_dbohm | in_pa_c32 | in_pa_c63 | in_pa | failure |
|---|---|---|---|---|---|---|---|
| typ | 4.4768 | 0.67413 | 71.019 | 4.3812 | 4.4779 | 4.4779 |  |
| slow_cold | 3.758 | 0.63162 | 71.403 | 3.6449 | 3.7592 | 3.7592 |  |
| slow_hot | 5.0345 | 0.63414 | 71.502 | 4.9776 | 5.0352 | 5.0352 |  |
| fast_cold | 3.869 | 0.71411 | 70.379 | 3.7029 | 3.8697 | 3.8697 |  |
| ss_hot_lv_bcs | 5.4211 | 0.64376 | 70.497 | 5.3402 | 5.4218 | 5.4218 |  |
| ff_hot_lv_wcs | 4.8185 | 0.63574 | 71.48 | 4.7556 | 4.8192 | 4.8192 |  |
| ff_hot_lv_bcs | 5.2026 | 0.64538 | 70.475 | 5.1178 | 5.2036 | 5.2036 |  |
| fs_hot_lv_wcs | 4.8906 | 0.6355 | 71.499 | 4.8336 | 4.8914 | 4.8914 |  |
| fs_hot_lv_bcs | 5.2693 | 0.64517 | 70.494 | 5.1884 | 5.2701 | 5.2701 |  |
| sf_hot_lv_wcs | 4.9707 | 0.63467 | 71.488 | 4.9107 | 4.9715 | 4.9715 |  |
| sf_hot_lv_bcs | 5.36 | 0.64426 | 70.482 | 5.2769 | 5.3609 | 5.3609 |  |
| fs_cold_lv_wcs | 3.6594 | 0.63217 | 71.402 | 3.5446 | 3.6607 | 3.6607 |  |
| sf_cold_lv_wcs | 3.7126 | 0.63186 | 71.399 | 3.5989 | 3.714 | 3.714 |  |
| ss_cold_hv_bcs | 4.0193 | 0.71325 | 70.386 | 3.8542 | 4.0198 | 4.0198 |  |
| ff_cold_hv_wcs | 3.5797 | 0.70466 | 71.399 | 3.4625 | 3.5812 | 3.5812 |  |
| fs_cold_hv_bcs | 3.9194 | 0.71377 | 70.384 | 3.7533 | 3.9199 | 3.9199 |  |
| sf_cold_hv_bcs | 3.9737 | 0.7135 | 70.381 | 3.8087 | 3.9743 | 3.9743 |  |

The rows on this bench, as signoff printed them:

    row noise, met on the schematic: 5.42175 pA/rtHz (at most 8) at ss_hot_lv_bcs; 17 values from 3.5812 to 5.4218
