# startup over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 02:38 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | start_us | failure |
|---|---|---|---|
| typ ccm_scale=10 | 0.66311 | 2.204 |  |
| slow_cold ccm_scale=10 | 0.62149 | 2.54 |  |
| slow_hot ccm_scale=10 | 0.62115 | 2.386 |  |
| fast_cold ccm_scale=10 | 0.70469 | 2.032 |  |

The rows on this bench, as signoff printed them:

    row startup_ccm10, met on the schematic: 2.54 us (at most 3) at slow_cold ccm_scale=10; 4 values from 2.032 to 2.54
