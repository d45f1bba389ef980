# span over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim` on 2026-12-20 08:16 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vout_c0_mv | vout_c31_mv | vout_c32_mv | vin_cm | vout_c63_mv | span_mv | lsb_mv | failure |
|---|---|---|---|---|---|---|---|---|
| typ | 96.218 | 1.5273 | -1.5273 | 0.67413 | -96.218 | 96.218 | 3.0545 |  |
| slow_cold | 104.64 | 1.6609 | -1.6609 | 0.63162 | -104.64 | 104.64 | 3.3218 |  |
| slow_hot | 106.05 | 1.6834 | -1.6834 | 0.63414 | -106.05 | 106.05 | 3.3667 |  |
| fast_cold | 86.56 | 1.374 | -1.374 | 0.71411 | -86.56 | 86.56 | 2.7479 |  |

The rows on this bench, as signoff printed them:

    row dac_span, met on the schematic: 86.5603 mV (at least 80) at fast_cold; 4 values from 86.56 to 106.05
