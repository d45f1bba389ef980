# cmloop over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:33 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.663 | 67.572 | 3.9625 |  |
| slow_cold | 0.6214 | 64.278 | 4.1904 |  |
| slow_hot | 0.62101 | 66.524 | 3.6391 |  |
| fast_cold | 0.70461 | 69.286 | 4.3863 |  |
| typ bw=1 | 0.663 | 72.501 | 4.0546 |  |
| typ bw=2 | 0.663 | 75.194 | 4.0758 |  |
| slow_cold bw=1 | 0.6214 | 70.233 | 4.3554 |  |
| slow_cold bw=2 | 0.6214 | 73.724 | 4.4028 |  |
| slow_hot bw=1 | 0.62101 | 72.013 | 3.7449 |  |
| slow_hot bw=2 | 0.62101 | 75.093 | 3.7717 |  |
| fast_cold bw=1 | 0.70461 | 73.603 | 4.4666 |  |
| fast_cold bw=2 | 0.70461 | 75.928 | 4.4839 |  |

The rows on this bench, as signoff printed them:

    row cm_pm, met: 64.2782 deg (at least 55) at slow_cold; 4 values from 64.278 to 69.286
    row cm_pm_modes, met: 70.2333 deg (at least 55) at slow_cold bw=1; 8 values from 70.233 to 75.928
