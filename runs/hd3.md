# hd3 over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:33 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vout_vpp | p_mw | hd3_dbc | failure |
|---|---|---|---|---|---|
| typ | 0.663 | 0.59987 | 2.1209 | -85.584 |  |
| slow_cold | 0.6214 | 0.5999 | 1.8478 | -100.3 |  |
| slow_hot | 0.62101 | 0.59981 | 1.9259 | -81.133 |  |
| fast_cold | 0.70461 | 0.59994 | 2.3368 | -89.678 |  |
| typ bw=1 | 0.663 | 0.5999 | 2.1211 | -79.177 |  |
| typ bw=2 | 0.663 | 0.59985 | 2.1016 | -75.106 |  |
| slow_cold bw=1 | 0.6214 | 0.59992 | 1.848 | -83.788 |  |
| slow_cold bw=2 | 0.6214 | 0.59991 | 1.8482 | -76.19 |  |
| slow_hot bw=1 | 0.62101 | 0.59978 | 1.9172 | -75.845 |  |
| slow_hot bw=2 | 0.62101 | 0.59977 | 1.9172 | -71.382 |  |
| fast_cold bw=1 | 0.70461 | 0.59989 | 2.3372 | -82.45 |  |
| fast_cold bw=2 | 0.70461 | 0.59992 | 2.3375 | -77.545 |  |

The rows on this bench, as signoff printed them:

    row hd3, met: -81.1328 dBc (at most -50) at slow_hot; 4 values from -100.3 to -81.133
    row hd3_modes, met: -71.382 dBc (at most -50) at slow_hot bw=2; 8 values from -83.788 to -71.382
    row power_modes, met: 2.33748 mW (at most 3.6) at fast_cold bw=2; 8 values from 1.848 to 2.3375
