# bias over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 02:38 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | iref_v | outcm_v | ib1_ua | ib2_ua | ibff_ua | ibc_ua | ibd_ua | ib_err_pct | bias_margin_mv | out_margin_mv | mn1c_margin_mv | mp1c_margin_mv | dvn_mv | dvp_mv | vcm_ratio | vin_cm | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.534 | 0.71183 | 23.931 | 20.087 | 10.043 | 10.044 | 10.041 | 0.4395 | 75.921 | 349.6 | -2.771 | 68.409 | 10.619 | 5.9734 | 0.59994 | 0.66311 |  |
| slow_cold | 0.60059 | 0.67431 | 23.853 | 20.012 | 10.005 | 10.007 | 10.004 | 0.6117 | 84.749 | 286.21 | 99.333 | 174.77 | 0.17409 | 2.6364 | 0.59994 | 0.6215 |  |
| slow_hot | 0.57768 | 0.67504 | 23.91 | 20.047 | 10.023 | 10.024 | 10.021 | 0.3731 | 51.171 | 188.69 | -30.508 | 38.475 | 6.1536 | 5.0139 | 0.59995 | 0.62116 |  |
| fast_cold | 0.49389 | 0.74839 | 23.927 | 20.128 | 10.064 | 10.065 | 10.062 | 0.6477 | 73.736 | 517.55 | 34.974 | 102.83 | 12.423 | 7.0022 | 0.59993 | 0.70469 |  |

The rows on this bench, as signoff printed them:

    row bias_ratio, met on the schematic: 0.6477 % (at most 3) at fast_cold; 4 values from 0.3731 to 0.6477
