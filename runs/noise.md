# noise over the corners

Made by `tclsh scripts/corners.tcl ota_ol loop cmloop hd3 noise span railstart channel trim bias dac comp` on 2026-12-20 06:13 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop hd3 noise span railstart channel trim bias dac comp --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 2`.
Generated file; failures are recorded, not dropped.

| run | in_pa_c0 | vin_cm | zt_dbohm | in_pa_c32 | in_pa_c63 | in_pa | failure |
|---|---|---|---|---|---|---|---|
| typ | 4.8068 | 0.67283 | 71.064 | 4.7161 | 4.8068 | 4.8068 |  |
| slow_cold | 4.0054 | 0.63096 | 71.446 | 3.898 | 4.0054 | 4.0054 |  |
| slow_hot | 5.5522 | 0.63252 | 71.564 | 5.4997 | 5.5522 | 5.5522 |  |
| fast_cold | 4.0653 | 0.71309 | 70.408 | 3.9052 | 4.0653 | 4.0653 |  |

The rows on this bench, as signoff printed them:

    row noise, met on the schematic: 5.55218 pA/rtHz (at most 8) at slow_hot; 4 values from 4.0054 to 5.5522
