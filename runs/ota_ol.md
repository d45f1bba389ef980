# ota_ol over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim` on 2026-12-20 15:06 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | gain_db | dc_gain_db | ugf | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ | 0.67725 | 38.787 | 48.193 | 171520000.0 | 171.52 |  |
| slow_cold | 0.63365 | 40.346 | 51.334 | 177500000.0 | 177.5 |  |
| slow_hot | 0.6379 | 36.797 | 46.681 | 139120000.0 | 139.12 |  |
| fast_cold | 0.71661 | 40.928 | 49.771 | 218460000.0 | 218.46 |  |

The rows on this bench, as signoff printed them:

    row ol_gain, met on the schematic: 36.79731 dB (at least 30) at slow_hot; 4 values from 36.797 to 40.928
    row ol_gain_stretch, met on the schematic: 36.79731 dB (at least 36) at slow_hot; 4 values from 36.797 to 40.928
