# ota_ol over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp` on 2026-12-20 19:17 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | gain_db | dc_gain_db | ugf | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ | 0.66311 | 38.763 | 48.215 | 171010000.0 | 171.01 |  |
| slow_cold | 0.6215 | 40.308 | 51.352 | 176910000.0 | 176.91 |  |
| slow_hot | 0.62115 | 36.766 | 46.712 | 138620000.0 | 138.62 |  |
| fast_cold | 0.70469 | 40.911 | 49.785 | 217920000.0 | 217.92 |  |
| ss_hot_lv_bcs | 0.63178 | 36.377 | 45.519 | 152100000.0 | 152.1 |  |
| ff_hot_lv_wcs | 0.62261 | 36.546 | 44.057 | 151560000.0 | 151.56 |  |
| ff_hot_lv_bcs | 0.63343 | 36.181 | 43.157 | 165780000.0 | 165.78 |  |
| fs_hot_lv_wcs | 0.62187 | 37.278 | 46.529 | 146380000.0 | 146.38 |  |
| fs_hot_lv_bcs | 0.63258 | 36.868 | 45.388 | 160320000.0 | 160.32 |  |
| sf_hot_lv_wcs | 0.62167 | 36.371 | 44.768 | 142920000.0 | 142.92 |  |
| sf_hot_lv_bcs | 0.63238 | 35.996 | 43.759 | 156700000.0 | 156.7 |  |
| fs_cold_lv_wcs | 0.6218 | 40.933 | 51.369 | 186900000.0 | 186.9 |  |
| sf_cold_lv_wcs | 0.62135 | 40.261 | 50.454 | 181120000.0 | 181.12 |  |
| ss_cold_hv_bcs | 0.70425 | 40.498 | 50.706 | 201880000.0 | 201.88 |  |
| ff_cold_hv_wcs | 0.69413 | 41.37 | 50.91 | 198340000.0 | 198.34 |  |
| fs_cold_hv_bcs | 0.70458 | 41.048 | 50.718 | 212510000.0 | 212.51 |  |
| sf_cold_hv_bcs | 0.70422 | 40.4 | 49.829 | 206380000.0 | 206.38 |  |

The rows on this bench, as signoff printed them:

    row ol_gain, met on the schematic: 35.99632 dB (at least 30) at sf_hot_lv_bcs; 17 values from 35.996 to 41.37
    row ol_gain_stretch, missed on the schematic: 35.99632 dB (at least 36) at sf_hot_lv_bcs; 17 values from 35.996 to 41.37, 1 outside
