# cmloop over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -schematic -out runs/schematic ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:23 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs_schematic --schematic`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.663 | 67.483 | 3.9872 |  |
| slow_cold | 0.6214 | 63.826 | 4.2271 |  |
| slow_hot | 0.62101 | 66.062 | 3.6848 |  |
| fast_cold | 0.70461 | 69.636 | 4.3654 |  |
| typ bw=1 | 0.663 | 72.377 | 4.0887 |  |
| typ bw=2 | 0.663 | 75.077 | 4.1126 |  |
| slow_cold bw=1 | 0.6214 | 69.698 | 4.4002 |  |
| slow_cold bw=2 | 0.6214 | 73.178 | 4.4497 |  |
| slow_hot bw=1 | 0.62101 | 71.522 | 3.7996 |  |
| slow_hot bw=2 | 0.62101 | 74.624 | 3.8294 |  |
| fast_cold bw=1 | 0.70461 | 73.935 | 4.4549 |  |
| fast_cold bw=2 | 0.70461 | 76.254 | 4.4748 |  |

The rows on this bench, as signoff printed them:

    row cm_pm, met on the schematic: 63.8261 deg (at least 55) at slow_cold; 4 values from 63.826 to 69.636
    row cm_pm_modes, met on the schematic: 69.6977 deg (at least 55) at slow_cold bw=1; 8 values from 69.698 to 76.254
