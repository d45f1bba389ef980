# hd3 over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim` on 2026-12-20 08:16 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vout_vpp | hd3_dbc | failure |
|---|---|---|---|---|
| typ | 0.67413 | 0.59987 | -84.652 |  |
| slow_cold | 0.63162 | 0.5999 | -87.601 |  |
| slow_hot | 0.63414 | 0.59979 | -79.268 |  |
| fast_cold | 0.71411 | 0.59994 | -89.241 |  |

The rows on this bench, as signoff printed them:

    row hd3, met on the schematic: -79.2683 dBc (at most -50) at slow_hot; 4 values from -89.241 to -79.268
