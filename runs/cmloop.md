# cmloop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 02:38 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.66311 | 66.993 | 4.024 |  |
| slow_cold | 0.6215 | 63.717 | 4.2454 |  |
| slow_hot | 0.62116 | 65.963 | 3.6879 |  |
| fast_cold | 0.70469 | 68.723 | 4.4563 |  |
| typ bw=1 | 0.66311 | 72.001 | 4.1205 |  |
| typ bw=2 | 0.66311 | 74.838 | 4.143 |  |
| slow_cold bw=1 | 0.6215 | 69.745 | 4.4162 |  |
| slow_cold bw=2 | 0.6215 | 73.41 | 4.4662 |  |
| slow_hot bw=1 | 0.62116 | 71.535 | 3.7991 |  |
| slow_hot bw=2 | 0.62116 | 74.781 | 3.8283 |  |
| fast_cold bw=1 | 0.70469 | 73.13 | 4.5418 |  |
| fast_cold bw=2 | 0.70469 | 75.578 | 4.5602 |  |

The rows on this bench, as signoff printed them:

    row cm_pm, met on the schematic: 63.7172 deg (at least 55) at slow_cold; 4 values from 63.717 to 68.723
    row cm_pm_modes, met on the schematic: 69.7446 deg (at least 55) at slow_cold bw=1; 8 values from 69.745 to 75.578
