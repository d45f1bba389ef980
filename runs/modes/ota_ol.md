# ota_ol over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -out runs/modes zt loop cmloop hd3 noise ota_ol modes` on 2026-12-20 19:07 UTC, which ran `signoff sim signoff/britia.toml zt loop cmloop hd3 noise ota_ol modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | gain_db | edge_gain_db | dc_gain_db | ugf | ugf_mhz | failure |
|---|---|---|---|---|---|---|---|
| typ | 0.67725 | 38.719 | 38.719 | 48.193 | 170140000.0 | 170.14 |  |
| slow_cold | 0.63365 | 40.169 | 40.169 | 51.334 | 223290000.0 | 223.29 |  |
| slow_hot | 0.6379 | 36.683 | 36.683 | 46.681 | 140470000.0 | 140.47 |  |
| fast_cold | 0.71661 | 40.884 | 40.884 | 49.771 | 215740000.0 | 215.74 |  |
| typ bw=1 | 0.67725 | 39.532 | 33.532 | 48.193 | 238660000.0 | 238.66 |  |
| typ bw=2 | 0.67725 | 39.85 | 27.305 | 48.193 | 318410000.0 | 318.41 |  |
| slow_cold bw=1 | 0.63365 | 41.131 | 34.636 | 51.334 | 300550000.0 | 300.55 |  |
| slow_cold bw=2 | 0.63365 | 41.524 | 28.406 | 51.334 | 337330000.0 | 337.33 |  |
| slow_hot bw=1 | 0.6379 | 37.761 | 31.354 | 46.681 | 198550000.0 | 198.55 |  |
| slow_hot bw=2 | 0.6379 | 38.19 | 25.054 | 46.681 | 259190000.0 | 259.19 |  |
| fast_cold bw=1 | 0.71661 | 41.481 | 35.925 | 49.771 | 300790000.0 | 300.79 |  |
| fast_cold bw=2 | 0.71662 | 41.715 | 29.827 | 49.771 | 401680000.0 | 401.68 |  |

The rows on this bench, as signoff printed them:

    row ol_gain, met on the schematic: 36.68321 dB (at least 30) at slow_hot; 4 values from 36.683 to 40.884
    row ol_gain_stretch, met on the schematic: 36.68321 dB (at least 36) at slow_hot; 4 values from 36.683 to 40.884
    row ota_gain_modes, missed on the schematic: 25.05413 dB (at least 30) at slow_hot bw=2; 8 values from 25.054 to 35.925, 4 outside
