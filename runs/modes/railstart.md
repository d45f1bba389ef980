# railstart over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -corners typ -out runs/modes channel railstart s1loop ff2loop headroom` on 2026-12-20 19:15 UTC, which ran `signoff sim signoff/britia.toml channel railstart s1loop ff2loop headroom --corner typ --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | holdp1 | holdn1 | holdv1 | cm_err_lo_mv | diff_lo_mv | holdp2 | holdn2 | holdv2 | cm_err_hi_mv | diff_hi_mv | cm_err_ramp_mv | vin_cm | diff_ramp_mv | cm_ripple_mv | diff_ripple_mv | cm_fall_fast_mv | cm_err_mv | diff_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.0030467 | 0.0030467 | 1.2 | 6.05 | 1.5289 | 1.1994 | 1.1994 | 1.2 | 6.0501 | 1.5289 | 6.05 | 0.67725 | 1.5289 | 4.3681e-6 | 7.1263e-8 | 0 | 6.0501 | 1.5289 |  |

The rows on this bench, as signoff printed them:

    row railstart_cm, met on the schematic: 6.05013 mV (at most 50) at typ
    row railstart_diff, met on the schematic: 1.5289 mV (at most 100) at typ
    row railstart_cm_ripple, met on the schematic: 4.36813e-06 mV (at most 10) at typ
    row railstart_diff_ripple, met on the schematic: 7.12632e-08 mV (at most 10) at typ
    row railstart_fast_fall, met on the schematic: 0 mV (at most 50) at typ
