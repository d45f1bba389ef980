# bias over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim` on 2026-12-20 08:16 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | ib1_ua | ib2_ua | ibff_ua | ibc_ua | ibd_ua | ib_err_pct | bias_margin_mv | out_margin_mv | mn1c_margin_mv | mp1c_margin_mv | dvn_mv | dvp_mv | vcm_ratio | vin_cm | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 20.087 | 20.087 | 10.043 | 10.044 | 10.041 | 0.43976 | 75.921 | 349.6 | -2.7709 | 68.409 | 10.619 | 5.9734 | 0.59994 | 0.67413 |  |
| slow_cold | 20.012 | 20.012 | 10.005 | 10.007 | 10.004 | 0.071486 | 84.749 | 286.2 | 99.333 | 174.77 | 0.17408 | 2.6364 | 0.59994 | 0.63162 |  |
| slow_hot | 20.047 | 20.047 | 10.023 | 10.024 | 10.021 | 0.23503 | 51.171 | 188.68 | -30.508 | 38.475 | 6.1536 | 5.0139 | 0.59995 | 0.63414 |  |
| fast_cold | 20.129 | 20.129 | 10.064 | 10.065 | 10.062 | 0.64812 | 73.736 | 517.55 | 34.974 | 102.83 | 12.423 | 7.0022 | 0.59993 | 0.71411 |  |

The rows on this bench, as signoff printed them:

    row bias_ratio, met on the schematic: 0.648116 % (at most 3) at fast_cold; 4 values from 0.071486 to 0.64812
