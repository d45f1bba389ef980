# model over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim` on 2026-12-20 15:06 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | a0 | fp1 | fp2 | fz | a3 | vos | vcm | cin | rf | cf | iu | idd | ro | rsrc | vdd | fit_rms_db | zt_ohm | model_zt_ohm | zt_err_db | hd3_dbc | model_hd3_dbc | vout_reset_mv | model_vout_reset_mv | vin_cm | model_vin_cm | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 231.31 | 4255700.0 | 25825000.0 | 261700000.0 | 0.12763 | -2.0903e-8 | 0.72598 | 9.3574e-13 | 1999.2 | 8.0052e-12 | 7.7465e-7 | 0.0017668 | 10 | 1000 | 1.2 | 0.3143 | 3556.4 | 3560.7 | 0.0105 | -84.658 | -84.611 | -1.5289 | -1.5288 | 0.67725 | 0.67695 |  |
| slow_cold | 332.57 | 3526100.0 | 22824000.0 | 262600000.0 | 0.1105 | -1.6826e-8 | 0.68647 | 9.5016e-13 | 2177.2 | 8.8025e-12 | 7.7083e-7 | 0.0016213 | 10 | 1000 | 1.14 | 0.2859 | 3717 | 3722.9 | 0.0139 | -87.753 | -87.735 | -1.6623 | -1.6623 | 0.63365 | 0.63336 |  |
| slow_hot | 198.15 | 4069200.0 | 20965000.0 | 221560000.0 | 0.18812 | -5.7748e-8 | 0.69179 | 9.1373e-13 | 2217.9 | 8.8064e-12 | 7.7233e-7 | 0.0016893 | 10 | 1000 | 1.14 | 0.2578 | 3759.6 | 3767.5 | 0.0183 | -79.456 | -79.3 | -1.6857 | -1.6855 | 0.6379 | 0.63759 |  |
| fast_cold | 271.03 | 4563900.0 | 33208000.0 | 325480000.0 | 0.096517 | -7.6974e-9 | 0.76032 | 9.7505e-13 | 1788.1 | 7.2042e-12 | 7.7693e-7 | 0.0018225 | 10 | 1000 | 1.26 | 0.3984 | 3303.9 | 3305 | 0.003 | -89.173 | -89.179 | -1.3751 | -1.375 | 0.71661 | 0.71632 |  |

The rows on this bench, as signoff printed them:

    row model_zt, met on the schematic: 0.0183 dB (at most 0.5) at slow_hot; 4 values from 0.003 to 0.0183
