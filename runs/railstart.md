# railstart over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim` on 2026-12-20 08:16 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | holdp1 | holdn1 | holdv1 | cm_err_lo_mv | diff_lo_mv | holdp2 | holdn2 | holdv2 | cm_err_hi_mv | diff_hi_mv | cm_err_ramp_mv | vin_cm | diff_ramp_mv | cm_ripple_mv | diff_ripple_mv | cm_fall_fast_mv | cm_err_mv | diff_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.0030458 | 0.0030458 | 1.2 | 2.9244 | 1.5273 | 1.1994 | 1.1994 | 1.2 | 2.9244 | 1.5273 | 2.9244 | 0.67413 | 1.5273 | 3.1005e-6 | 6.0847e-8 | 0 | 2.9244 | 1.5273 |  |
| slow_cold | 0.0027082 | 0.0027082 | 1.14 | 0.5004 | 1.6609 | 1.1395 | 1.1395 | 1.14 | 0.50044 | 1.6609 | 0.50041 | 0.63162 | 1.6609 | 2.9572e-6 | 6.3581e-8 | 2.0556 | 0.50044 | 1.6609 |  |
| slow_hot | 0.0021679 | 0.0021679 | 1.14 | 4.0834 | 1.6834 | 1.1395 | 1.1395 | 1.14 | 4.0835 | 1.6834 | 4.0834 | 0.63414 | 1.6834 | 5.1244e-6 | 8.7744e-8 | 0 | 4.0835 | 1.6834 |  |
| fast_cold | 0.0044033 | 0.0044033 | 1.26 | 1.9021 | 1.374 | 1.2594 | 1.2594 | 1.26 | 1.9021 | 1.374 | 1.9021 | 0.71411 | 1.374 | 2.0322e-6 | 6.3234e-8 | 0 | 1.9021 | 1.374 |  |

The rows on this bench, as signoff printed them:

    row railstart_cm, met on the schematic: 4.08346 mV (at most 50) at slow_hot; 4 values from 0.50044 to 4.0835
    row railstart_diff, met on the schematic: 1.6834 mV (at most 100) at slow_hot; 4 values from 1.374 to 1.6834
    row railstart_cm_ripple, met on the schematic: 5.12437e-06 mV (at most 10) at slow_hot; 4 values from 2.0322e-06 to 5.1244e-06
    row railstart_diff_ripple, met on the schematic: 8.77441e-08 mV (at most 10) at slow_hot; 4 values from 6.0847e-08 to 8.7744e-08
    row railstart_fast_fall, met on the schematic: 2.05561 mV (at most 50) at slow_cold; 4 values from 0 to 2.0556
