# railstart over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -schematic -out runs/schematic ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:23 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs_schematic --schematic`.
Generated file; failures are recorded, not dropped.

| run | holdp1 | holdn1 | holdv1 | cm_err_lo_mv | diff_lo_mv | holdp2 | holdn2 | holdv2 | cm_err_hi_mv | diff_hi_mv | cm_err_ramp_mv | vin_cm | diff_ramp_mv | cm_ripple_mv | diff_ripple_mv | cm_fall_fast_mv | cm_err_mv | diff_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.0030466 | 0.0030466 | 1.2 | 8.299 | 1.5282 | 1.1994 | 1.1994 | 1.2 | 8.299 | 1.5282 | 8.299 | 0.663 | 1.5282 | 2.8049e-6 | 6.3627e-8 | 0.74863 | 8.299 | 1.5282 |  |
| slow_cold | 0.0027089 | 0.0027089 | 1.14 | 9.7745 | 1.6626 | 1.1395 | 1.1395 | 1.14 | 9.7745 | 1.6626 | 9.7742 | 0.6214 | 1.6626 | 1.4386e-5 | 6.1363e-8 | 41.161 | 9.7745 | 1.6626 |  |
| slow_hot | 0.002169 | 0.002169 | 1.14 | 9.1047 | 1.6855 | 1.1395 | 1.1395 | 1.14 | 9.1047 | 1.6855 | 9.1047 | 0.62101 | 1.6855 | 3.8691e-6 | 8.9589e-8 | 0.52281 | 9.1047 | 1.6855 |  |
| fast_cold | 0.0044042 | 0.0044042 | 1.26 | 7.7117 | 1.374 | 1.2594 | 1.2594 | 1.26 | 7.7117 | 1.374 | 7.7117 | 0.70461 | 1.374 | 2.1145e-6 | 6.2259e-8 | 0.93765 | 7.7117 | 1.374 |  |

The rows on this bench, as signoff printed them:

    row railstart_cm, met on the schematic: 9.77446 mV (at most 50) at slow_cold; 4 values from 7.7117 to 9.7745
    row railstart_diff, met on the schematic: 1.68548 mV (at most 100) at slow_hot; 4 values from 1.374 to 1.6855
    row railstart_cm_ripple, met on the schematic: 1.43864e-05 mV (at most 10) at slow_cold; 4 values from 2.1145e-06 to 1.4386e-05
    row railstart_diff_ripple, met on the schematic: 8.95891e-08 mV (at most 10) at slow_hot; 4 values from 6.1363e-08 to 8.9589e-08
    row railstart_fast_fall, met on the schematic: 41.1614 mV (at most 50) at slow_cold; 4 values from 0.52281 to 41.161
