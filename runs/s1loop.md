# s1loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:33 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ bw=0 | 0.663 | 105.15 | 26.32 |  |
| typ bw=1 | 0.663 | 105.4 | 25.41 |  |
| typ bw=2 | 0.663 | 104.66 | 24.65 |  |
| slow_cold bw=0 | 0.6214 | 104.98 | 31.97 |  |
| slow_cold bw=1 | 0.6214 | 105.58 | 31.14 |  |
| slow_cold bw=2 | 0.6214 | 105.71 | 30.07 |  |
| slow_hot bw=0 | 0.62101 | 105.02 | 26.45 |  |
| slow_hot bw=1 | 0.62101 | 105.61 | 25.6 |  |
| slow_hot bw=2 | 0.62101 | 105.31 | 24.67 |  |
| fast_cold bw=0 | 0.70461 | 105.23 | 26.12 |  |
| fast_cold bw=1 | 0.70461 | 105.03 | 25.24 |  |
| fast_cold bw=2 | 0.70461 | 104.06 | 24.71 |  |

The rows on this bench, as signoff printed them:

    row s1_cm_pm, met: 104.057 deg (at least 55) at fast_cold bw=2; 12 values from 104.06 to 105.71
