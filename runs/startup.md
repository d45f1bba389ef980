# startup over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:33 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | start_us | failure |
|---|---|---|---|
| typ ccm_scale=10 | 0.66299 | 2.216 |  |
| slow_cold ccm_scale=10 | 0.62139 | 2.556 |  |
| slow_hot ccm_scale=10 | 0.621 | 2.396 |  |
| fast_cold ccm_scale=10 | 0.70461 | 2.048 |  |

The rows on this bench, as signoff printed them:

    row startup_ccm10, met: 2.556 us (at most 3) at slow_cold ccm_scale=10; 4 values from 2.048 to 2.556
