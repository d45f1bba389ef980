# railstart over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim` on 2026-12-20 06:52 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | holdp1 | holdn1 | holdv1 | cm_err_lo_mv | diff_lo_mv | holdp2 | holdn2 | holdv2 | cm_err_hi_mv | diff_hi_mv | cm_err_ramp_mv | vin_cm | diff_ramp_mv | cm_ripple_mv | diff_ripple_mv | cm_fall_fast_mv | cm_err_mv | diff_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.0030458 | 0.0030458 | 1.2 | 2.9244 | 1.5273 | 1.1994 | 1.1994 | 1.2 | 2.9244 | 1.5273 | 2.9244 | 0.67413 | 1.5273 | 4.5919e-6 | 3.6858e-7 | 0 | 2.9244 | 1.5273 |  |
| slow_cold | 0.0027082 | 0.0027082 | 1.14 | 0.50039 | 1.6609 | 1.1395 | 1.1395 | 1.14 | 0.50045 | 1.6609 | 0.50041 | 0.63162 | 1.6609 | 3.448e-6 | 3.018e-7 | 2.0718 | 0.50045 | 1.6609 |  |
| slow_hot | 0.0021679 | 0.0021679 | 1.14 | 4.0834 | 1.6834 | 1.1395 | 1.1395 | 1.14 | 4.0835 | 1.6834 | 4.0834 | 0.63414 | 1.6834 | 6.0019e-6 | 4.4604e-7 | 0 | 4.0835 | 1.6834 |  |
| fast_cold | 0.0044033 | 0.0044033 | 1.26 | 1.9021 | 1.374 | 1.2594 | 1.2594 | 1.26 | 1.9021 | 1.374 | 1.9021 | 0.71411 | 1.374 | 3.5335e-6 | 3.3321e-7 | 0 | 1.9021 | 1.374 |  |

The rows on this bench, as signoff printed them:

    row railstart_cm, met on the schematic: 4.08346 mV (at most 50) at slow_hot; 4 values from 0.50045 to 4.0835
    row railstart_diff, met on the schematic: 1.6834 mV (at most 100) at slow_hot; 4 values from 1.374 to 1.6834
    row railstart_cm_ripple, met on the schematic: 6.00189e-06 mV (at most 10) at slow_hot; 4 values from 3.448e-06 to 6.0019e-06
    row railstart_diff_ripple, met on the schematic: 4.46042e-07 mV (at most 10) at slow_hot; 4 values from 3.018e-07 to 4.4604e-07
    row railstart_fast_fall, met on the schematic: 2.07177 mV (at most 50) at slow_cold; 4 values from 0 to 2.0718
