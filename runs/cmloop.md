# cmloop over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp startup model channel trim` on 2026-12-20 18:42 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp startup model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.66311 | 66.844 | 4.0652 |  |
| slow_cold | 0.6215 | 63.347 | 4.3047 |  |
| slow_hot | 0.62115 | 65.779 | 3.7304 |  |
| fast_cold | 0.70469 | 68.56 | 4.4955 |  |

The rows on this bench, as signoff printed them:

    row cm_pm, met on the schematic: 63.3469 deg (at least 55) at slow_cold; 4 values from 63.347 to 68.56
