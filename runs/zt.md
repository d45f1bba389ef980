# zt over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:33 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | zt_1mhz_dbohm | zt_5mhz_dbohm | zt_10mhz_dbohm | f3db | f3db_mhz | edge_ratio | failure |
|---|---|---|---|---|---|---|---|---|
| typ bw=0 | 0.663 | 71.959 | 70.966 | 68.835 | 9622000.0 | 9.622 | 0.96731 |  |
| typ bw=1 | 0.663 | 71.993 | 71.718 | 70.958 | 19276000.0 | 19.276 | 0.96891 |  |
| typ bw=2 | 0.663 | 72.002 | 71.926 | 71.697 | 37659000.0 | 37.659 | 0.94647 |  |
| slow_cold bw=0 | 0.6214 | 72.685 | 71.242 | 68.522 | 7741300.0 | 7.7413 | 0.77824 |  |
| slow_cold bw=1 | 0.6214 | 72.738 | 72.314 | 71.213 | 15388000.0 | 15.388 | 0.77347 |  |
| slow_cold bw=2 | 0.6214 | 72.752 | 72.644 | 72.319 | 30956000.0 | 30.956 | 0.77801 |  |
| slow_hot bw=0 | 0.62101 | 72.831 | 71.413 | 68.726 | 7828300.0 | 7.8283 | 0.78698 |  |
| slow_hot bw=1 | 0.62101 | 72.883 | 72.471 | 71.404 | 15671000.0 | 15.671 | 0.78772 |  |
| slow_hot bw=2 | 0.62101 | 72.896 | 72.781 | 72.452 | 30941000.0 | 30.941 | 0.77763 |  |
| fast_cold bw=0 | 0.70461 | 71.011 | 70.345 | 68.748 | 11980000.0 | 11.98 | 1.2044 |  |
| fast_cold bw=1 | 0.70461 | 71.033 | 70.857 | 70.337 | 23985000.0 | 23.985 | 1.2056 |  |
| fast_cold bw=2 | 0.70461 | 71.039 | 70.992 | 70.838 | 46573000.0 | 46.573 | 1.1705 |  |

The rows on this bench, as signoff printed them:

    row bandwidth, met: 0.773471 x nominal (at least 0.75, at most 1.25) at slow_cold bw=1; 12 values from 0.77347 to 1.2056
