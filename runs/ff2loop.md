# ff2loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:33 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_cm_deg | pm_dm_deg | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ bw=0 | 0.663 | 66.016 | 66.693 | 66.016 | 2.281 |  |
| typ bw=1 | 0.663 | 66.04 | 66.69 | 66.04 | 2.275 |  |
| typ bw=2 | 0.663 | 66.043 | 66.688 | 66.043 | 2.272 |  |
| slow_cold bw=0 | 0.6214 | 67.386 | 67.451 | 67.386 | 2.018 |  |
| slow_cold bw=1 | 0.6214 | 67.372 | 67.448 | 67.372 | 2.013 |  |
| slow_cold bw=2 | 0.6214 | 67.359 | 67.446 | 67.359 | 2.011 |  |
| slow_hot bw=0 | 0.62101 | 68.728 | 69.09 | 68.728 | 1.826 |  |
| slow_hot bw=1 | 0.62101 | 68.725 | 69.087 | 68.725 | 1.822 |  |
| slow_hot bw=2 | 0.62101 | 68.718 | 69.085 | 68.718 | 1.82 |  |
| fast_cold bw=0 | 0.70461 | 63.052 | 64.103 | 63.052 | 2.891 |  |
| fast_cold bw=1 | 0.70461 | 63.116 | 64.1 | 63.116 | 2.881 |  |
| fast_cold bw=2 | 0.70461 | 63.133 | 64.098 | 63.133 | 2.877 |  |

The rows on this bench, as signoff printed them:

    row ff2_pm, met: 63.052 deg (at least 55) at fast_cold bw=0; 12 values from 63.052 to 68.728
