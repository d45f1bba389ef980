# hd3 over the corners

Made by `tclsh scripts/corners.tcl ota_ol loop cmloop hd3 noise span railstart channel trim bias dac comp` on 2026-12-20 06:13 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop hd3 noise span railstart channel trim bias dac comp --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 2`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vout_vpp | hd3_dbc | vds_margin_mv | failure |
|---|---|---|---|---|---|
| typ | 0.67283 | 0.59994 | -87.179 | 117.74 |  |
| slow_cold | 0.63096 | 0.59994 | -88.951 | 120.67 |  |
| slow_hot | 0.63252 | 0.59977 | -77.829 | 68.021 |  |
| fast_cold | 0.71309 | 0.59992 | -92.56 | 172.02 |  |

The rows on this bench, as signoff printed them:

    row hd3, met on the schematic: -77.8289 dBc (at most -50) at slow_hot; 4 values from -92.56 to -77.829
    row out_headroom, met on the schematic: 68.0207 mV (at least 50) at slow_hot; 4 values from 68.021 to 172.02
