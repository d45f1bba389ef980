# loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp startup model channel trim` on 2026-12-20 18:42 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp startup model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.66311 | 67.042 | 265.83 |  |
| slow_cold | 0.6215 | 67.987 | 294.48 |  |
| slow_hot | 0.62115 | 68.494 | 226.75 |  |
| fast_cold | 0.70469 | 64.965 | 317.77 |  |

The rows on this bench, as signoff printed them:

    row loop_pm, met on the schematic: 64.9652 deg (at least 55) at fast_cold; 4 values from 64.965 to 68.494
