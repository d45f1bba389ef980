# comp over the corners

Made by `tclsh scripts/corners.tcl ota_ol loop cmloop hd3 noise span railstart channel trim bias dac comp` on 2026-12-20 06:13 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop hd3 noise span railstart channel trim bias dac comp --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 2`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vneg | vpos | vin_neg_mv | vin_pos_mv | q1 | q2 | q3 | q4 | q5 | comp_errors | tr2 | tf3 | tr4 | tf5 | delay_pos_ns | delay_neg_ns | comp_delay_ns | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.67283 | -0.00099469 | 0.00099468 | -0.99469 | 0.99468 | -0.6 | 0.6 | -0.6 | 0.6 | -0.6 | 0 | 3.5366e-7 | 5.5372e-7 | 7.5366e-7 | 9.5372e-7 | 3.6551 | 3.7238 | 3.7238 |  |
| slow_cold | 0.63096 | -0.00098685 | 0.00098683 | -0.98685 | 0.98683 | -0.57 | 0.57 | -0.57 | 0.57 | -0.57 | 0 | 3.5375e-7 | 5.5384e-7 | 7.5375e-7 | 9.5384e-7 | 3.7455 | 3.8433 | 3.8433 |  |
| slow_hot | 0.63252 | -0.00098552 | 0.0009855 | -0.98552 | 0.9855 | -0.57 | 0.57 | -0.57 | 0.57 | -0.57 | 0 | 3.5522e-7 | 5.5532e-7 | 7.5522e-7 | 9.5532e-7 | 5.222 | 5.3213 | 5.3213 |  |
| fast_cold | 0.71309 | -0.00099946 | 0.00099946 | -0.99946 | 0.99945 | -0.63 | 0.63 | -0.63 | 0.63 | -0.63 | 0 | 3.5249e-7 | 5.5254e-7 | 7.5249e-7 | 9.5254e-7 | 2.4913 | 2.541 | 2.541 |  |

The rows on this bench, as signoff printed them:

    row comp_delay, met on the schematic: 5.3213 ns (at most 25) at slow_hot; 4 values from 2.541 to 5.3213
