# ota_ol over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -schematic -out runs/schematic ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:23 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs_schematic --schematic`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | gain_db | edge_gain_db | dc_gain_db | ugf | ugf_mhz | failure |
|---|---|---|---|---|---|---|---|
| typ | 0.663 | 39.844 | 39.844 | 48.215 | 191830000.0 | 191.83 |  |
| slow_cold | 0.6214 | 41.374 | 41.374 | 51.353 | 287430000.0 | 287.43 |  |
| slow_hot | 0.62101 | 37.909 | 37.909 | 46.714 | 161090000.0 | 161.09 |  |
| fast_cold | 0.70461 | 41.881 | 41.881 | 49.785 | 241530000.0 | 241.53 |  |
| typ bw=1 | 0.663 | 40.674 | 35.083 | 48.215 | 274950000.0 | 274.95 |  |
| typ bw=2 | 0.663 | 40.989 | 29.169 | 48.215 | 372230000.0 | 372.23 |  |
| slow_cold bw=1 | 0.6214 | 42.363 | 36.219 | 51.353 | 361310000.0 | 361.31 |  |
| slow_cold bw=2 | 0.6214 | 42.757 | 30.298 | 51.353 | 391250000.0 | 391.25 |  |
| slow_hot bw=1 | 0.62101 | 39.003 | 33.026 | 46.713 | 232740000.0 | 232.74 |  |
| slow_hot bw=2 | 0.62101 | 39.425 | 27.063 | 46.713 | 302700000.0 | 302.7 |  |
| fast_cold bw=1 | 0.70461 | 42.497 | 37.336 | 49.785 | 344330000.0 | 344.33 |  |
| fast_cold bw=2 | 0.70461 | 42.731 | 31.536 | 49.785 | 469660000.0 | 469.66 |  |

The rows on this bench, as signoff printed them:

    row ol_gain, met on the schematic: 37.90885 dB (at least 30) at slow_hot; 4 values from 37.909 to 41.881
    row ol_gain_stretch, met on the schematic: 37.90885 dB (at least 36) at slow_hot; 4 values from 37.909 to 41.881
    row ota_gain_modes, missed on the schematic: 27.06261 dB (at least 30) at slow_hot bw=2; 8 values from 27.063 to 37.336, 2 outside
