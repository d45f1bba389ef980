# noise over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim` on 2026-12-20 06:52 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | in_pa_c0 | vin_cm | zt_dbohm | in_pa_c32 | in_pa_c63 | in_pa | failure |
|---|---|---|---|---|---|---|---|
| typ | 4.4768 | 0.67413 | 71.019 | 4.3812 | 4.4779 | 4.4779 |  |
| slow_cold | 3.758 | 0.63162 | 71.403 | 3.6449 | 3.7592 | 3.7592 |  |
| slow_hot | 5.0345 | 0.63414 | 71.502 | 4.9776 | 5.0352 | 5.0352 |  |
| fast_cold | 3.869 | 0.71411 | 70.379 | 3.7029 | 3.8697 | 3.8697 |  |

The rows on this bench, as signoff printed them:

    row noise, met on the schematic: 5.03524 pA/rtHz (at most 8) at slow_hot; 4 values from 3.7592 to 5.0352
