# noise over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-20 20:29 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | in_pa_c0 | vin_cm | zt_dbohm | in_pa_c32 | in_pa_c63 | in_pa | failure |
|---|---|---|---|---|---|---|---|
| typ | 4.336 | 0.66311 | 70.971 | 4.2402 | 4.3368 | 4.3368 |  |
| slow_cold | 3.6662 | 0.6215 | 71.248 | 3.5533 | 3.6673 | 3.6673 |  |
| slow_hot | 4.8724 | 0.62116 | 71.416 | 4.8161 | 4.8729 | 4.8729 |  |
| fast_cold | 3.7627 | 0.70469 | 70.351 | 3.5963 | 3.7631 | 3.7631 |  |
| typ bw=1 | 4.285 | 0.66311 | 71.72 | 4.1877 | 4.2857 | 4.2857 |  |
| typ bw=2 | 4.2686 | 0.66311 | 71.932 | 4.1707 | 4.2694 | 4.2694 |  |
| slow_cold bw=1 | 3.6028 | 0.6215 | 72.314 | 3.4875 | 3.6038 | 3.6038 |  |
| slow_cold bw=2 | 3.5802 | 0.6215 | 72.65 | 3.4639 | 3.5812 | 3.5812 |  |
| slow_hot bw=1 | 4.7928 | 0.62116 | 72.471 | 4.7354 | 4.7934 | 4.7934 |  |
| slow_hot bw=2 | 4.7678 | 0.62116 | 72.788 | 4.7099 | 4.7684 | 4.7684 |  |
| fast_cold bw=1 | 3.7315 | 0.70469 | 70.859 | 3.5632 | 3.7319 | 3.7319 |  |
| fast_cold bw=2 | 3.721 | 0.70469 | 70.997 | 3.552 | 3.7215 | 3.7215 |  |

The rows on this bench, as signoff printed them:

    row noise, met on the schematic: 4.87293 pA/rtHz (at most 8) at slow_hot; 4 values from 3.6673 to 4.8729
    row noise_modes, met on the schematic: 4.79338 pA/rtHz (at most 8) at slow_hot bw=1; 8 values from 3.5812 to 4.7934
