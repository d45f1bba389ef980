# comp over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-20 20:29 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vneg | vpos | vin_neg_mv | vin_pos_mv | q1 | q2 | q3 | q4 | q5 | comp_errors | tr2 | tf3 | tr4 | tf5 | delay_pos_ns | delay_neg_ns | comp_delay_ns | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.66311 | -0.00099404 | 0.00099408 | -0.99404 | 0.99408 | -0.6 | 0.6 | -0.6 | 0.6 | -0.6 | 0 | 3.5375e-7 | 5.5382e-7 | 7.5375e-7 | 9.5382e-7 | 3.7457 | 3.8158 | 3.8158 |  |
| slow_cold | 0.6215 | -0.00098332 | 0.00098332 | -0.98332 | 0.98332 | -0.57 | 0.57 | -0.57 | 0.57 | -0.57 | 0 | 3.5384e-7 | 5.5394e-7 | 7.5384e-7 | 9.5394e-7 | 3.8424 | 3.9417 | 3.9417 |  |
| slow_hot | 0.62116 | -0.00098281 | 0.00098277 | -0.98281 | 0.98277 | -0.57 | 0.57 | -0.57 | 0.57 | -0.57 | 0 | 3.5536e-7 | 5.5546e-7 | 7.5536e-7 | 9.5546e-7 | 5.3569 | 5.4575 | 5.4575 |  |
| fast_cold | 0.70469 | -0.00099832 | 0.00099834 | -0.99832 | 0.99834 | -0.63 | 0.63 | -0.63 | 0.63 | -0.63 | 0 | 3.5253e-7 | 5.5258e-7 | 7.5253e-7 | 9.5258e-7 | 2.5284 | 2.579 | 2.579 |  |

The rows on this bench, as signoff printed them:

    row comp_delay, met on the schematic: 5.4575 ns (at most 25) at slow_hot; 4 values from 2.579 to 5.4575
