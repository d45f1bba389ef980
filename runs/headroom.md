# headroom over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim` on 2026-12-20 15:06 UTC, which ran `signoff sim signoff/britia.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp model channel trim --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | tail_v | c1p_v | s1p_v | g2p_v | s1cm_v | vcasc_v | i_mt_ua | i_m2p_ua | i_mcp_ua | i_mf1p_ua | i_mf2np_ua | hr_mt_mv | hr_m1p_mv | hr_m1n_mv | hr_mc1p_mv | hr_mc1n_mv | hr_ml1p_mv | hr_ml1n_mv | hr_m2p_mv | hr_m2n_mv | hr_msp_mv | hr_msn_mv | hr_mcp_mv | hr_mcn_mv | hr_mf1p_mv | hr_mf1n_mv | hr_mf2np_mv | hr_mf2nn_mv | hr_mf2pp_mv | hr_mf2pn_mv | ota_headroom_mv | vout_vpp | out_margin_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.67725407019 | 0.3432 | 0.5664 | 0.8542 | 0.6969 | 0.6968 | 0.8864 | 347.1 | 362.4 | 137.3 | 475.8 | 120.9 | 180.65 | 95.38 | 95.4 | 169.07 | 169.39 | 176.22 | 175.89 | 305.23 | 303.55 | 427.0 | 426.71 | 293.61 | 292.09 | 569.19 | 570.72 | 536.53 | 536.53 | 344.66 | 344.66 | 95.38 | 0.59987902201 | 135.11 |  |
| slow_cold | 0.63365512106 | 0.2293 | 0.4274 | 0.7148 | 0.5833 | 0.5831 | 0.8213 | 304.0 | 310.1 | 165.1 | 451.3 | 105.5 | 96.46 | 96.7 | 96.72 | 194.45 | 194.78 | 288.37 | 288.03 | 317.62 | 315.8 | 364.16 | 363.86 | 290.75 | 289.09 | 558.6 | 560.26 | 447.73 | 447.73 | 433.6 | 433.6 | 96.46 | 0.59990621157 | 141.87 |  |
| slow_hot | 0.63789947234 | 0.2993 | 0.5385 | 0.7957 | 0.6177 | 0.6175 | 0.8635 | 333.8 | 347.3 | 133.8 | 457.2 | 113.0 | 111.45 | 92.23 | 92.26 | 119.83 | 120.2 | 153.47 | 153.08 | 258.24 | 256.39 | 309.04 | 308.71 | 245.04 | 243.35 | 510.68 | 512.37 | 441.88 | 441.88 | 341.69 | 341.69 | 92.23 | 0.59976094164 | 87.8 |  |
| fast_cold | 0.71661442723 | 0.3839 | 0.5895 | 0.917 | 0.7833 | 0.7832 | 0.9086 | 360.2 | 378.4 | 141.9 | 496.2 | 128.8 | 248.9 | 100.44 | 100.45 | 231.5 | 231.76 | 198.8 | 198.52 | 356.16 | 354.65 | 559.38 | 559.14 | 345.89 | 344.52 | 630.24 | 631.61 | 640.91 | 640.91 | 345.72 | 345.72 | 100.44 | 0.59992067477 | 186.61 |  |

The rows on this bench, as signoff printed them:

    row out_headroom, met on the schematic: 87.8 mV (at least 50) at slow_hot; 4 values from 87.8 to 186.61
    row ota_headroom, met on the schematic: 92.23 mV (at least 50) at slow_hot; 4 values from 92.23 to 100.44
