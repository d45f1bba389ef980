# loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 02:38 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.66311 | 61.145 | 231.24 |  |
| slow_cold | 0.6215 | 57.575 | 242.8 |  |
| slow_hot | 0.62116 | 61.64 | 196.53 |  |
| fast_cold | 0.70469 | 59.522 | 276.5 |  |
| typ bw=1 | 0.66311 | 62.245 | 218.93 |  |
| typ bw=2 | 0.66311 | 64.353 | 197.59 |  |
| slow_cold bw=1 | 0.6215 | 60.36 | 229.28 |  |
| slow_cold bw=2 | 0.6215 | 65.307 | 220.49 |  |
| slow_hot bw=1 | 0.62116 | 62.842 | 185.87 |  |
| slow_hot bw=2 | 0.62116 | 66.256 | 170.09 |  |
| fast_cold bw=1 | 0.70469 | 60.591 | 261.45 |  |
| fast_cold bw=2 | 0.70469 | 61.834 | 234.18 |  |

The rows on this bench, as signoff printed them:

    row loop_pm, met on the schematic: 57.5752 deg (at least 55) at slow_cold; 4 values from 57.575 to 61.64
    row loop_pm_modes, met on the schematic: 60.36 deg (at least 55) at slow_cold bw=1; 8 values from 60.36 to 66.256
