# loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-20 20:29 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.66311 | 61.402 | 237.9 |  |
| slow_cold | 0.6215 | 57.924 | 249.66 |  |
| slow_hot | 0.62116 | 61.898 | 202.31 |  |
| fast_cold | 0.70469 | 59.798 | 284.33 |  |
| typ bw=1 | 0.66311 | 62.503 | 225.72 |  |
| typ bw=2 | 0.66311 | 64.672 | 204.32 |  |
| slow_cold bw=1 | 0.6215 | 60.746 | 236.21 |  |
| slow_cold bw=2 | 0.6215 | 65.617 | 227.86 |  |
| slow_hot bw=1 | 0.62116 | 63.105 | 191.67 |  |
| slow_hot bw=2 | 0.62116 | 66.549 | 175.87 |  |
| fast_cold bw=1 | 0.70469 | 60.87 | 269.46 |  |
| fast_cold bw=2 | 0.70469 | 62.171 | 241.99 |  |

The rows on this bench, as signoff printed them:

    row loop_pm, met on the schematic: 57.9244 deg (at least 55) at slow_cold; 4 values from 57.924 to 61.898
    row loop_pm_modes, met on the schematic: 60.7462 deg (at least 55) at slow_cold bw=1; 8 values from 60.746 to 66.549
