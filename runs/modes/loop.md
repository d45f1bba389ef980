# loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -out runs/modes zt loop cmloop hd3 noise ota_ol modes` on 2026-12-20 19:07 UTC, which ran `signoff sim signoff/britia.toml zt loop cmloop hd3 noise ota_ol modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.67725 | 61.434 | 238.77 |  |
| slow_cold | 0.63365 | 58.351 | 253.79 |  |
| slow_hot | 0.6379 | 62.047 | 203.39 |  |
| fast_cold | 0.71661 | 59.797 | 285.14 |  |
| typ bw=1 | 0.67725 | 62.532 | 226.56 |  |
| typ bw=2 | 0.67725 | 64.603 | 204.96 |  |
| slow_cold bw=1 | 0.63365 | 60.619 | 239.54 |  |
| slow_cold bw=2 | 0.63365 | 65.512 | 228.64 |  |
| slow_hot bw=1 | 0.6379 | 63.225 | 192.83 |  |
| slow_hot bw=2 | 0.6379 | 66.451 | 176.51 |  |
| fast_cold bw=1 | 0.71661 | 60.868 | 270.22 |  |
| fast_cold bw=2 | 0.71662 | 62.123 | 242.62 |  |

The rows on this bench, as signoff printed them:

    row loop_pm, met on the schematic: 58.3511 deg (at least 55) at slow_cold; 4 values from 58.351 to 62.047
    row loop_pm_modes, met on the schematic: 60.6193 deg (at least 55) at slow_cold bw=1; 8 values from 60.619 to 66.451
