# noise over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -schematic -out runs/schematic ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:23 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs_schematic --schematic`.
Generated file; failures are recorded, not dropped.

| run | in_pa_c0 | vin_cm | zt_dbohm | in_pa_c32 | in_pa_c63 | in_pa | failure |
|---|---|---|---|---|---|---|---|
| typ | 4.3448 | 0.663 | 70.975 | 4.248 | 4.3448 | 4.3448 |  |
| slow_cold | 3.6723 | 0.6214 | 71.258 | 3.5578 | 3.6723 | 3.6723 |  |
| slow_hot | 4.8758 | 0.62101 | 71.426 | 4.8187 | 4.8758 | 4.8758 |  |
| fast_cold | 3.7707 | 0.70461 | 70.352 | 3.6031 | 3.7707 | 3.7707 |  |
| typ bw=1 | 4.2945 | 0.663 | 71.722 | 4.1963 | 4.2945 | 4.2945 |  |
| typ bw=2 | 4.279 | 0.663 | 71.925 | 4.1801 | 4.279 | 4.279 |  |
| slow_cold bw=1 | 3.6101 | 0.6214 | 72.322 | 3.4932 | 3.6101 | 3.6101 |  |
| slow_cold bw=2 | 3.5889 | 0.6214 | 72.644 | 3.471 | 3.5889 | 3.5889 |  |
| slow_hot bw=1 | 4.7978 | 0.62101 | 72.477 | 4.7396 | 4.7978 | 4.7978 |  |
| slow_hot bw=2 | 4.7742 | 0.62101 | 72.78 | 4.7155 | 4.7742 | 4.7742 |  |
| fast_cold bw=1 | 3.7397 | 0.70461 | 70.859 | 3.5702 | 3.7397 | 3.7397 |  |
| fast_cold bw=2 | 3.7296 | 0.70461 | 70.991 | 3.5594 | 3.7296 | 3.7296 |  |

The rows on this bench, as signoff printed them:

    row noise, met on the schematic: 4.8758 pA/rtHz (at most 8) at slow_hot; 4 values from 3.6723 to 4.8758
    row noise_modes, met on the schematic: 4.79782 pA/rtHz (at most 8) at slow_hot bw=1; 8 values from 3.5889 to 4.7978
