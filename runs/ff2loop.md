# ff2loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 02:38 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_cm_deg | pm_dm_deg | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ bw=0 | 0.66311 | 66.067 | 66.696 | 66.067 | 2.28 |  |
| typ bw=1 | 0.66311 | 66.088 | 66.693 | 66.088 | 2.274 |  |
| typ bw=2 | 0.66311 | 66.089 | 66.691 | 66.089 | 2.271 |  |
| slow_cold bw=0 | 0.6215 | 67.412 | 67.449 | 67.412 | 2.017 |  |
| slow_cold bw=1 | 0.6215 | 67.397 | 67.445 | 67.397 | 2.012 |  |
| slow_cold bw=2 | 0.6215 | 67.383 | 67.444 | 67.383 | 2.01 |  |
| slow_hot bw=0 | 0.62116 | 68.758 | 69.09 | 68.758 | 1.826 |  |
| slow_hot bw=1 | 0.62116 | 68.754 | 69.087 | 68.754 | 1.821 |  |
| slow_hot bw=2 | 0.62116 | 68.746 | 69.085 | 68.746 | 1.82 |  |
| fast_cold bw=0 | 0.70469 | 63.115 | 64.108 | 63.115 | 2.89 |  |
| fast_cold bw=1 | 0.70469 | 63.175 | 64.105 | 63.175 | 2.88 |  |
| fast_cold bw=2 | 0.70469 | 63.191 | 64.103 | 63.191 | 2.876 |  |

The rows on this bench, as signoff printed them:

    row ff2_pm, met on the schematic: 63.115 deg (at least 55) at fast_cold bw=0; 12 values from 63.115 to 68.758
