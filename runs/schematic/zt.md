# zt over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -schematic -out runs/schematic ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:23 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs_schematic --schematic`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | zt_1mhz_dbohm | zt_5mhz_dbohm | zt_10mhz_dbohm | f3db | f3db_mhz | edge_ratio | failure |
|---|---|---|---|---|---|---|---|---|
| typ bw=0 | 0.663 | 71.959 | 70.975 | 68.865 | 9685600.0 | 9.6856 | 0.9737 |  |
| typ bw=1 | 0.663 | 71.993 | 71.722 | 70.983 | 19588000.0 | 19.587 | 0.98457 |  |
| typ bw=2 | 0.663 | 72.001 | 71.925 | 71.705 | 38550000.0 | 38.55 | 0.96887 |  |
| slow_cold bw=0 | 0.6214 | 72.685 | 71.258 | 68.562 | 7798900.0 | 7.7989 | 0.78403 |  |
| slow_cold bw=1 | 0.6214 | 72.738 | 72.322 | 71.252 | 15647000.0 | 15.647 | 0.78651 |  |
| slow_cold bw=2 | 0.6214 | 72.752 | 72.644 | 72.334 | 31858000.0 | 31.858 | 0.80068 |  |
| slow_hot bw=0 | 0.62101 | 72.831 | 71.426 | 68.758 | 7876300.0 | 7.8763 | 0.79181 |  |
| slow_hot bw=1 | 0.62101 | 72.883 | 72.477 | 71.439 | 15901000.0 | 15.901 | 0.79928 |  |
| slow_hot bw=2 | 0.62101 | 72.896 | 72.78 | 72.465 | 31595000.0 | 31.595 | 0.79408 |  |
| fast_cold bw=0 | 0.70461 | 71.011 | 70.352 | 68.772 | 12069000.0 | 12.069 | 1.2133 |  |
| fast_cold bw=1 | 0.70461 | 71.033 | 70.859 | 70.354 | 24425000.0 | 24.425 | 1.2277 |  |
| fast_cold bw=2 | 0.70461 | 71.038 | 70.991 | 70.842 | 47847000.0 | 47.847 | 1.2025 |  |

The rows on this bench, as signoff printed them:

    row bandwidth, met on the schematic: 1.22772 x nominal (at least 0.75, at most 1.25) at fast_cold bw=1; 12 values from 0.78403 to 1.2277
