# ota_ol over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp startup model channel trim` on 2026-12-20 18:42 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp startup model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | gain_db | dc_gain_db | ugf | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ | 0.66311 | 38.763 | 48.215 | 171010000.0 | 171.01 |  |
| slow_cold | 0.6215 | 40.308 | 51.352 | 176910000.0 | 176.91 |  |
| slow_hot | 0.62115 | 36.766 | 46.712 | 138620000.0 | 138.62 |  |
| fast_cold | 0.70469 | 40.911 | 49.785 | 217920000.0 | 217.92 |  |

The rows on this bench, as signoff printed them:

    row ol_gain, met on the schematic: 36.76631 dB (at least 30) at slow_hot; 4 values from 36.766 to 40.911
    row ol_gain_stretch, met on the schematic: 36.76631 dB (at least 36) at slow_hot; 4 values from 36.766 to 40.911
