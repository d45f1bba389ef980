# noise over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp startup model channel trim` on 2026-12-20 18:42 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp startup model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | in_pa_c0 | vin_cm | zt_dbohm | in_pa_c32 | in_pa_c63 | in_pa | failure |
|---|---|---|---|---|---|---|---|
| typ | 4.3205 | 0.66311 | 71.02 | 4.2243 | 4.3213 | 4.3213 |  |
| slow_cold | 3.6303 | 0.6215 | 71.404 | 3.5161 | 3.6313 | 3.6313 |  |
| slow_hot | 4.8443 | 0.62115 | 71.503 | 4.7877 | 4.8449 | 4.8449 |  |
| fast_cold | 3.7536 | 0.70469 | 70.381 | 3.5867 | 3.754 | 3.754 |  |

The rows on this bench, as signoff printed them:

    row noise, met on the schematic: 4.84487 pA/rtHz (at most 8) at slow_hot; 4 values from 3.6313 to 4.8449
