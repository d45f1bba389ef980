# startup over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-20 20:29 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | start_us | failure |
|---|---|---|---|
| typ ccm_scale=10 | 0.66311 | 2.212 |  |
| slow_cold ccm_scale=10 | 0.62149 | 2.552 |  |
| slow_hot ccm_scale=10 | 0.62115 | 2.398 |  |
| fast_cold ccm_scale=10 | 0.70469 | 2.038 |  |

The rows on this bench, as signoff printed them:

    row startup_ccm10, met on the schematic: 2.552 us (at most 3) at slow_cold ccm_scale=10; 4 values from 2.038 to 2.552
