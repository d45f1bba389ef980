# bias over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:33 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs`.
Generated file; failures are recorded, not dropped.

| run | iref_v | outcm_v | ib1_ua | ib2_ua | ibff_ua | ibc_ua | ibd_ua | ib_err_pct | bias_margin_mv | out_margin_mv | mn1c_margin_mv | mp1c_margin_mv | dvn_mv | dvp_mv | vcm_ratio | vin_cm | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.52078 | 0.7117 | 23.922 | 20.08 | 10.04 | 10.04 | 10.038 | 0.4042 | 63.901 | 349.73 | -4.059 | 68.459 | 11.203 | 5.9729 | 0.6 | 0.663 |  |
| slow_cold | 0.5831 | 0.67422 | 23.859 | 20.017 | 10.008 | 10.009 | 10.006 | 0.5879 | 68.953 | 286.13 | 97.689 | 174.73 | 0.92259 | 2.6364 | 0.6 | 0.6214 |  |
| slow_hot | 0.56066 | 0.67489 | 23.911 | 20.047 | 10.023 | 10.024 | 10.021 | 0.3702 | 60.628 | 188.68 | -32.175 | 38.47 | 7.2167 | 5.014 | 0.6 | 0.62101 |  |
| fast_cold | 0.48384 | 0.74829 | 23.911 | 20.116 | 10.057 | 10.058 | 10.056 | 0.5827 | 64.966 | 517.75 | 34.021 | 102.91 | 12.718 | 7.0012 | 0.6 | 0.70461 |  |

The rows on this bench, as signoff printed them:

    row bias_ratio, met: 0.5879 % (at most 3) at slow_cold; 4 values from 0.3702 to 0.5879
