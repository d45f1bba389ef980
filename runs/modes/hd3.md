# hd3 over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -out runs/modes zt loop cmloop hd3 noise ota_ol modes` on 2026-12-20 19:07 UTC, which ran `signoff sim signoff/britia.toml zt loop cmloop hd3 noise ota_ol modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vout_vpp | p_mw | hd3_dbc | failure |
|---|---|---|---|---|---|
| typ | 0.67725 | 0.59987 | 2.1313 | -84.889 |  |
| slow_cold | 0.63365 | 0.59994 | 1.8591 | -97.133 |  |
| slow_hot | 0.6379 | 0.59979 | 1.9363 | -79.928 |  |
| fast_cold | 0.71661 | 0.59993 | 2.3083 | -89.285 |  |
| typ bw=1 | 0.67725 | 0.59986 | 2.1315 | -79.487 |  |
| typ bw=2 | 0.67725 | 0.59987 | 2.1315 | -75.636 |  |
| slow_cold bw=1 | 0.63365 | 0.59989 | 1.8592 | -83.369 |  |
| slow_cold bw=2 | 0.63365 | 0.59993 | 1.8593 | -76.211 |  |
| slow_hot bw=1 | 0.6379 | 0.59979 | 1.9363 | -75.274 |  |
| slow_hot bw=2 | 0.6379 | 0.59978 | 1.9363 | -70.5 |  |
| fast_cold bw=1 | 0.71661 | 0.59989 | 2.3087 | -83.037 |  |
| fast_cold bw=2 | 0.71662 | 0.59989 | 2.3089 | -78.96 |  |

The rows on this bench, as signoff printed them:

    row hd3, met on the schematic: -79.9284 dBc (at most -50) at slow_hot; 4 values from -97.133 to -79.928
    row hd3_modes, met on the schematic: -70.4998 dBc (at most -50) at slow_hot bw=2; 8 values from -83.369 to -70.5
    row power_modes, met on the schematic: 2.30886 mW (at most 3.6) at fast_cold bw=2; 8 values from 1.8592 to 2.3089
