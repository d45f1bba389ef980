# noise over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim` on 2026-12-20 08:16 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | in_pa_c0 | vin_cm | zt_dbohm | in_pa_c32 | in_pa_c63 | in_pa | failure |
|---|---|---|---|---|---|---|---|
| typ | 4.477 | 0.67413 | 71.019 | 4.3813 | 4.4779 | 4.4779 |  |
| slow_cold | 3.758 | 0.63162 | 71.403 | 3.6449 | 3.7591 | 3.7591 |  |
| slow_hot | 5.0346 | 0.63414 | 71.502 | 4.9777 | 5.0352 | 5.0352 |  |
| fast_cold | 3.8692 | 0.71411 | 70.379 | 3.7031 | 3.8698 | 3.8698 |  |

The rows on this bench, as signoff printed them:

    row noise, met on the schematic: 5.03523 pA/rtHz (at most 8) at slow_hot; 4 values from 3.7591 to 5.0352
