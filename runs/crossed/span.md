# span over the corners

Made by `tclsh scripts/corners.tcl -jobs 2 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-21 09:18 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 2 --out build/corners/runs_crossed`.
Generated file; failures are recorded, not dropped.

| run | vout_c0_mv | vout_c31_mv | vout_c32_mv | vin_cm | vout_c63_mv | span_mv | lsb_mv | failure |
|---|---|---|---|---|---|---|---|---|
| typ | 96.275 | 1.5282 | -1.5282 | 0.663 | -96.275 | 96.275 | 3.0563 |  |
| slow_cold | 104.74 | 1.6626 | -1.6626 | 0.6214 | -104.74 | 104.74 | 3.3251 |  |
| slow_hot | 106.18 | 1.6855 | -1.6855 | 0.62101 | -106.18 | 106.18 | 3.3709 |  |
| fast_cold | 86.564 | 1.374 | -1.374 | 0.70461 | -86.564 | 86.564 | 2.7481 |  |
| ss_hot_lv_bcs | 87.236 | 1.3847 | -1.3847 | 0.63165 | -87.236 | 87.236 | 2.7694 |  |
| ff_hot_lv_wcs | 106.48 | 1.6902 | -1.6902 | 0.62248 | -106.47 | 106.47 | 3.3802 |  |
| ff_hot_lv_bcs | 87.335 | 1.3863 | -1.3863 | 0.6333 | -87.335 | 87.335 | 2.7725 |  |
| fs_hot_lv_wcs | 106.6 | 1.6921 | -1.6921 | 0.62176 | -106.6 | 106.6 | 3.3841 |  |
| fs_hot_lv_bcs | 87.479 | 1.3886 | -1.3886 | 0.63248 | -87.479 | 87.479 | 2.7771 |  |
| sf_hot_lv_wcs | 106.02 | 1.683 | -1.683 | 0.62151 | -106.02 | 106.02 | 3.3657 |  |
| sf_hot_lv_bcs | 87.108 | 1.3827 | -1.3827 | 0.63223 | -87.108 | 87.108 | 2.7653 |  |
| fs_cold_lv_wcs | 104.95 | 1.6659 | -1.6659 | 0.6217 | -104.95 | 104.95 | 3.3318 |  |
| sf_cold_lv_wcs | 104.82 | 1.6639 | -1.6639 | 0.62123 | -104.82 | 104.82 | 3.3277 |  |
| ss_cold_hv_bcs | 86.353 | 1.3707 | -1.3707 | 0.70419 | -86.353 | 86.353 | 2.7414 |  |
| ff_cold_hv_wcs | 105.31 | 1.6717 | -1.6717 | 0.69402 | -105.31 | 105.31 | 3.3433 |  |
| fs_cold_hv_bcs | 86.526 | 1.3734 | -1.3734 | 0.70452 | -86.526 | 86.526 | 2.7469 |  |
| sf_cold_hv_bcs | 86.414 | 1.3717 | -1.3717 | 0.70414 | -86.414 | 86.414 | 2.7433 |  |

The rows on this bench, as signoff printed them:

    row dac_span, met: 86.3535 mV (at least 80) at ss_cold_hv_bcs; 17 values from 86.353 to 106.6
