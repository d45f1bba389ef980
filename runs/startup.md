# startup over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp startup model channel trim` on 2026-12-20 18:42 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp startup model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | start_us | failure |
|---|---|---|---|
| typ ccm_scale=10 | 0.66311 | 2.208 |  |
| slow_cold ccm_scale=10 | 0.62149 | 2.548 |  |
| slow_hot ccm_scale=10 | 0.62114 | 2.396 |  |
| fast_cold ccm_scale=10 | 0.70469 | 2.036 |  |

The rows on this bench, as signoff printed them:

    row startup_ccm10, met on the schematic: 2.548 us (at most 3) at slow_cold ccm_scale=10; 4 values from 2.036 to 2.548
