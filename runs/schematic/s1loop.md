# s1loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -schematic -out runs/schematic ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:23 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs_schematic --schematic`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ bw=0 | 0.663 | 111.75 | 24.06 |  |
| typ bw=1 | 0.663 | 111.91 | 23.65 |  |
| typ bw=2 | 0.663 | 111.65 | 23.29 |  |
| slow_cold bw=0 | 0.6214 | 111.82 | 31.09 |  |
| slow_cold bw=1 | 0.6214 | 112.15 | 30.67 |  |
| slow_cold bw=2 | 0.6214 | 112.28 | 30.12 |  |
| slow_hot bw=0 | 0.62101 | 111.33 | 25.97 |  |
| slow_hot bw=1 | 0.62101 | 111.68 | 25.54 |  |
| slow_hot bw=2 | 0.62101 | 111.63 | 25.05 |  |
| fast_cold bw=0 | 0.70461 | 111.16 | 21.85 |  |
| fast_cold bw=1 | 0.70461 | 111.11 | 21.51 |  |
| fast_cold bw=2 | 0.70461 | 110.79 | 21.31 |  |

The rows on this bench, as signoff printed them:

    row s1_cm_pm, met on the schematic: 110.791 deg (at least 55) at fast_cold bw=2; 12 values from 110.79 to 112.28
