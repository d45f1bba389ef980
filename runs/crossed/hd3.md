# hd3 over the corners

Made by `tclsh scripts/corners.tcl -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop hd3 noise span railstart bias dac comp` on 2026-12-20 06:04 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 2`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | vout_vpp | hd3_dbc | vds_margin_mv | failure |
|---|---|---|---|---|---|
| typ | 0.67283 | 0.59994 | -87.179 | 117.74 |  |
| slow_cold | 0.63096 | 0.59994 | -88.951 | 120.67 |  |
| slow_hot | 0.63252 | 0.59977 | -77.829 | 68.021 |  |
| fast_cold | 0.71309 | 0.59992 | -92.56 | 172.02 |  |
| ss_hot_lv_bcs | 0.64209 | 0.59984 | -79.145 | 68.199 |  |
| ff_hot_lv_wcs | 0.63339 | 0.5997 | -75.893 | 73.738 |  |
| ff_hot_lv_bcs | 0.64305 | 0.5998 | -77.788 | 74.193 |  |
| fs_hot_lv_wcs | 0.63348 | 0.59955 | -72.721 | 69.146 |  |
| fs_hot_lv_bcs | 0.6431 | 0.59956 | -71.677 | 69.487 |  |
| sf_hot_lv_wcs | 0.63276 | 0.59984 | -81.283 | 72.162 |  |
| sf_hot_lv_bcs | 0.64232 | 0.59989 | -82.155 | 72.413 |  |
| fs_cold_lv_wcs | 0.63135 | 0.59993 | -86.146 | 121.5 |  |
| sf_cold_lv_wcs | 0.63107 | 0.59994 | -88.599 | 122.39 |  |
| ss_cold_hv_bcs | 0.71253 | 0.59993 | -93.726 | 169.02 |  |
| ff_cold_hv_wcs | 0.70365 | 0.59993 | -91.643 | 171.7 |  |
| fs_cold_hv_bcs | 0.71291 | 0.59993 | -93.086 | 169.8 |  |
| sf_cold_hv_bcs | 0.71266 | 0.59993 | -92.972 | 170.76 |  |

The rows on this bench, as signoff printed them:

    row hd3, met on the schematic: -71.6771 dBc (at most -50) at fs_hot_lv_bcs; 17 values from -93.726 to -71.677
    row out_headroom, met on the schematic: 68.0207 mV (at least 50) at slow_hot; 17 values from 68.021 to 172.02
