# cmloop over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -out runs/modes zt loop cmloop hd3 noise ota_ol modes` on 2026-12-20 19:07 UTC, which ran `signoff sim signoff/britia.toml zt loop cmloop hd3 noise ota_ol modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.67725 | 66.737 | 4.0755 |  |
| slow_cold | 0.63365 | 63.569 | 4.3127 |  |
| slow_hot | 0.6379 | 66.812 | 3.6964 |  |
| fast_cold | 0.71661 | 67.021 | 4.543 |  |
| typ bw=1 | 0.67725 | 71.834 | 4.1555 |  |
| typ bw=2 | 0.67725 | 74.727 | 4.1689 |  |
| slow_cold bw=1 | 0.63365 | 69.66 | 4.4653 |  |
| slow_cold bw=2 | 0.63365 | 73.389 | 4.5064 |  |
| slow_hot bw=1 | 0.6379 | 72.39 | 3.7894 |  |
| slow_hot bw=2 | 0.6379 | 75.646 | 3.8087 |  |
| fast_cold bw=1 | 0.71661 | 71.58 | 4.612 |  |
| fast_cold bw=2 | 0.71662 | 74.107 | 4.621 |  |

The rows on this bench, as signoff printed them:

    row cm_pm, met on the schematic: 63.5691 deg (at least 55) at slow_cold; 4 values from 63.569 to 67.021
    row cm_pm_modes, met on the schematic: 69.6603 deg (at least 55) at slow_cold bw=1; 8 values from 69.66 to 75.646
