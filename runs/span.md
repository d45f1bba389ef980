# span over the corners

Made by `tclsh scripts/corners.tcl ota_ol loop cmloop hd3 noise span railstart channel trim bias dac comp` on 2026-12-20 06:13 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop hd3 noise span railstart channel trim bias dac comp --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 2`.
Generated file; failures are recorded, not dropped.

| run | vout_c0_mv | vout_c31_mv | vout_c32_mv | vin_cm | vout_c63_mv | span_mv | lsb_mv | failure |
|---|---|---|---|---|---|---|---|---|
| typ | 96.513 | 1.532 | -1.532 | 0.67283 | -96.513 | 96.513 | 3.0639 |  |
| slow_cold | 104.8 | 1.6636 | -1.6636 | 0.63096 | -104.8 | 104.8 | 3.3271 |  |
| slow_hot | 106.45 | 1.6898 | -1.6898 | 0.63252 | -106.45 | 106.45 | 3.3794 |  |
| fast_cold | 86.741 | 1.3768 | -1.3768 | 0.71309 | -86.741 | 86.741 | 2.7537 |  |

The rows on this bench, as signoff printed them:

    row dac_span, met on the schematic: 86.7413 mV (at least 80) at fast_cold; 4 values from 86.741 to 106.45
