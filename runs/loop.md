# loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim` on 2026-12-20 06:52 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.67413 | 73.448 | 254.9 |  |
| slow_cold | 0.63162 | 74.507 | 283.88 |  |
| slow_hot | 0.63414 | 75.022 | 217.03 |  |
| fast_cold | 0.71411 | 71.175 | 304.94 |  |

The rows on this bench, as signoff printed them:

    row loop_pm, met on the schematic: 71.1748 deg (at least 55) at fast_cold; 4 values from 71.175 to 75.022
