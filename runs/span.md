# span over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 02:38 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vout_c0_mv | vout_c31_mv | vout_c32_mv | vin_cm | vout_c63_mv | span_mv | lsb_mv | failure |
|---|---|---|---|---|---|---|---|---|
| typ | 96.308 | 1.5287 | -1.5287 | 0.66311 | -96.308 | 96.308 | 3.0574 |  |
| slow_cold | 104.72 | 1.6622 | -1.6622 | 0.6215 | -104.72 | 104.72 | 3.3243 |  |
| slow_hot | 106.18 | 1.6854 | -1.6854 | 0.62116 | -106.18 | 106.18 | 3.3708 |  |
| fast_cold | 86.62 | 1.3749 | -1.3749 | 0.70469 | -86.62 | 86.62 | 2.7498 |  |

The rows on this bench, as signoff printed them:

    row dac_span, met on the schematic: 86.6199 mV (at least 80) at fast_cold; 4 values from 86.62 to 106.18
