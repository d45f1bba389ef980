# ota_ol over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim` on 2026-12-20 06:52 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | gain_db | dc_gain_db | ugf | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ | 0.67413 | 37.399 | 47.458 | 158990000.0 | 158.99 |  |
| slow_cold | 0.63162 | 38.811 | 50.521 | 164370000.0 | 164.37 |  |
| slow_hot | 0.63414 | 35.342 | 45.948 | 128440000.0 | 128.44 |  |
| fast_cold | 0.71411 | 39.655 | 49.062 | 203690000.0 | 203.69 |  |

The rows on this bench, as signoff printed them:

    row ol_gain, met on the schematic: 35.34174 dB (at least 30) at slow_hot; 4 values from 35.342 to 39.655
    row ol_gain_stretch, missed on the schematic: 35.34174 dB (at least 36) at slow_hot; 4 values from 35.342 to 39.655, 1 outside
