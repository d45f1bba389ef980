# comp over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -schematic -out runs/schematic ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:23 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs_schematic --schematic`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vneg | vpos | vin_neg_mv | vin_pos_mv | q1 | q2 | q3 | q4 | q5 | comp_errors | tr2 | tf3 | tr4 | tf5 | delay_pos_ns | delay_neg_ns | comp_delay_ns | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.663 | -0.00099416 | 0.00099411 | -0.99416 | 0.99411 | -0.6 | 0.6 | -0.6 | 0.6 | -0.6 | 0 | 3.5368e-7 | 5.5375e-7 | 7.5368e-7 | 9.5375e-7 | 3.6764 | 3.7456 | 3.7456 |  |
| slow_cold | 0.6214 | -0.00098368 | 0.00098361 | -0.98368 | 0.98361 | -0.57 | 0.57 | -0.57 | 0.57 | -0.57 | 0 | 3.5358e-7 | 5.5368e-7 | 7.5358e-7 | 9.5368e-7 | 3.583 | 3.6818 | 3.6818 |  |
| slow_hot | 0.62101 | -0.00098324 | 0.00098314 | -0.98324 | 0.98314 | -0.57 | 0.57 | -0.57 | 0.57 | -0.57 | 0 | 3.552e-7 | 5.553e-7 | 7.552e-7 | 9.553e-7 | 5.1969 | 5.2967 | 5.2967 |  |
| fast_cold | 0.70461 | -0.00099836 | 0.00099834 | -0.99835 | 0.99834 | -0.63 | 0.63 | -0.63 | 0.63 | -0.63 | 0 | 3.5252e-7 | 5.5257e-7 | 7.5252e-7 | 9.5257e-7 | 2.5243 | 2.5738 | 2.5738 |  |

The rows on this bench, as signoff printed them:

    row comp_delay, met on the schematic: 5.2967 ns (at most 25) at slow_hot; 4 values from 2.5738 to 5.2967
