# zt over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-20 20:29 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | zt_1mhz_dbohm | zt_5mhz_dbohm | zt_10mhz_dbohm | f3db | f3db_mhz | edge_ratio | failure |
|---|---|---|---|---|---|---|---|---|
| typ bw=0 | 0.66311 | 71.959 | 70.971 | 68.846 | 9645700.0 | 9.6457 | 0.96969 |  |
| typ bw=1 | 0.66311 | 71.993 | 71.72 | 70.961 | 19289000.0 | 19.289 | 0.96957 |  |
| typ bw=2 | 0.66311 | 72.002 | 71.932 | 71.715 | 38630000.0 | 38.63 | 0.97087 |  |
| slow_cold bw=0 | 0.6215 | 72.685 | 71.248 | 68.533 | 7758300.0 | 7.7584 | 0.77995 |  |
| slow_cold bw=1 | 0.6215 | 72.738 | 72.314 | 71.21 | 15366000.0 | 15.366 | 0.7724 |  |
| slow_cold bw=2 | 0.6215 | 72.752 | 72.65 | 72.341 | 31730000.0 | 31.73 | 0.79745 |  |
| slow_hot bw=0 | 0.62116 | 72.831 | 71.416 | 68.733 | 7839500.0 | 7.8395 | 0.78811 |  |
| slow_hot bw=1 | 0.62116 | 72.883 | 72.471 | 71.402 | 15647000.0 | 15.647 | 0.7865 |  |
| slow_hot bw=2 | 0.62116 | 72.896 | 72.788 | 72.473 | 31634000.0 | 31.634 | 0.79504 |  |
| fast_cold bw=0 | 0.70469 | 71.011 | 70.351 | 68.762 | 12027000.0 | 12.027 | 1.209 |  |
| fast_cold bw=1 | 0.70469 | 71.033 | 70.859 | 70.343 | 24068000.0 | 24.068 | 1.2098 |  |
| fast_cold bw=2 | 0.70469 | 71.039 | 70.997 | 70.853 | 47979000.0 | 47.979 | 1.2059 |  |

The rows on this bench, as signoff printed them:

    row bandwidth, met on the schematic: 0.772399 x nominal (at least 0.75, at most 1.25) at slow_cold bw=1; 12 values from 0.7724 to 1.2098
