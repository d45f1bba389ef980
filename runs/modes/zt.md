# zt over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -out runs/modes zt loop cmloop hd3 noise ota_ol modes` on 2026-12-20 19:07 UTC, which ran `signoff sim signoff/britia.toml zt loop cmloop hd3 noise ota_ol modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | zt_1mhz_dbohm | zt_5mhz_dbohm | zt_10mhz_dbohm | f3db | f3db_mhz | edge_ratio | failure |
|---|---|---|---|---|---|---|---|---|
| typ bw=0 | 0.67725 | 71.959 | 70.972 | 68.849 | 9651400.0 | 9.6514 | 0.97027 |  |
| typ bw=1 | 0.67725 | 71.993 | 71.72 | 70.962 | 19302000.0 | 19.302 | 0.97021 |  |
| typ bw=2 | 0.67725 | 72.002 | 71.932 | 71.715 | 38613000.0 | 38.614 | 0.97046 |  |
| slow_cold bw=0 | 0.63365 | 72.687 | 71.27 | 68.576 | 7825200.0 | 7.8252 | 0.78667 |  |
| slow_cold bw=1 | 0.63365 | 72.739 | 72.323 | 71.237 | 15512000.0 | 15.512 | 0.7797 |  |
| slow_cold bw=2 | 0.63365 | 72.752 | 72.65 | 72.341 | 31721000.0 | 31.721 | 0.79724 |  |
| slow_hot bw=0 | 0.6379 | 72.831 | 71.421 | 68.743 | 7854300.0 | 7.8543 | 0.7896 |  |
| slow_hot bw=1 | 0.6379 | 72.883 | 72.472 | 71.407 | 15682000.0 | 15.682 | 0.78826 |  |
| slow_hot bw=2 | 0.6379 | 72.896 | 72.788 | 72.473 | 31619000.0 | 31.619 | 0.79468 |  |
| fast_cold bw=0 | 0.71661 | 71.011 | 70.351 | 68.762 | 12029000.0 | 12.03 | 1.2093 |  |
| fast_cold bw=1 | 0.71661 | 71.033 | 70.859 | 70.343 | 24074000.0 | 24.074 | 1.2101 |  |
| fast_cold bw=2 | 0.71662 | 71.039 | 70.997 | 70.853 | 47964000.0 | 47.964 | 1.2055 |  |

The rows on this bench, as signoff printed them:

    row bandwidth, met on the schematic: 0.779698 x nominal (at least 0.75, at most 1.25) at slow_cold bw=1; 12 values from 0.7797 to 1.2101
