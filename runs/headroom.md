# headroom over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes` on 2026-12-20 20:29 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup model channel trim modes --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | tail_v | c1p_v | s1p_v | g2p_v | s1cm_v | vcasc_v | cmfb_avg_v | cmfb_da_v | cmfb_ct1_v | cmfb_ct2_v | cmfb_cmc_v | i_mt_ua | i_m2p_ua | i_mcp_ua | i_mf1p_ua | i_mf2np_ua | hr_mt_mv | hr_m1p_mv | hr_m1n_mv | hr_mc1p_mv | hr_mc1n_mv | hr_ml1p_mv | hr_ml1n_mv | hr_m2p_mv | hr_m2n_mv | hr_msp_mv | hr_msn_mv | hr_mcp_mv | hr_mcn_mv | hr_mf1p_mv | hr_mf1n_mv | hr_mf2np_mv | hr_mf2nn_mv | hr_mf2pp_mv | hr_mf2pn_mv | hr_cmfb_mt1_mv | hr_cmfb_mt2_mv | hr_cmfb_ma_mv | hr_cmfb_mb2_mv | hr_cmfb_mpa_mv | hr_cmfb_mpb_mv | ota_headroom_mv | cmfb_headroom_mv | vout_vpp | out_margin_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.66311060813 | 0.3308 | 0.5554 | 0.8549 | 0.6976 | 0.6974 | 0.8734 | 0.7118 | 0.7363 | 0.3653 | 0.3692 | 0.6763 | 344.5 | 360.6 | 136.4 | 473.0 | 120.9 | 168.3 | 96.9 | 96.92 | 180.9 | 181.22 | 175.9 | 175.56 | 319.71 | 318.03 | 427.63 | 427.34 | 308.23 | 306.71 | 555.04 | 556.57 | 536.53 | 536.53 | 344.66 | 344.66 | 181.36 | 185.24 | 239.82 | 174.71 | 311.94 | 371.85 | 96.9 | 174.71 | 0.5998812829 | 149.24 |  |
| slow_cold | 0.62149640124 | 0.2187 | 0.4179 | 0.7154 | 0.5839 | 0.5837 | 0.81 | 0.6743 | 0.6119 | 0.2568 | 0.2617 | 0.5373 | 301.4 | 308.3 | 164.3 | 448.7 | 105.5 | 85.84 | 97.95 | 97.97 | 204.74 | 205.07 | 288.08 | 287.74 | 330.11 | 328.29 | 364.74 | 364.45 | 303.29 | 301.62 | 546.44 | 548.1 | 447.73 | 447.73 | 433.6 | 433.6 | 107.46 | 112.4 | 250.19 | 169.06 | 403.69 | 478.29 | 85.84 | 107.46 | 0.59991545001 | 154.08 |  |
| slow_hot | 0.62115703267 | 0.2849 | 0.526 | 0.7966 | 0.6185 | 0.6184 | 0.8483 | 0.675 | 0.6584 | 0.3182 | 0.322 | 0.5933 | 330.8 | 345.1 | 132.9 | 454.1 | 113.0 | 97.02 | 94.33 | 94.36 | 133.49 | 133.86 | 153.02 | 152.63 | 275.42 | 273.57 | 309.86 | 309.54 | 262.31 | 260.63 | 493.93 | 495.61 | 441.88 | 441.88 | 341.69 | 341.69 | 99.48 | 103.28 | 188.26 | 117.66 | 308.3 | 373.48 | 94.33 | 99.48 | 0.59977190271 | 104.6 |  |
| fast_cold | 0.70468995359 | 0.3733 | 0.5799 | 0.9175 | 0.7838 | 0.7837 | 0.8974 | 0.7484 | 0.8206 | 0.4086 | 0.4127 | 0.7661 | 357.8 | 376.7 | 141.0 | 493.7 | 128.8 | 238.36 | 101.54 | 101.56 | 241.69 | 241.96 | 198.58 | 198.3 | 368.35 | 366.84 | 559.86 | 559.62 | 358.23 | 356.85 | 618.31 | 619.69 | 640.91 | 640.91 | 345.72 | 345.72 | 260.78 | 264.93 | 305.23 | 245.47 | 312.56 | 367.09 | 101.54 | 245.47 | 0.59991261211 | 198.44 |  |

The rows on this bench, as signoff printed them:

    row out_headroom, met on the schematic: 104.6 mV (at least 50) at slow_hot; 4 values from 104.6 to 198.44
    row ota_headroom, met on the schematic: 85.84 mV (at least 50) at slow_cold; 4 values from 85.84 to 101.54
    row cmfb_headroom, met on the schematic: 99.48 mV (at least 50) at slow_hot; 4 values from 99.48 to 245.47
