# comp over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim` on 2026-12-20 15:06 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vneg | vpos | vin_neg_mv | vin_pos_mv | q1 | q2 | q3 | q4 | q5 | comp_errors | tr2 | tf3 | tr4 | tf5 | delay_pos_ns | delay_neg_ns | comp_delay_ns | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.67725 | -0.0009948 | 0.00099485 | -0.99479 | 0.99485 | -0.6 | 0.6 | -0.6 | 0.6 | -0.6 | 0 | 3.5367e-7 | 5.5374e-7 | 7.5367e-7 | 9.5374e-7 | 3.6652 | 3.736 | 3.736 |  |
| slow_cold | 0.63365 | -0.0009873 | 0.00098732 | -0.9873 | 0.98732 | -0.57 | 0.57 | -0.57 | 0.57 | -0.57 | 0 | 3.5375e-7 | 5.5385e-7 | 7.5375e-7 | 9.5385e-7 | 3.7528 | 3.8514 | 3.8514 |  |
| slow_hot | 0.6379 | -0.00098514 | 0.0009851 | -0.98515 | 0.9851 | -0.57 | 0.57 | -0.57 | 0.57 | -0.57 | 0 | 3.5525e-7 | 5.5535e-7 | 7.5525e-7 | 9.5535e-7 | 5.2508 | 5.3514 | 5.3514 |  |
| fast_cold | 0.71661 | -0.00099851 | 0.00099852 | -0.99851 | 0.99852 | -0.63 | 0.63 | -0.63 | 0.63 | -0.63 | 0 | 3.5249e-7 | 5.5255e-7 | 7.5249e-7 | 9.5255e-7 | 2.495 | 2.5454 | 2.5454 |  |

The rows on this bench, as signoff printed them:

    row comp_delay, met on the schematic: 5.3514 ns (at most 25) at slow_hot; 4 values from 2.5454 to 5.3514
