# loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:33 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.663 | 59.79 | 223.1 |  |
| slow_cold | 0.6214 | 55.691 | 232.55 |  |
| slow_hot | 0.62101 | 60.089 | 189.16 |  |
| fast_cold | 0.70461 | 58.313 | 267.47 |  |
| typ bw=1 | 0.663 | 60.453 | 208.13 |  |
| typ bw=2 | 0.663 | 62.07 | 186.71 |  |
| slow_cold bw=1 | 0.6214 | 58.273 | 217.63 |  |
| slow_cold bw=2 | 0.6214 | 63.024 | 207.99 |  |
| slow_hot bw=1 | 0.62101 | 60.988 | 176.69 |  |
| slow_hot bw=2 | 0.62101 | 64.029 | 160.71 |  |
| fast_cold bw=1 | 0.70461 | 58.832 | 248.73 |  |
| fast_cold bw=2 | 0.70461 | 59.511 | 221.53 |  |

The rows on this bench, as signoff printed them:

    row loop_pm, met: 55.691 deg (at least 55) at slow_cold; 4 values from 55.691 to 60.089
    row loop_pm_modes, met: 58.2728 deg (at least 55) at slow_cold bw=1; 8 values from 58.273 to 64.029
