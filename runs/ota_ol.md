# ota_ol over the corners

Made by `tclsh scripts/corners.tcl ota_ol loop cmloop hd3 noise span railstart channel trim bias dac comp` on 2026-12-20 06:13 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop hd3 noise span railstart channel trim bias dac comp --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 2`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | gain_db | dc_gain_db | ugf | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ | 0.67283 | 38.549 | 49.879 | 168660000.0 | 168.66 |  |
| slow_cold | 0.63096 | 39.699 | 52.134 | 176670000.0 | 176.67 |  |
| slow_hot | 0.63252 | 35.803 | 48.281 | 136210000.0 | 136.21 |  |
| fast_cold | 0.71309 | 41.235 | 51.156 | 215580000.0 | 215.58 |  |

The rows on this bench, as signoff printed them:

    row ol_gain, met on the schematic: 35.80345 dB (at least 30) at slow_hot; 4 values from 35.803 to 41.235
    row ol_gain_stretch, missed on the schematic: 35.80345 dB (at least 36) at slow_hot; 4 values from 35.803 to 41.235, 1 outside
