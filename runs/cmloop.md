# cmloop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-20 20:29 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.66311 | 67.03 | 4.0578 |  |
| slow_cold | 0.6215 | 63.77 | 4.281 |  |
| slow_hot | 0.62116 | 65.959 | 3.7201 |  |
| fast_cold | 0.70469 | 68.793 | 4.4901 |  |
| typ bw=1 | 0.66311 | 72.05 | 4.1567 |  |
| typ bw=2 | 0.66311 | 74.903 | 4.18 |  |
| slow_cold bw=1 | 0.6215 | 69.795 | 4.4552 |  |
| slow_cold bw=2 | 0.6215 | 73.49 | 4.5088 |  |
| slow_hot bw=1 | 0.62116 | 71.554 | 3.8353 |  |
| slow_hot bw=2 | 0.62116 | 74.819 | 3.8654 |  |
| fast_cold bw=1 | 0.70469 | 73.216 | 4.5781 |  |
| fast_cold bw=2 | 0.70469 | 75.678 | 4.5971 |  |

The rows on this bench, as signoff printed them:

    row cm_pm, met on the schematic: 63.7696 deg (at least 55) at slow_cold; 4 values from 63.77 to 68.793
    row cm_pm_modes, met on the schematic: 69.7947 deg (at least 55) at slow_cold bw=1; 8 values from 69.795 to 75.678
