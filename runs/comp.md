# comp over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim` on 2026-12-20 08:16 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vneg | vpos | vin_neg_mv | vin_pos_mv | q1 | q2 | q3 | q4 | q5 | comp_errors | tr2 | tf3 | tr4 | tf5 | delay_pos_ns | delay_neg_ns | comp_delay_ns | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.67413 | -0.00099478 | 0.00099482 | -0.99478 | 0.99482 | -0.6 | 0.6 | -0.6 | 0.6 | -0.6 | 0 | 3.5366e-7 | 5.5373e-7 | 7.5366e-7 | 9.5373e-7 | 3.6575 | 3.7278 | 3.7278 |  |
| slow_cold | 0.63162 | -0.00098724 | 0.00098723 | -0.98723 | 0.98723 | -0.57 | 0.57 | -0.57 | 0.57 | -0.57 | 0 | 3.5375e-7 | 5.5385e-7 | 7.5375e-7 | 9.5385e-7 | 3.7495 | 3.8485 | 3.8485 |  |
| slow_hot | 0.63414 | -0.00098505 | 0.00098501 | -0.98505 | 0.98501 | -0.57 | 0.57 | -0.57 | 0.57 | -0.57 | 0 | 3.5524e-7 | 5.5534e-7 | 7.5524e-7 | 9.5534e-7 | 5.2398 | 5.3407 | 5.3407 |  |
| fast_cold | 0.71411 | -0.00099851 | 0.00099849 | -0.99851 | 0.99849 | -0.63 | 0.63 | -0.63 | 0.63 | -0.63 | 0 | 3.5249e-7 | 5.5254e-7 | 7.5249e-7 | 9.5254e-7 | 2.4922 | 2.5428 | 2.5428 |  |

The rows on this bench, as signoff printed them:

    row comp_delay, met on the schematic: 5.3407 ns (at most 25) at slow_hot; 4 values from 2.5428 to 5.3407
