# noise over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:33 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs`.
Generated file; failures are recorded, not dropped.

| run | in_pa_c0 | vin_cm | zt_dbohm | in_pa_c32 | in_pa_c63 | in_pa | failure |
|---|---|---|---|---|---|---|---|
| typ | 4.3207 | 0.663 | 70.966 | 4.2425 | 4.3202 | 4.3207 |  |
| slow_cold | 3.6497 | 0.6214 | 71.242 | 3.5568 | 3.6494 | 3.6497 |  |
| slow_hot | 4.8658 | 0.62101 | 71.413 | 4.8208 | 4.8661 | 4.8661 |  |
| fast_cold | 3.7356 | 0.70461 | 70.346 | 3.5977 | 3.7336 | 3.7356 |  |
| typ bw=1 | 4.2675 | 0.663 | 71.718 | 4.1878 | 4.2665 | 4.2675 |  |
| typ bw=2 | 4.2509 | 0.663 | 71.926 | 4.1705 | 4.2495 | 4.2509 |  |
| slow_cold bw=1 | 3.5827 | 0.6214 | 72.314 | 3.4876 | 3.5818 | 3.5827 |  |
| slow_cold bw=2 | 3.5597 | 0.6214 | 72.644 | 3.4635 | 3.5583 | 3.5597 |  |
| slow_hot bw=1 | 4.7827 | 0.62101 | 72.471 | 4.7365 | 4.7827 | 4.7827 |  |
| slow_hot bw=2 | 4.7572 | 0.62101 | 72.781 | 4.7104 | 4.7569 | 4.7572 |  |
| fast_cold bw=1 | 3.7031 | 0.70461 | 70.857 | 3.5634 | 3.7005 | 3.7031 |  |
| fast_cold bw=2 | 3.6926 | 0.70461 | 70.992 | 3.552 | 3.6896 | 3.6926 |  |

The rows on this bench, as signoff printed them:

    row noise, met: 4.86613 pA/rtHz (at most 8) at slow_hot; 4 values from 3.6497 to 4.8661
    row noise_modes, met: 4.7827 pA/rtHz (at most 8) at slow_hot bw=1; 8 values from 3.5597 to 4.7827
