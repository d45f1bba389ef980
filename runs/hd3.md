# hd3 over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 02:38 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vout_vpp | p_mw | hd3_dbc | failure |
|---|---|---|---|---|---|
| typ | 0.66311 | 0.59987 | 2.1218 | -85.63 |  |
| slow_cold | 0.6215 | 0.59993 | 1.8478 | -101.5 |  |
| slow_hot | 0.62116 | 0.59981 | 1.9261 | -81.158 |  |
| fast_cold | 0.70469 | 0.59994 | 2.3384 | -89.747 |  |
| typ bw=1 | 0.66311 | 0.59987 | 2.122 | -80.109 |  |
| typ bw=2 | 0.66311 | 0.59989 | 2.1025 | -76.542 |  |
| slow_cold bw=1 | 0.6215 | 0.59988 | 1.8479 | -83.461 |  |
| slow_cold bw=2 | 0.6215 | 0.59991 | 1.8481 | -76.922 |  |
| slow_hot bw=1 | 0.62116 | 0.59979 | 1.9174 | -76.481 |  |
| slow_hot bw=2 | 0.62116 | 0.59979 | 1.9175 | -72.027 |  |
| fast_cold bw=1 | 0.70469 | 0.59989 | 2.3388 | -83.375 |  |
| fast_cold bw=2 | 0.70469 | 0.59992 | 2.3391 | -79.424 |  |

The rows on this bench, as signoff printed them:

    row hd3, met on the schematic: -81.1579 dBc (at most -50) at slow_hot; 4 values from -101.5 to -81.158
    row hd3_modes, met on the schematic: -72.0272 dBc (at most -50) at slow_hot bw=2; 8 values from -83.461 to -72.027
    row power_modes, met on the schematic: 2.3391 mW (at most 3.6) at fast_cold bw=2; 8 values from 1.8479 to 2.3391
