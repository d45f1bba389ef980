# hd3 over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-20 20:29 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vout_vpp | p_mw | hd3_dbc | failure |
|---|---|---|---|---|---|
| typ | 0.66311 | 0.59987 | 2.1218 | -85.767 |  |
| slow_cold | 0.6215 | 0.59994 | 1.8504 | -102.43 |  |
| slow_hot | 0.62116 | 0.59981 | 1.9261 | -81.29 |  |
| fast_cold | 0.70469 | 0.59993 | 2.3384 | -89.871 |  |
| typ bw=1 | 0.66311 | 0.59986 | 2.122 | -80.262 |  |
| typ bw=2 | 0.66311 | 0.59987 | 2.1221 | -76.731 |  |
| slow_cold bw=1 | 0.6215 | 0.59989 | 1.8506 | -83.74 |  |
| slow_cold bw=2 | 0.6215 | 0.59993 | 1.8507 | -77.106 |  |
| slow_hot bw=1 | 0.62116 | 0.59981 | 1.9261 | -76.624 |  |
| slow_hot bw=2 | 0.62116 | 0.5998 | 1.9262 | -72.209 |  |
| fast_cold bw=1 | 0.70469 | 0.59989 | 2.3387 | -83.543 |  |
| fast_cold bw=2 | 0.70469 | 0.59991 | 2.3 | -79.607 |  |

The rows on this bench, as signoff printed them:

    row hd3, met on the schematic: -81.2901 dBc (at most -50) at slow_hot; 4 values from -102.43 to -81.29
    row hd3_modes, met on the schematic: -72.209 dBc (at most -50) at slow_hot bw=2; 8 values from -83.74 to -72.209
    row power_modes, met on the schematic: 2.33874 mW (at most 3.6) at fast_cold bw=1; 8 values from 1.8506 to 2.3387
