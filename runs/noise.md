# noise over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim` on 2026-12-20 15:06 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | in_pa_c0 | vin_cm | zt_dbohm | in_pa_c32 | in_pa_c63 | in_pa | failure |
|---|---|---|---|---|---|---|---|
| typ | 4.3147 | 0.67725 | 71.02 | 4.2166 | 4.3157 | 4.3157 |  |
| slow_cold | 3.6258 | 0.63365 | 71.404 | 3.5095 | 3.6271 | 3.6271 |  |
| slow_hot | 4.8338 | 0.6379 | 71.503 | 4.776 | 4.8345 | 4.8345 |  |
| fast_cold | 3.7517 | 0.71661 | 70.38 | 3.5819 | 3.7523 | 3.7523 |  |

The rows on this bench, as signoff printed them:

    row noise, met on the schematic: 4.83451 pA/rtHz (at most 8) at slow_hot; 4 values from 3.6271 to 4.8345
