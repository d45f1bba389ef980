# noise over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 02:38 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | in_pa_c0 | vin_cm | zt_dbohm | in_pa_c32 | in_pa_c63 | in_pa | failure |
|---|---|---|---|---|---|---|---|
| typ | 4.3193 | 0.66311 | 70.972 | 4.239 | 4.3176 | 4.3193 |  |
| slow_cold | 3.6479 | 0.6215 | 71.248 | 3.5527 | 3.6461 | 3.6479 |  |
| slow_hot | 4.8623 | 0.62116 | 71.417 | 4.816 | 4.8618 | 4.8623 |  |
| fast_cold | 3.7361 | 0.70469 | 70.351 | 3.5954 | 3.7326 | 3.7361 |  |
| typ bw=1 | 4.2674 | 0.66311 | 71.721 | 4.1861 | 4.2659 | 4.2674 |  |
| typ bw=2 | 4.2507 | 0.66311 | 71.933 | 4.1689 | 4.2493 | 4.2507 |  |
| slow_cold bw=1 | 3.5832 | 0.6215 | 72.314 | 3.4864 | 3.5817 | 3.5832 |  |
| slow_cold bw=2 | 3.5601 | 0.6215 | 72.651 | 3.4626 | 3.5587 | 3.5601 |  |
| slow_hot bw=1 | 4.7818 | 0.62116 | 72.472 | 4.7346 | 4.7814 | 4.7818 |  |
| slow_hot bw=2 | 4.7564 | 0.62116 | 72.789 | 4.7087 | 4.756 | 4.7564 |  |
| fast_cold bw=1 | 3.7041 | 0.70469 | 70.859 | 3.562 | 3.7009 | 3.7041 |  |
| fast_cold bw=2 | 3.6934 | 0.70469 | 70.997 | 3.5507 | 3.6904 | 3.6934 |  |

The rows on this bench, as signoff printed them:

    row noise, met on the schematic: 4.86229 pA/rtHz (at most 8) at slow_hot; 4 values from 3.6479 to 4.8623
    row noise_modes, met on the schematic: 4.78179 pA/rtHz (at most 8) at slow_hot bw=1; 8 values from 3.5601 to 4.7818
