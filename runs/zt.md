# zt over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 02:38 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | zt_1mhz_dbohm | zt_5mhz_dbohm | zt_10mhz_dbohm | f3db | f3db_mhz | edge_ratio | failure |
|---|---|---|---|---|---|---|---|---|
| typ bw=0 | 0.66311 | 71.959 | 70.971 | 68.848 | 9648800.0 | 9.6488 | 0.97 |  |
| typ bw=1 | 0.66311 | 71.993 | 71.72 | 70.963 | 19306000.0 | 19.306 | 0.97042 |  |
| typ bw=2 | 0.66311 | 72.002 | 71.933 | 71.717 | 38765000.0 | 38.766 | 0.97428 |  |
| slow_cold bw=0 | 0.6215 | 72.685 | 71.248 | 68.534 | 7760000.0 | 7.76 | 0.78012 |  |
| slow_cold bw=1 | 0.6215 | 72.738 | 72.314 | 71.212 | 15374000.0 | 15.374 | 0.77279 |  |
| slow_cold bw=2 | 0.6215 | 72.752 | 72.651 | 72.343 | 31789000.0 | 31.789 | 0.79894 |  |
| slow_hot bw=0 | 0.62116 | 72.831 | 71.417 | 68.735 | 7841800.0 | 7.8418 | 0.78834 |  |
| slow_hot bw=1 | 0.62116 | 72.883 | 72.471 | 71.404 | 15659000.0 | 15.659 | 0.78713 |  |
| slow_hot bw=2 | 0.62116 | 72.896 | 72.789 | 72.476 | 31735000.0 | 31.735 | 0.79759 |  |
| fast_cold bw=0 | 0.70469 | 71.011 | 70.351 | 68.763 | 12031000.0 | 12.031 | 1.2094 |  |
| fast_cold bw=1 | 0.70469 | 71.033 | 70.859 | 70.344 | 24091000.0 | 24.091 | 1.2109 |  |
| fast_cold bw=2 | 0.70469 | 71.039 | 70.997 | 70.855 | 48160000.0 | 48.16 | 1.2104 |  |

The rows on this bench, as signoff printed them:

    row bandwidth, met on the schematic: 0.772785 x nominal (at least 0.75, at most 1.25) at slow_cold bw=1; 12 values from 0.77279 to 1.2109
