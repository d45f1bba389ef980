# loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -schematic -out runs/schematic ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:23 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs_schematic --schematic`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.663 | 60.021 | 286.19 |  |
| slow_cold | 0.6214 | 57.355 | 299.73 |  |
| slow_hot | 0.62101 | 60.358 | 244.49 |  |
| fast_cold | 0.70461 | 58.614 | 339.76 |  |
| typ bw=1 | 0.663 | 61.45 | 275.96 |  |
| typ bw=2 | 0.663 | 64.11 | 256.11 |  |
| slow_cold bw=1 | 0.6214 | 60.553 | 289.27 |  |
| slow_cold bw=2 | 0.6214 | 64.712 | 284.38 |  |
| slow_hot bw=1 | 0.62101 | 61.879 | 235.13 |  |
| slow_hot bw=2 | 0.62101 | 65.522 | 221.43 |  |
| fast_cold bw=1 | 0.70461 | 60.074 | 327.54 |  |
| fast_cold bw=2 | 0.70461 | 62.039 | 301.37 |  |

The rows on this bench, as signoff printed them:

    row loop_pm, met on the schematic: 57.3551 deg (at least 55) at slow_cold; 4 values from 57.355 to 60.358
    row loop_pm_modes, met on the schematic: 60.074 deg (at least 55) at fast_cold bw=1; 8 values from 60.074 to 65.522
