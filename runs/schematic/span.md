# span over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -schematic -out runs/schematic ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:23 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs_schematic --schematic`.
Generated file; failures are recorded, not dropped.

| run | vout_c0_mv | vout_c31_mv | vout_c32_mv | vin_cm | vout_c63_mv | span_mv | lsb_mv | failure |
|---|---|---|---|---|---|---|---|---|
| typ | 96.274 | 1.5282 | -1.5282 | 0.663 | -96.274 | 96.274 | 3.0563 |  |
| slow_cold | 104.74 | 1.6626 | -1.6626 | 0.6214 | -104.74 | 104.74 | 3.3251 |  |
| slow_hot | 106.18 | 1.6855 | -1.6855 | 0.62101 | -106.18 | 106.18 | 3.3709 |  |
| fast_cold | 86.563 | 1.374 | -1.374 | 0.70461 | -86.563 | 86.563 | 2.748 |  |

The rows on this bench, as signoff printed them:

    row dac_span, met on the schematic: 86.5626 mV (at least 80) at fast_cold; 4 values from 86.563 to 106.18
