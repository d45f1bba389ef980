# hd3 over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp startup model channel trim` on 2026-12-20 18:42 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp startup model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vout_vpp | hd3_dbc | failure |
|---|---|---|---|---|
| typ | 0.66311 | 0.5999 | -85.498 |  |
| slow_cold | 0.6215 | 0.59991 | -88.549 |  |
| slow_hot | 0.62115 | 0.59981 | -80.673 |  |
| fast_cold | 0.70469 | 0.59991 | -89.748 |  |

The rows on this bench, as signoff printed them:

    row hd3, met on the schematic: -80.673 dBc (at most -50) at slow_hot; 4 values from -89.748 to -80.673
