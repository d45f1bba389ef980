# noise over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 08:40 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | in_pa_c0 | vin_cm | zt_dbohm | in_pa_c32 | in_pa_c63 | in_pa | failure |
|---|---|---|---|---|---|---|---|
| typ | 4.477 | 0.67413 | 71.019 | 4.3813 | 4.4779 | 4.4779 |  |
| slow_cold | 3.758 | 0.63162 | 71.403 | 3.6449 | 3.7591 | 3.7591 |  |
| slow_hot | 5.0346 | 0.63414 | 71.502 | 4.9777 | 5.0352 | 5.0352 |  |
| fast_cold | 3.8692 | 0.71411 | 70.379 | 3.7031 | 3.8698 | 3.8698 |  |
| ss_hot_lv_bcs | 5.4213 | 0.64376 | 70.497 | 5.3404 | 5.4219 | 5.4219 |  |
| ff_hot_lv_wcs | 4.8186 | 0.63574 | 71.48 | 4.7556 | 4.8193 | 4.8193 |  |
| ff_hot_lv_bcs | 5.2029 | 0.64538 | 70.474 | 5.118 | 5.2039 | 5.2039 |  |
| fs_hot_lv_wcs | 4.8907 | 0.6355 | 71.499 | 4.8336 | 4.8914 | 4.8914 |  |
| fs_hot_lv_bcs | 5.2695 | 0.64517 | 70.494 | 5.1886 | 5.2703 | 5.2703 |  |
| sf_hot_lv_wcs | 4.9708 | 0.63467 | 71.488 | 4.9107 | 4.9715 | 4.9715 |  |
| sf_hot_lv_bcs | 5.3603 | 0.64426 | 70.482 | 5.2771 | 5.3611 | 5.3611 |  |
| fs_cold_lv_wcs | 3.6595 | 0.63217 | 71.402 | 3.5446 | 3.6606 | 3.6606 |  |
| sf_cold_lv_wcs | 3.7127 | 0.63186 | 71.399 | 3.5989 | 3.7139 | 3.7139 |  |
| ss_cold_hv_bcs | 4.0195 | 0.71325 | 70.385 | 3.8543 | 4.02 | 4.02 |  |
| ff_cold_hv_wcs | 3.5798 | 0.70466 | 71.399 | 3.4626 | 3.5811 | 3.5811 |  |
| fs_cold_hv_bcs | 3.9195 | 0.71377 | 70.384 | 3.7534 | 3.92 | 3.92 |  |
| sf_cold_hv_bcs | 3.9739 | 0.7135 | 70.381 | 3.8089 | 3.9745 | 3.9745 |  |

The rows on this bench, as signoff printed them:

    row noise, met on the schematic: 5.4219 pA/rtHz (at most 8) at ss_hot_lv_bcs; 17 values from 3.5811 to 5.4219
