# ota_ol over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 02:38 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | gain_db | edge_gain_db | dc_gain_db | ugf | ugf_mhz | failure |
|---|---|---|---|---|---|---|---|
| typ | 0.66311 | 38.559 | 38.559 | 48.215 | 168040000.0 | 168.04 |  |
| slow_cold | 0.6215 | 39.957 | 39.957 | 51.352 | 239450000.0 | 239.45 |  |
| slow_hot | 0.62116 | 36.507 | 36.507 | 46.712 | 139500000.0 | 139.5 |  |
| fast_cold | 0.70469 | 40.738 | 40.738 | 49.785 | 213010000.0 | 213.01 |  |
| typ bw=1 | 0.66311 | 39.373 | 33.322 | 48.215 | 235620000.0 | 235.62 |  |
| typ bw=2 | 0.66311 | 39.692 | 27.069 | 48.215 | 313320000.0 | 313.32 |  |
| slow_cold bw=1 | 0.6215 | 40.936 | 34.382 | 51.352 | 304800000.0 | 304.8 |  |
| slow_cold bw=2 | 0.6215 | 41.342 | 28.16 | 51.352 | 332120000.0 | 332.12 |  |
| slow_hot bw=1 | 0.62116 | 37.589 | 31.128 | 46.712 | 197300000.0 | 197.3 |  |
| slow_hot bw=2 | 0.62116 | 38.023 | 24.809 | 46.712 | 255040000.0 | 255.03 |  |
| fast_cold bw=1 | 0.70469 | 41.334 | 35.727 | 49.785 | 296640000.0 | 296.64 |  |
| fast_cold bw=2 | 0.70469 | 41.569 | 29.601 | 49.785 | 395090000.0 | 395.09 |  |

The rows on this bench, as signoff printed them:

    row ol_gain, met on the schematic: 36.50718 dB (at least 30) at slow_hot; 4 values from 36.507 to 40.738
    row ol_gain_stretch, met on the schematic: 36.50718 dB (at least 36) at slow_hot; 4 values from 36.507 to 40.738
    row ota_gain_modes, missed on the schematic: 24.8091 dB (at least 30) at slow_hot bw=2; 8 values from 24.809 to 35.727, 4 outside
