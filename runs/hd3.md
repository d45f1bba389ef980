# hd3 over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim` on 2026-12-20 15:06 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vout_vpp | hd3_dbc | failure |
|---|---|---|---|---|
| typ | 0.67725 | 0.59989 | -84.658 |  |
| slow_cold | 0.63365 | 0.59991 | -87.753 |  |
| slow_hot | 0.6379 | 0.5998 | -79.456 |  |
| fast_cold | 0.71661 | 0.5999 | -89.173 |  |

The rows on this bench, as signoff printed them:

    row hd3, met on the schematic: -79.4556 dBc (at most -50) at slow_hot; 4 values from -89.173 to -79.456
