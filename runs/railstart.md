# railstart over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:33 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs`.
Generated file; failures are recorded, not dropped.

| run | holdp1 | holdn1 | holdv1 | cm_err_lo_mv | diff_lo_mv | holdp2 | holdn2 | holdv2 | cm_err_hi_mv | diff_hi_mv | cm_err_ramp_mv | vin_cm | diff_ramp_mv | cm_ripple_mv | diff_ripple_mv | cm_fall_fast_mv | cm_err_mv | diff_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.0030466 | 0.0030466 | 1.2 | 8.2996 | 1.5282 | 1.1994 | 1.1994 | 1.2 | 8.2996 | 1.5282 | 8.2996 | 0.663 | 1.5282 | 3.0006e-6 | 1.0916e-7 | 0.82294 | 8.2996 | 1.5282 |  |
| slow_cold | 0.0027089 | 0.0027089 | 1.14 | 9.7745 | 1.6626 | 1.1395 | 1.1395 | 1.14 | 9.7745 | 1.6626 | 9.7743 | 0.6214 | 1.6626 | 1.4253e-5 | 9.3601e-8 | 38.445 | 9.7745 | 1.6626 |  |
| slow_hot | 0.002169 | 0.002169 | 1.14 | 9.105 | 1.6855 | 1.1395 | 1.1395 | 1.14 | 9.105 | 1.6855 | 9.105 | 0.62101 | 1.6855 | 4.3214e-6 | 9.8684e-8 | 0.64497 | 9.105 | 1.6855 |  |
| fast_cold | 0.0044042 | 0.0044042 | 1.26 | 7.7129 | 1.374 | 1.2594 | 1.2594 | 1.26 | 7.7129 | 1.374 | 7.7129 | 0.70461 | 1.374 | 2.3596e-6 | 7.3726e-8 | 0.94669 | 7.7129 | 1.374 |  |

The rows on this bench, as signoff printed them:

    row railstart_cm, met: 9.77454 mV (at most 50) at slow_cold; 4 values from 7.7129 to 9.7745
    row railstart_diff, met: 1.68548 mV (at most 100) at slow_hot; 4 values from 1.374 to 1.6855
    row railstart_cm_ripple, met: 1.42528e-05 mV (at most 10) at slow_cold; 4 values from 2.3596e-06 to 1.4253e-05
    row railstart_diff_ripple, met: 1.09155e-07 mV (at most 10) at typ; 4 values from 7.3726e-08 to 1.0916e-07
    row railstart_fast_fall, met: 38.4449 mV (at most 50) at slow_cold; 4 values from 0.64497 to 38.445
