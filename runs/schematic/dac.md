# dac over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -schematic -out runs/schematic ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:23 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs_schematic --schematic`.
Generated file; failures are recorded, not dropped.

| run | iu_ua | ibd_ua | vin_cm | vhi | dac_ratio_pct | unit_margin_mv | switch_margin_mv | dac_margin_mv | replica_margin_mv | yd_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.77331 | 10.037 | 0.663 | 0.91035 | 0.16447 | 127.33 | 128.43 | 127.33 | -19.204 | -13.916 |  |
| slow_cold | 0.77023 | 10.006 | 0.6214 | 1.03 | 0.070398 | 186.52 | 101.28 | 101.28 | 25.38 | -5.4751 |  |
| slow_hot | 0.77126 | 10.021 | 0.62101 | 0.95998 | 0.058486 | 90.402 | 62.005 | 62.005 | 8.8434 | -5.3266 |  |
| fast_cold | 0.7754 | 10.054 | 0.70461 | 0.86112 | 0.26372 | 158.2 | 208.97 | 158.2 | -32.716 | -19.568 |  |

The rows on this bench, as signoff printed them:

    row dac_headroom, met on the schematic: 62.0047 mV (at least 50) at slow_hot; 4 values from 62.005 to 158.2
