# comp over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:33 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vneg | vpos | vin_neg_mv | vin_pos_mv | q1 | q2 | q3 | q4 | q5 | comp_errors | tr2 | tf3 | tr4 | tf5 | delay_pos_ns | delay_neg_ns | comp_delay_ns | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.663 | -0.00099385 | 0.00099388 | -0.99386 | 0.99388 | -0.6 | 0.59999 | -0.6 | 0.59999 | -0.6 | 0 | 3.5577e-7 | 5.5595e-7 | 7.5577e-7 | 9.5595e-7 | 5.7685 | 5.9467 | 5.9467 |  |
| slow_cold | 0.6214 | -0.00098304 | 0.00098305 | -0.98304 | 0.98304 | -0.57 | 0.57 | -0.57 | 0.57 | -0.57 | 0 | 3.5593e-7 | 5.5622e-7 | 7.5593e-7 | 9.5622e-7 | 5.9272 | 6.2207 | 6.2207 |  |
| slow_hot | 0.62101 | -0.00098254 | 0.00098254 | -0.98254 | 0.98254 | -0.57 | 0.56999 | -0.57 | 0.56999 | -0.57 | 0 | 3.5852e-7 | 5.5873e-7 | 7.5852e-7 | 9.5873e-7 | 8.5179 | 8.7316 | 8.7316 |  |
| fast_cold | 0.70461 | -0.00099829 | 0.00099815 | -0.99829 | 0.99815 | -0.63 | 0.63 | -0.63 | 0.63 | -0.63 | 0 | 3.538e-7 | 5.5394e-7 | 7.538e-7 | 9.5395e-7 | 3.8011 | 3.945 | 3.945 |  |

The rows on this bench, as signoff printed them:

    row comp_delay, met: 8.7316 ns (at most 25) at slow_hot; 4 values from 3.945 to 8.7316
