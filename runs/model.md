# model over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp startup model channel trim` on 2026-12-20 18:42 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp startup model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | a0 | fp1 | fp2 | fz | a3 | vos | vcm | cin | rf | cf | iu | idd | ro | rsrc | vdd | fit_rms_db | zt_ohm | model_zt_ohm | zt_err_db | hd3_dbc | model_hd3_dbc | vout_reset_mv | model_vout_reset_mv | vin_cm | model_vin_cm | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 232.05 | 4228700.0 | 25726000.0 | 260190000.0 | 0.11573 | -1.5435e-8 | 0.71183 | 9.3771e-13 | 1999.2 | 8.0052e-12 | 7.7453e-7 | 0.0017585 | 10 | 1000 | 1.2 | 0.3123 | 3556.5 | 3560.8 | 0.0104 | -85.498 | -85.472 | -1.5287 | -1.5286 | 0.66311 | 0.66281 |  |
| slow_cold | 333.47 | 3501400.0 | 22734000.0 | 260730000.0 | 0.10053 | -1.5543e-8 | 0.67431 | 9.5228e-13 | 2177.2 | 8.8025e-12 | 7.7074e-7 | 0.0016135 | 10 | 1000 | 1.14 | 0.284 | 3717.1 | 3723 | 0.0138 | -88.549 | -88.548 | -1.6622 | -1.6621 | 0.6215 | 0.62121 |  |
| slow_hot | 199 | 4036900.0 | 20864000.0 | 219970000.0 | 0.16328 | -4.9841e-8 | 0.67504 | 9.154e-13 | 2217.9 | 8.8064e-12 | 7.7218e-7 | 0.00168 | 10 | 1000 | 1.14 | 0.2559 | 3759.8 | 3767.7 | 0.0182 | -80.673 | -80.562 | -1.6854 | -1.6853 | 0.62115 | 0.62085 |  |
| fast_cold | 271.65 | 4541400.0 | 33101000.0 | 323930000.0 | 0.090257 | -1.1065e-8 | 0.7484 | 9.7687e-13 | 1788.1 | 7.2042e-12 | 7.7683e-7 | 0.001846 | 10 | 1000 | 1.26 | 0.3965 | 3303.9 | 3305.1 | 0.0029 | -89.748 | -89.764 | -1.3749 | -1.3748 | 0.70469 | 0.7044 |  |

The rows on this bench, as signoff printed them:

    row model_zt, met on the schematic: 0.0182 dB (at most 0.5) at slow_hot; 4 values from 0.0029 to 0.0182
