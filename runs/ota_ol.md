# ota_ol over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:33 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | gain_db | edge_gain_db | dc_gain_db | ugf | ugf_mhz | failure |
|---|---|---|---|---|---|---|---|
| typ | 0.663 | 38.535 | 38.535 | 48.215 | 167130000.0 | 167.13 |  |
| slow_cold | 0.6214 | 39.939 | 39.939 | 51.353 | 236550000.0 | 236.55 |  |
| slow_hot | 0.62101 | 36.484 | 36.484 | 46.713 | 139070000.0 | 139.07 |  |
| fast_cold | 0.70461 | 40.715 | 40.715 | 49.785 | 211420000.0 | 211.41 |  |
| typ bw=1 | 0.663 | 39.333 | 33.234 | 48.215 | 230200000.0 | 230.2 |  |
| typ bw=2 | 0.663 | 39.637 | 26.785 | 48.215 | 294710000.0 | 294.71 |  |
| slow_cold bw=1 | 0.6214 | 40.906 | 34.313 | 51.353 | 290900000.0 | 290.9 |  |
| slow_cold bw=2 | 0.6214 | 41.295 | 27.883 | 51.353 | 313200000.0 | 313.2 |  |
| slow_hot bw=1 | 0.62101 | 37.548 | 31.036 | 46.713 | 192770000.0 | 192.77 |  |
| slow_hot bw=2 | 0.62101 | 37.963 | 24.488 | 46.713 | 241020000.0 | 241.02 |  |
| fast_cold bw=1 | 0.70461 | 41.296 | 35.648 | 49.785 | 289090000.0 | 289.09 |  |
| fast_cold bw=2 | 0.70461 | 41.519 | 29.359 | 49.785 | 369900000.0 | 369.9 |  |

The rows on this bench, as signoff printed them:

    row ol_gain, met: 36.48413 dB (at least 30) at slow_hot; 4 values from 36.484 to 40.715
    row ol_gain_stretch, met: 36.48413 dB (at least 36) at slow_hot; 4 values from 36.484 to 40.715
    row ota_gain_modes, missed: 24.48813 dB (at least 30) at slow_hot bw=2; 8 values from 24.488 to 35.648, 4 outside
