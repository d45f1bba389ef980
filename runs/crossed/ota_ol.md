# ota_ol over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 07:19 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | gain_db | dc_gain_db | ugf | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ | 0.67413 | 37.399 | 47.458 | 158990000.0 | 158.99 |  |
| slow_cold | 0.63162 | 38.811 | 50.521 | 164370000.0 | 164.37 |  |
| slow_hot | 0.63414 | 35.342 | 45.948 | 128440000.0 | 128.44 |  |
| fast_cold | 0.71411 | 39.655 | 49.062 | 203690000.0 | 203.69 |  |
| ss_hot_lv_bcs | 0.64376 | 34.956 | 44.729 | 141150000.0 | 141.15 |  |
| ff_hot_lv_wcs | 0.63574 | 35.485 | 43.557 | 140710000.0 | 140.71 |  |
| ff_hot_lv_bcs | 0.64538 | 35.104 | 42.619 | 154260000.0 | 154.26 |  |
| fs_hot_lv_wcs | 0.6355 | 35.954 | 45.819 | 135800000.0 | 135.79 |  |
| fs_hot_lv_bcs | 0.64517 | 35.548 | 44.653 | 149000000.0 | 149 |  |
| sf_hot_lv_wcs | 0.63467 | 35.141 | 44.177 | 132530000.0 | 132.53 |  |
| sf_hot_lv_bcs | 0.64426 | 34.761 | 43.132 | 145640000.0 | 145.64 |  |
| fs_cold_lv_wcs | 0.63217 | 39.524 | 50.574 | 173860000.0 | 173.87 |  |
| sf_cold_lv_wcs | 0.63186 | 38.861 | 49.688 | 168470000.0 | 168.47 |  |
| ss_cold_hv_bcs | 0.71325 | 39.049 | 49.88 | 188070000.0 | 188.07 |  |
| ff_cold_hv_wcs | 0.70466 | 40.108 | 50.205 | 185020000.0 | 185.02 |  |
| fs_cold_hv_bcs | 0.71377 | 39.685 | 49.926 | 198290000.0 | 198.29 |  |
| sf_cold_hv_bcs | 0.7135 | 39.048 | 49.068 | 192640000.0 | 192.64 |  |

The rows on this bench, as signoff printed them:

    row ol_gain, met on the schematic: 34.76097 dB (at least 30) at sf_hot_lv_bcs; 17 values from 34.761 to 40.108
    row ol_gain_stretch, missed on the schematic: 34.76097 dB (at least 36) at sf_hot_lv_bcs; 17 values from 34.761 to 40.108, 8 outside
