# headroom over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -corners typ -out runs/modes channel railstart s1loop ff2loop headroom` on 2026-12-20 19:15 UTC, which ran `signoff sim signoff/britia.toml channel railstart s1loop ff2loop headroom --corner typ --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | tail_v | c1p_v | s1p_v | g2p_v | s1cm_v | vcasc_v | i_mt_ua | i_m2p_ua | i_mcp_ua | i_mf1p_ua | i_mf2np_ua | hr_mt_mv | hr_m1p_mv | hr_m1n_mv | hr_mc1p_mv | hr_mc1n_mv | hr_ml1p_mv | hr_ml1n_mv | hr_m2p_mv | hr_m2n_mv | hr_msp_mv | hr_msn_mv | hr_mcp_mv | hr_mcn_mv | hr_mf1p_mv | hr_mf1n_mv | hr_mf2np_mv | hr_mf2nn_mv | hr_mf2pp_mv | hr_mf2pn_mv | ota_headroom_mv | vout_vpp | out_margin_mv | failure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.67725296824 | 0.3432 | 0.5664 | 0.8542 | 0.6969 | 0.6968 | 0.8864 | 347.1 | 362.4 | 137.3 | 475.8 | 120.9 | 180.65 | 95.38 | 95.4 | 169.07 | 169.39 | 176.22 | 175.89 | 305.23 | 303.55 | 427.0 | 426.71 | 293.61 | 292.09 | 569.19 | 570.72 | 536.53 | 536.53 | 344.66 | 344.66 | 95.38 | 0.59987249629 | 135.11 |  |

The rows on this bench, as signoff printed them:

    row out_headroom, met on the schematic: 135.11 mV (at least 50) at typ
    row ota_headroom, met on the schematic: 95.38 mV (at least 50) at typ
