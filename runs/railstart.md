# railstart over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 02:38 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | holdp1 | holdn1 | holdv1 | cm_err_lo_mv | diff_lo_mv | holdp2 | holdn2 | holdv2 | cm_err_hi_mv | diff_hi_mv | cm_err_ramp_mv | vin_cm | diff_ramp_mv | cm_ripple_mv | diff_ripple_mv | cm_fall_fast_mv | cm_err_mv | diff_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.0030466 | 0.0030466 | 1.2 | 8.0994 | 1.5287 | 1.1994 | 1.1994 | 1.2 | 8.0994 | 1.5287 | 8.0994 | 0.66311 | 1.5287 | 2.1262e-6 | 7.7182e-8 | 0.78811 | 8.0994 | 1.5287 |  |
| slow_cold | 0.0027089 | 0.0027089 | 1.14 | 9.627 | 1.6622 | 1.1395 | 1.1395 | 1.14 | 9.627 | 1.6622 | 9.6272 | 0.6215 | 1.6622 | 1.2954e-5 | 8.2288e-8 | 0.49778 | 9.6272 | 1.6622 |  |
| slow_hot | 0.0021688 | 0.0021688 | 1.14 | 8.9052 | 1.6854 | 1.1395 | 1.1395 | 1.14 | 8.9052 | 1.6854 | 8.9052 | 0.62116 | 1.6854 | 2.6983e-6 | 1.1564e-7 | 0.61399 | 8.9052 | 1.6854 |  |
| fast_cold | 0.0044042 | 0.0044042 | 1.26 | 7.5153 | 1.3749 | 1.2594 | 1.2594 | 1.26 | 7.5153 | 1.3749 | 7.5153 | 0.70469 | 1.3749 | 2.1762e-6 | 7.2558e-8 | 0.91537 | 7.5153 | 1.3749 |  |

The rows on this bench, as signoff printed them:

    row railstart_cm, met on the schematic: 9.62723 mV (at most 50) at slow_cold; 4 values from 7.5153 to 9.6272
    row railstart_diff, met on the schematic: 1.68543 mV (at most 100) at slow_hot; 4 values from 1.3749 to 1.6854
    row railstart_cm_ripple, met on the schematic: 1.29541e-05 mV (at most 10) at slow_cold; 4 values from 2.1262e-06 to 1.2954e-05
    row railstart_diff_ripple, met on the schematic: 1.15636e-07 mV (at most 10) at slow_hot; 4 values from 7.2558e-08 to 1.1564e-07
    row railstart_fast_fall, met on the schematic: 0.915373 mV (at most 50) at fast_cold; 4 values from 0.49778 to 0.91537
