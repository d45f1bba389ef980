# hd3 over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -schematic -out runs/schematic ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:23 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs_schematic --schematic`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vout_vpp | p_mw | hd3_dbc | failure |
|---|---|---|---|---|---|
| typ | 0.663 | 0.59988 | 2.1206 | -86.299 |  |
| slow_cold | 0.6214 | 0.5999 | 1.8502 | -108.73 |  |
| slow_hot | 0.62101 | 0.59985 | 1.9256 | -82.037 |  |
| fast_cold | 0.70461 | 0.5999 | 2.3363 | -90.138 |  |
| typ bw=1 | 0.663 | 0.59987 | 2.1206 | -81.923 |  |
| typ bw=2 | 0.663 | 0.59987 | 2.1206 | -79.076 |  |
| slow_cold bw=1 | 0.6214 | 0.59989 | 1.8503 | -86.272 |  |
| slow_cold bw=2 | 0.6214 | 0.5999 | 1.8475 | -79.61 |  |
| slow_hot bw=1 | 0.62101 | 0.5998 | 1.9256 | -78.302 |  |
| slow_hot bw=2 | 0.62101 | 0.59982 | 1.9255 | -74.041 |  |
| fast_cold bw=1 | 0.70461 | 0.59993 | 2.3366 | -85.026 |  |
| fast_cold bw=2 | 0.70461 | 0.59993 | 2.3366 | -82.498 |  |

The rows on this bench, as signoff printed them:

    row hd3, met on the schematic: -82.0371 dBc (at most -50) at slow_hot; 4 values from -108.73 to -82.037
    row hd3_modes, met on the schematic: -74.0411 dBc (at most -50) at slow_hot bw=2; 8 values from -86.272 to -74.041
    row power_modes, met on the schematic: 2.3366 mW (at most 3.6) at fast_cold bw=2; 8 values from 1.8475 to 2.3366
