# model over the corners

Made by `tclsh scripts/corners.tcl -jobs 2 model` on 2026-12-20 14:12 UTC, which ran `signoff sim signoff/britia.toml model --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 2`.
Generated file; failures are recorded, not dropped.

| run | a0 | fp1 | fp2 | fz | a3 | vos | vcm | cin | rf | cf | iu | idd | ro | rsrc | vdd | fit_rms_db | zt_ohm | model_zt_ohm | zt_err_db | hd3_dbc | model_hd3_dbc | vout_reset_mv | model_vout_reset_mv | vin_cm | model_vin_cm | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 215.09 | 3877500.0 | 24595000.0 | 202470000.0 | 0.11155 | -2.044e-8 | 0.72285 | 9.2101e-13 | 1999.2 | 8.0052e-12 | 7.7458e-7 | 0.001706 | 10 | 1000 | 1.2 | 0.2785 | 3556 | 3560.3 | 0.0105 | -84.652 | -84.632 | -1.5273 | -1.5272 | 0.67413 | 0.67383 |  |
| slow_cold | 306.48 | 3208300.0 | 21770000.0 | 201450000.0 | 0.096441 | -1.5396e-8 | 0.68443 | 9.3543e-13 | 2177.2 | 8.8025e-12 | 7.7079e-7 | 0.0015656 | 10 | 1000 | 1.14 | 0.2524 | 3716.8 | 3722.8 | 0.0139 | -87.601 | -87.607 | -1.6609 | -1.6608 | 0.63162 | 0.63133 |  |
| slow_hot | 184.07 | 3698100.0 | 19950000.0 | 170860000.0 | 0.16695 | -5.1682e-8 | 0.68803 | 8.99e-13 | 2217.9 | 8.8064e-12 | 7.7224e-7 | 0.0016298 | 10 | 1000 | 1.14 | 0.2269 | 3759.3 | 3767.3 | 0.0184 | -79.268 | -79.152 | -1.6834 | -1.6833 | 0.63414 | 0.63383 |  |
| fast_cold | 253.11 | 4174800.0 | 31638000.0 | 253380000.0 | 0.08451 | -7.0611e-9 | 0.75781 | 9.6063e-13 | 1788.1 | 7.2042e-12 | 7.7687e-7 | 0.0017919 | 10 | 1000 | 1.26 | 0.3578 | 3303.5 | 3304.6 | 0.0029 | -89.241 | -89.266 | -1.374 | -1.3739 | 0.71411 | 0.71381 |  |

The rows on this bench, as signoff printed them:

    row model_zt, met on the schematic: 0.0184 dB (at most 0.5) at slow_hot; 4 values from 0.0029 to 0.0184
