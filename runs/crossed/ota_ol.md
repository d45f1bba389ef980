# ota_ol over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 08:40 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | gain_db | dc_gain_db | ugf | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ | 0.67413 | 37.39 | 47.458 | 158990000.0 | 158.99 |  |
| slow_cold | 0.63162 | 38.802 | 50.521 | 164360000.0 | 164.36 |  |
| slow_hot | 0.63414 | 35.333 | 45.948 | 128430000.0 | 128.43 |  |
| fast_cold | 0.71411 | 39.648 | 49.062 | 203680000.0 | 203.68 |  |
| ss_hot_lv_bcs | 0.64376 | 34.948 | 44.729 | 141140000.0 | 141.14 |  |
| ff_hot_lv_wcs | 0.63574 | 35.477 | 43.557 | 140700000.0 | 140.7 |  |
| ff_hot_lv_bcs | 0.64538 | 35.097 | 42.619 | 154250000.0 | 154.25 |  |
| fs_hot_lv_wcs | 0.6355 | 35.946 | 45.819 | 135790000.0 | 135.79 |  |
| fs_hot_lv_bcs | 0.64517 | 35.54 | 44.653 | 148990000.0 | 148.99 |  |
| sf_hot_lv_wcs | 0.63467 | 35.133 | 44.177 | 132520000.0 | 132.52 |  |
| sf_hot_lv_bcs | 0.64426 | 34.754 | 43.132 | 145630000.0 | 145.63 |  |
| fs_cold_lv_wcs | 0.63217 | 39.515 | 50.574 | 173860000.0 | 173.86 |  |
| sf_cold_lv_wcs | 0.63186 | 38.852 | 49.688 | 168470000.0 | 168.47 |  |
| ss_cold_hv_bcs | 0.71325 | 39.041 | 49.88 | 188060000.0 | 188.06 |  |
| ff_cold_hv_wcs | 0.70466 | 40.099 | 50.205 | 185010000.0 | 185.01 |  |
| fs_cold_hv_bcs | 0.71377 | 39.677 | 49.926 | 198280000.0 | 198.28 |  |
| sf_cold_hv_bcs | 0.7135 | 39.04 | 49.068 | 192630000.0 | 192.63 |  |

The rows on this bench, as signoff printed them:

    row ol_gain, met on the schematic: 34.75397 dB (at least 30) at sf_hot_lv_bcs; 17 values from 34.754 to 40.099
    row ol_gain_stretch, missed on the schematic: 34.75397 dB (at least 36) at sf_hot_lv_bcs; 17 values from 34.754 to 40.099, 8 outside
