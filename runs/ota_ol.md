# ota_ol over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-20 20:29 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | gain_db | edge_gain_db | dc_gain_db | ugf | ugf_mhz | failure |
|---|---|---|---|---|---|---|---|
| typ | 0.66311 | 38.693 | 38.693 | 48.215 | 169820000.0 | 169.82 |  |
| slow_cold | 0.6215 | 40.101 | 40.101 | 51.352 | 243140000.0 | 243.14 |  |
| slow_hot | 0.62116 | 36.645 | 36.645 | 46.712 | 140960000.0 | 140.96 |  |
| fast_cold | 0.70469 | 40.866 | 40.866 | 49.785 | 215250000.0 | 215.25 |  |
| typ bw=1 | 0.66311 | 39.509 | 33.492 | 48.215 | 238450000.0 | 238.45 |  |
| typ bw=2 | 0.66311 | 39.829 | 27.261 | 48.215 | 317670000.0 | 317.67 |  |
| slow_cold bw=1 | 0.6215 | 41.083 | 34.555 | 51.352 | 309090000.0 | 309.09 |  |
| slow_cold bw=2 | 0.6215 | 41.489 | 28.353 | 51.352 | 336460000.0 | 336.46 |  |
| slow_hot bw=1 | 0.62116 | 37.729 | 31.299 | 46.712 | 199700000.0 | 199.7 |  |
| slow_hot bw=2 | 0.62116 | 38.163 | 25.001 | 46.712 | 258480000.0 | 258.48 |  |
| fast_cold bw=1 | 0.70469 | 41.464 | 35.895 | 49.785 | 300240000.0 | 300.24 |  |
| fast_cold bw=2 | 0.70469 | 41.699 | 29.793 | 49.785 | 400890000.0 | 400.89 |  |

The rows on this bench, as signoff printed them:

    row ol_gain, met on the schematic: 36.64464 dB (at least 30) at slow_hot; 4 values from 36.645 to 40.866
    row ol_gain_stretch, met on the schematic: 36.64464 dB (at least 36) at slow_hot; 4 values from 36.645 to 40.866
    row ota_gain_modes, missed on the schematic: 25.00104 dB (at least 30) at slow_hot bw=2; 8 values from 25.001 to 35.895, 4 outside
