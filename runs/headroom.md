# headroom over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim` on 2026-12-20 08:16 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | tail_v | c1p_v | s1p_v | g2p_v | s1cm_v | vcasc_v | i_mt_ua | i_m2p_ua | i_mcp_ua | i_mf1p_ua | i_mf2np_ua | hr_mt_mv | hr_m1p_mv | hr_m1n_mv | hr_mc1p_mv | hr_mc1n_mv | hr_ml1p_mv | hr_ml1n_mv | hr_m2p_mv | hr_m2n_mv | hr_msp_mv | hr_msn_mv | hr_mcp_mv | hr_mcn_mv | hr_mf1p_mv | hr_mf1n_mv | hr_mf2np_mv | hr_mf2nn_mv | hr_mf2pp_mv | hr_mf2pn_mv | ota_headroom_mv | vout_vpp | out_margin_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.67412978331 | 0.3479 | 0.5708 | 0.8585 | 0.7106 | 0.7104 | 0.8842 | 294.0 | 308.6 | 190.6 | 475.2 | 120.9 | 191.85 | 97.46 | 97.49 | 170.31 | 170.66 | 178.99 | 178.62 | 315.45 | 313.76 | 450.12 | 449.81 | 277.45 | 275.92 | 566.07 | 567.59 | 536.53 | 536.53 | 344.66 | 344.66 | 97.46 | 0.59986597305 | 129.08 |  |
| slow_cold | 0.63161897668 | 0.2338 | 0.4304 | 0.7185 | 0.5951 | 0.5949 | 0.8187 | 255.2 | 261.6 | 213.1 | 450.9 | 105.5 | 106.72 | 97.55 | 97.57 | 196.26 | 196.62 | 291.02 | 290.65 | 326.01 | 324.18 | 384.21 | 383.89 | 277.58 | 275.92 | 556.56 | 558.23 | 447.73 | 447.73 | 433.6 | 433.6 | 97.55 | 0.599920193 | 129.34 |  |
| slow_hot | 0.63413513365 | 0.3047 | 0.543 | 0.8003 | 0.633 | 0.6328 | 0.8602 | 282.1 | 295.1 | 185.4 | 456.5 | 113.0 | 124.45 | 94.14 | 94.17 | 121.4 | 121.8 | 156.42 | 155.99 | 269.6 | 267.73 | 335.28 | 334.92 | 228.28 | 226.59 | 506.92 | 508.6 | 441.88 | 441.88 | 341.69 | 341.69 | 94.14 | 0.59975636839 | 79.4 |  |
| fast_cold | 0.71410562794 | 0.3878 | 0.5935 | 0.9208 | 0.795 | 0.7949 | 0.9073 | 306.1 | 323.1 | 196.6 | 495.7 | 128.8 | 258.37 | 102.76 | 102.78 | 232.43 | 232.72 | 201.45 | 201.14 | 365.13 | 363.61 | 579.12 | 578.85 | 330.78 | 329.41 | 627.73 | 629.1 | 640.91 | 640.91 | 345.72 | 345.72 | 102.76 | 0.59988523471 | 182.89 |  |

The rows on this bench, as signoff printed them:

    row out_headroom, met on the schematic: 79.4 mV (at least 50) at slow_hot; 4 values from 79.4 to 182.89
    row ota_headroom, met on the schematic: 94.14 mV (at least 50) at slow_hot; 4 values from 94.14 to 102.76
