# model over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -schematic -out runs/schematic ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-21 07:23 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3 --out build/corners/runs_schematic --schematic`.
Generated file; failures are recorded, not dropped.

| run | a0_10 | fp1_10 | fp2_10 | fz_10 | cin_10 | cc_10 | cf_10 | rsw_10 | a0_20 | fp1_20 | fp2_20 | fz_20 | cin_20 | cc_20 | cf_20 | rsw_20 | a0_40 | fp1_40 | fp2_40 | fz_40 | cin_40 | cc_40 | cf_40 | rsw_40 | a3 | vos | vcm | rf | iu | idd | ro | rsrc | vdd | fit_rms_db_10 | fit_rms_db_20 | fit_rms_db_40 | zt_ohm | model_zt_ohm | zt_err_db | zt_ohm_20 | model_zt_ohm_20 | zt_err_db_20 | zt_ohm_40 | model_zt_ohm_40 | zt_err_db_40 | zt_modes_err_db | edge_mhz_10 | model_edge_mhz_10 | edge_mhz_20 | model_edge_mhz_20 | edge_mhz_40 | model_edge_mhz_40 | hd3_dbc | model_hd3_dbc | vout_reset_mv | model_vout_reset_mv | vin_cm | model_vin_cm | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 232.542 | 4924200.0 | 25764000.0 | 219655000.0 | 1.75555e-12 | 5.09035e-14 | 8.10382e-12 | 22.0001 | 232.521 | 5370360.0 | 43838000.0 | 251041000.0 | 1.41317e-12 | 5.24959e-14 | 4.02072e-12 | 27.1194 | 232.621 | 5564410.0 | 72304800.0 | 319474000.0 | 1.08528e-12 | 5.78177e-14 | 2.10053e-12 | 0 | 0.116078 | -2.47597e-8 | 0.7117 | 1999.22 | 7.74234e-7 | 0.00175769 | 10 | 1000 | 1.2 | 0.3799 | 0.3198 | 0.2752 | 3538.06 | 3539.14 | 0.0027 | 2798.08 | 2797.06 | 0.0032 | 2776.03 | 2770.02 | 0.0188 | 0.0188 | 9.7108 | 9.7319 | 19.6375 | 19.64 | 38.6473 | 38.4986 | -86.299 | -86.271 | -1.5282 | -1.5281 | 0.663 | 0.6627 |  |
| slow_cold | 337.121 | 3980540.0 | 22129800.0 | 107520000.0 | 1.76365e-12 | 4.98748e-14 | 8.89379e-12 | 110.801 | 337.331 | 4271260.0 | 40396200.0 | 178084000.0 | 1.41786e-12 | 5.17017e-14 | 4.39129e-12 | 137.205 | 335.484 | 4502470.0 | 66297600.0 | 321427000.0 | 1.10078e-12 | 5.63484e-14 | 2.30828e-12 | 0 | 0.0109716 | -1.87465e-8 | 0.674225 | 2177.14 | 7.70848e-7 | 0.00161358 | 10 | 1000 | 1.14 | 0.2871 | 0.243 | 0.2404 | 3655.17 | 3657.45 | 0.0054 | 2699.09 | 2696.85 | 0.0072 | 2725.41 | 2720.99 | 0.0141 | 0.0141 | 7.8198 | 7.8355 | 15.6872 | 15.7144 | 31.9369 | 31.7958 | -108.727 | -108.795 | -1.6626 | -1.6625 | 0.6214 | 0.62112 |  |
| slow_hot | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | the command of bench model exited with 1: model: the response fit did not converge in 200 iterations; see build/corners/runs_schematic/spec/model/slow_hot/command.log |
| fast_cold | 272.637 | 5223860.0 | 34228200.0 | 310644000.0 | 1.99226e-12 | 4.83518e-14 | 7.29881e-12 | 12.8166 | 271.579 | 5731180.0 | 57076200.0 | 339165000.0 | 1.59138e-12 | 5.03018e-14 | 3.62176e-12 | 15.6774 | 271.231 | 5958250.0 | 91007000.0 | 394297000.0 | 1.19571e-12 | 5.63422e-14 | 1.89175e-12 | 0 | 0.0937907 | -1.05833e-8 | 0.748287 | 1788.06 | 7.76292e-7 | 0.00184464 | 10 | 1000 | 1.26 | 0.4131 | 0.3903 | 0.3636 | 3293.12 | 3292.45 | 0.0018 | 2763.35 | 2762.88 | 0.0015 | 2739.32 | 2733.5 | 0.0185 | 0.0185 | 12.0992 | 12.1241 | 24.487 | 24.5041 | 47.9629 | 47.8822 | -90.138 | -90.149 | -1.374 | -1.3739 | 0.70461 | 0.70432 |  |

The rows on this bench, as signoff printed them:

    row model_zt, not measured: 1 of 4 runs gave no value: at slow_hot, the command of bench model exited with 1: model: the response fit did not converge in 200 iterations; see build/corners/runs_schematic/spec/model/slow_hot/command.log
    row model_zt_modes, not measured: 1 of 4 runs gave no value: at slow_hot, the command of bench model exited with 1: model: the response fit did not converge in 200 iterations; see build/corners/runs_schematic/spec/model/slow_hot/command.log
