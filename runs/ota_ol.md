# ota_ol over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim` on 2026-12-20 08:16 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | gain_db | dc_gain_db | ugf | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ | 0.67413 | 37.39 | 47.458 | 158990000.0 | 158.99 |  |
| slow_cold | 0.63162 | 38.802 | 50.521 | 164360000.0 | 164.36 |  |
| slow_hot | 0.63414 | 35.333 | 45.948 | 128430000.0 | 128.43 |  |
| fast_cold | 0.71411 | 39.648 | 49.062 | 203680000.0 | 203.68 |  |

The rows on this bench, as signoff printed them:

    row ol_gain, met on the schematic: 35.3328 dB (at least 30) at slow_hot; 4 values from 35.333 to 39.648
    row ol_gain_stretch, missed on the schematic: 35.3328 dB (at least 36) at slow_hot; 4 values from 35.333 to 39.648, 1 outside
