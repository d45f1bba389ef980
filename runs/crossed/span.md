# span over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 15:21 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vout_c0_mv | vout_c31_mv | vout_c32_mv | vin_cm | vout_c63_mv | span_mv | lsb_mv | failure |
|---|---|---|---|---|---|---|---|---|
| typ | 96.319 | 1.5289 | -1.5289 | 0.67725 | -96.319 | 96.319 | 3.0578 |  |
| slow_cold | 104.73 | 1.6623 | -1.6623 | 0.63365 | -104.73 | 104.73 | 3.3247 |  |
| slow_hot | 106.19 | 1.6857 | -1.6857 | 0.6379 | -106.19 | 106.19 | 3.3712 |  |
| fast_cold | 86.628 | 1.3751 | -1.3751 | 0.71661 | -86.628 | 86.628 | 2.7501 |  |
| ss_hot_lv_bcs | 87.241 | 1.3848 | -1.3848 | 0.64741 | -87.241 | 87.241 | 2.7695 |  |
| ff_hot_lv_wcs | 106.63 | 1.6927 | -1.6927 | 0.64067 | -106.63 | 106.63 | 3.3851 |  |
| ff_hot_lv_bcs | 87.433 | 1.3879 | -1.3879 | 0.65007 | -87.431 | 87.431 | 2.7756 |  |
| fs_hot_lv_wcs | 106.69 | 1.6935 | -1.6935 | 0.63998 | -106.69 | 106.69 | 3.3869 |  |
| fs_hot_lv_bcs | 87.534 | 1.3895 | -1.3895 | 0.64948 | -87.534 | 87.534 | 2.7789 |  |
| sf_hot_lv_wcs | 106.07 | 1.6837 | -1.6837 | 0.63882 | -106.07 | 106.07 | 3.3672 |  |
| sf_hot_lv_bcs | 87.14 | 1.3832 | -1.3832 | 0.64823 | -87.14 | 87.14 | 2.7664 |  |
| fs_cold_lv_wcs | 104.97 | 1.6662 | -1.6662 | 0.63452 | -104.97 | 104.97 | 3.3324 |  |
| sf_cold_lv_wcs | 104.84 | 1.6641 | -1.6641 | 0.63407 | -104.84 | 104.84 | 3.3281 |  |
| ss_cold_hv_bcs | 86.369 | 1.3709 | -1.3709 | 0.71527 | -86.369 | 86.369 | 2.7419 |  |
| ff_cold_hv_wcs | 105.39 | 1.6728 | -1.6728 | 0.70732 | -105.39 | 105.39 | 3.3456 |  |
| fs_cold_hv_bcs | 86.572 | 1.3742 | -1.3742 | 0.71609 | -86.572 | 86.572 | 2.7483 |  |
| sf_cold_hv_bcs | 86.452 | 1.3723 | -1.3723 | 0.71568 | -86.452 | 86.452 | 2.7445 |  |

The rows on this bench, as signoff printed them:

    row dac_span, met on the schematic: 86.3692 mV (at least 80) at ss_cold_hv_bcs; 17 values from 86.369 to 106.69
