# railstart over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim` on 2026-12-20 15:06 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | holdp1 | holdn1 | holdv1 | cm_err_lo_mv | diff_lo_mv | holdp2 | holdn2 | holdv2 | cm_err_hi_mv | diff_hi_mv | cm_err_ramp_mv | vin_cm | diff_ramp_mv | cm_ripple_mv | diff_ripple_mv | cm_fall_fast_mv | cm_err_mv | diff_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.0030467 | 0.0030467 | 1.2 | 6.0501 | 1.5289 | 1.1994 | 1.1994 | 1.2 | 6.0502 | 1.5289 | 6.0501 | 0.67725 | 1.5289 | 4.5212e-6 | 6.9444e-8 | 0 | 6.0502 | 1.5289 |  |
| slow_cold | 0.0027089 | 0.0027089 | 1.14 | 2.5375 | 1.6623 | 1.1395 | 1.1395 | 1.14 | 2.5376 | 1.6623 | 2.5375 | 0.63365 | 1.6623 | 5.1433e-6 | 7.1279e-8 | 3.6437 | 2.5376 | 1.6623 |  |
| slow_hot | 0.0021689 | 0.0021689 | 1.14 | 7.8499 | 1.6857 | 1.1395 | 1.1395 | 1.14 | 7.8502 | 1.6857 | 7.8499 | 0.6379 | 1.6857 | 1.0361e-5 | 9.0394e-8 | 0.0098897 | 7.8502 | 1.6857 |  |
| fast_cold | 0.0044042 | 0.0044042 | 1.26 | 4.4117 | 1.3751 | 1.2594 | 1.2594 | 1.26 | 4.4118 | 1.3751 | 4.4117 | 0.71661 | 1.3751 | 2.4607e-6 | 5.3989e-8 | 0 | 4.4118 | 1.3751 |  |

The rows on this bench, as signoff printed them:

    row railstart_cm, met on the schematic: 7.85018 mV (at most 50) at slow_hot; 4 values from 2.5376 to 7.8502
    row railstart_diff, met on the schematic: 1.68566 mV (at most 100) at slow_hot; 4 values from 1.3751 to 1.6857
    row railstart_cm_ripple, met on the schematic: 1.03607e-05 mV (at most 10) at slow_hot; 4 values from 2.4607e-06 to 1.0361e-05
    row railstart_diff_ripple, met on the schematic: 9.03942e-08 mV (at most 10) at slow_hot; 4 values from 5.3989e-08 to 9.0394e-08
    row railstart_fast_fall, met on the schematic: 3.64368 mV (at most 50) at slow_cold; 4 values from 0 to 3.6437
