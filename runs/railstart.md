# railstart over the corners

Made by `tclsh scripts/corners.tcl ota_ol loop cmloop hd3 noise span railstart channel trim bias dac comp` on 2026-12-20 06:13 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop hd3 noise span railstart channel trim bias dac comp --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 2`.
Generated file; failures are recorded, not dropped.

| run | holdp1 | holdn1 | holdv1 | cm_err_lo_mv | diff_lo_mv | holdp2 | holdn2 | holdv2 | cm_err_hi_mv | diff_hi_mv | cm_err_ramp_mv | vin_cm | diff_ramp_mv | cm_err_mv | diff_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.0030323 | 0.0030323 | 1.2 | 1.6263 | 1.532 | 1.1994 | 1.1994 | 1.2 | 1.6263 | 1.532 | 1.6263 | 0.67283 | 1.532 | 1.6263 | 1.532 |  |
| slow_cold | 0.002698 | 0.002698 | 1.14 | 0.1622 | 1.6636 | 1.1395 | 1.1395 | 1.14 | 0.16217 | 1.6636 | 0.16219 | 0.63096 | 1.6636 | 0.1622 | 1.6636 |  |
| slow_hot | 0.0021542 | 0.0021542 | 1.14 | 2.467 | 1.6898 | 1.1395 | 1.1395 | 1.14 | 2.4671 | 1.6898 | 2.467 | 0.63252 | 1.6898 | 2.4671 | 1.6898 |  |
| fast_cold | 0.0043903 | 0.0043903 | 1.26 | 0.88966 | 1.3768 | 1.2594 | 1.2594 | 1.26 | 0.88966 | 1.3768 | 0.88966 | 0.71309 | 1.3768 | 0.88966 | 1.3768 |  |

The rows on this bench, as signoff printed them:

    row railstart_cm, met on the schematic: 2.4671 mV (at most 50) at slow_hot; 4 values from 0.1622 to 2.4671
    row railstart_diff, met on the schematic: 1.68976 mV (at most 100) at slow_hot; 4 values from 1.3768 to 1.6898
