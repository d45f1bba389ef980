# noise over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -out runs/modes zt loop cmloop hd3 noise ota_ol modes` on 2026-12-20 19:07 UTC, which ran `signoff sim signoff/britia.toml zt loop cmloop hd3 noise ota_ol modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | in_pa_c0 | vin_cm | zt_dbohm | in_pa_c32 | in_pa_c63 | in_pa | failure |
|---|---|---|---|---|---|---|---|
| typ | 4.3299 | 0.67725 | 70.972 | 4.2322 | 4.3308 | 4.3308 |  |
| slow_cold | 3.6566 | 0.63365 | 71.27 | 3.5413 | 3.6578 | 3.6578 |  |
| slow_hot | 4.8605 | 0.6379 | 71.421 | 4.803 | 4.8612 | 4.8612 |  |
| fast_cold | 3.7608 | 0.71661 | 70.351 | 3.5915 | 3.7614 | 3.7614 |  |
| typ bw=1 | 4.2792 | 0.67725 | 71.72 | 4.18 | 4.2801 | 4.2801 |  |
| typ bw=2 | 4.263 | 0.67725 | 71.932 | 4.1632 | 4.2639 | 4.2639 |  |
| slow_cold bw=1 | 3.5968 | 0.63365 | 72.323 | 3.4792 | 3.5979 | 3.5979 |  |
| slow_cold bw=2 | 3.576 | 0.63365 | 72.65 | 3.4574 | 3.5771 | 3.5771 |  |
| slow_hot bw=1 | 4.7821 | 0.6379 | 72.472 | 4.7234 | 4.7827 | 4.7827 |  |
| slow_hot bw=2 | 4.7576 | 0.6379 | 72.788 | 4.6984 | 4.7582 | 4.7582 |  |
| fast_cold bw=1 | 3.7296 | 0.71661 | 70.859 | 3.5585 | 3.7303 | 3.7303 |  |
| fast_cold bw=2 | 3.7193 | 0.71662 | 70.997 | 3.5473 | 3.72 | 3.72 |  |

The rows on this bench, as signoff printed them:

    row noise, met on the schematic: 4.86115 pA/rtHz (at most 8) at slow_hot; 4 values from 3.6578 to 4.8612
    row noise_modes, met on the schematic: 4.78271 pA/rtHz (at most 8) at slow_hot bw=1; 8 values from 3.5771 to 4.7827
