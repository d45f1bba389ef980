# span over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim` on 2026-12-20 15:06 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vout_c0_mv | vout_c31_mv | vout_c32_mv | vin_cm | vout_c63_mv | span_mv | lsb_mv | failure |
|---|---|---|---|---|---|---|---|---|
| typ | 96.319 | 1.5289 | -1.5289 | 0.67725 | -96.319 | 96.319 | 3.0578 |  |
| slow_cold | 104.73 | 1.6623 | -1.6623 | 0.63365 | -104.73 | 104.73 | 3.3247 |  |
| slow_hot | 106.19 | 1.6857 | -1.6857 | 0.6379 | -106.19 | 106.19 | 3.3712 |  |
| fast_cold | 86.628 | 1.3751 | -1.3751 | 0.71661 | -86.628 | 86.628 | 2.7501 |  |

The rows on this bench, as signoff printed them:

    row dac_span, met on the schematic: 86.6283 mV (at least 80) at fast_cold; 4 values from 86.628 to 106.19
