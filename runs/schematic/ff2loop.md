# ff2loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -schematic -out runs/schematic ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:23 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs_schematic --schematic`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_cm_deg | pm_dm_deg | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ bw=0 | 0.663 | 65.857 | 67.236 | 65.857 | 2.525 |  |
| typ bw=1 | 0.663 | 65.943 | 67.233 | 65.943 | 2.515 |  |
| typ bw=2 | 0.663 | 65.968 | 67.23 | 65.968 | 2.511 |  |
| slow_cold bw=0 | 0.6214 | 67.375 | 67.979 | 67.375 | 2.227 |  |
| slow_cold bw=1 | 0.6214 | 67.401 | 67.975 | 67.401 | 2.219 |  |
| slow_cold bw=2 | 0.6214 | 67.403 | 67.973 | 67.403 | 2.216 |  |
| slow_hot bw=0 | 0.62101 | 68.726 | 69.581 | 68.726 | 2.006 |  |
| slow_hot bw=1 | 0.62101 | 68.758 | 69.577 | 68.758 | 2 |  |
| slow_hot bw=2 | 0.62101 | 68.764 | 69.575 | 68.764 | 1.997 |  |
| fast_cold bw=0 | 0.70461 | 62.757 | 64.738 | 62.757 | 3.223 |  |
| fast_cold bw=1 | 0.70461 | 62.912 | 64.735 | 62.912 | 3.209 |  |
| fast_cold bw=2 | 0.70461 | 62.965 | 64.733 | 62.965 | 3.203 |  |

The rows on this bench, as signoff printed them:

    row ff2_pm, met on the schematic: 62.757 deg (at least 55) at fast_cold bw=0; 12 values from 62.757 to 68.764
