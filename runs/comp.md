# comp over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp startup model channel trim` on 2026-12-20 18:42 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp startup model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vneg | vpos | vin_neg_mv | vin_pos_mv | q1 | q2 | q3 | q4 | q5 | comp_errors | tr2 | tf3 | tr4 | tf5 | delay_pos_ns | delay_neg_ns | comp_delay_ns | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.66311 | -0.00099481 | 0.00099486 | -0.99481 | 0.99486 | -0.6 | 0.6 | -0.6 | 0.6 | -0.6 | 0 | 3.5375e-7 | 5.5382e-7 | 7.5375e-7 | 9.5382e-7 | 3.7454 | 3.8155 | 3.8155 |  |
| slow_cold | 0.6215 | -0.00098732 | 0.00098732 | -0.98732 | 0.98732 | -0.57 | 0.57 | -0.57 | 0.57 | -0.57 | 0 | 3.5384e-7 | 5.5394e-7 | 7.5384e-7 | 9.5394e-7 | 3.8403 | 3.9392 | 3.9392 |  |
| slow_hot | 0.62115 | -0.00098516 | 0.00098512 | -0.98516 | 0.98512 | -0.57 | 0.57 | -0.57 | 0.57 | -0.57 | 0 | 3.5536e-7 | 5.5546e-7 | 7.5536e-7 | 9.5546e-7 | 5.3559 | 5.4567 | 5.4567 |  |
| fast_cold | 0.70469 | -0.00099851 | 0.00099853 | -0.99852 | 0.99853 | -0.63 | 0.63 | -0.63 | 0.63 | -0.63 | 0 | 3.5253e-7 | 5.5258e-7 | 7.5253e-7 | 9.5258e-7 | 2.5284 | 2.579 | 2.579 |  |

The rows on this bench, as signoff printed them:

    row comp_delay, met on the schematic: 5.4567 ns (at most 25) at slow_hot; 4 values from 2.579 to 5.4567
