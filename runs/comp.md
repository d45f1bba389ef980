# comp over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 02:38 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vneg | vpos | vin_neg_mv | vin_pos_mv | q1 | q2 | q3 | q4 | q5 | comp_errors | tr2 | tf3 | tr4 | tf5 | delay_pos_ns | delay_neg_ns | comp_delay_ns | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.66311 | -0.00099397 | 0.00099395 | -0.99397 | 0.99395 | -0.6 | 0.59999 | -0.6 | 0.59999 | -0.6 | 0 | 3.5577e-7 | 5.5595e-7 | 7.5577e-7 | 9.5595e-7 | 5.7689 | 5.9465 | 5.9465 |  |
| slow_cold | 0.6215 | -0.00098326 | 0.00098323 | -0.98326 | 0.98323 | -0.57 | 0.57 | -0.57 | 0.57 | -0.57 | 0 | 3.5593e-7 | 5.5622e-7 | 7.5593e-7 | 9.5622e-7 | 5.9271 | 6.219 | 6.219 |  |
| slow_hot | 0.62116 | -0.00098269 | 0.00098268 | -0.98269 | 0.98268 | -0.57 | 0.56999 | -0.57 | 0.56999 | -0.57 | 0 | 3.5852e-7 | 5.5873e-7 | 7.5852e-7 | 9.5873e-7 | 8.5179 | 8.7315 | 8.7315 |  |
| fast_cold | 0.70469 | -0.00099834 | 0.00099817 | -0.99834 | 0.99817 | -0.63 | 0.63 | -0.63 | 0.63 | -0.63 | 0 | 3.5383e-7 | 5.5395e-7 | 7.5383e-7 | 9.5395e-7 | 3.8264 | 3.9496 | 3.9496 |  |

The rows on this bench, as signoff printed them:

    row comp_delay, met on the schematic: 8.7315 ns (at most 25) at slow_hot; 4 values from 3.9496 to 8.7315
