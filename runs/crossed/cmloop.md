# cmloop over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-20 20:52 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.66311 | 67.03 | 4.0578 |  |
| slow_cold | 0.6215 | 63.77 | 4.281 |  |
| slow_hot | 0.62116 | 65.959 | 3.7201 |  |
| fast_cold | 0.70469 | 68.793 | 4.4901 |  |
| ss_hot_lv_bcs | 0.63178 | 67.7 | 4.3387 |  |
| ff_hot_lv_wcs | 0.62261 | 70.356 | 3.3474 |  |
| ff_hot_lv_bcs | 0.63342 | 71.934 | 3.8922 |  |
| fs_hot_lv_wcs | 0.62187 | 68.27 | 3.4988 |  |
| fs_hot_lv_bcs | 0.63259 | 69.988 | 4.0752 |  |
| sf_hot_lv_wcs | 0.62167 | 67.418 | 3.5874 |  |
| sf_hot_lv_bcs | 0.63238 | 69.093 | 4.179 |  |
| fs_cold_lv_wcs | 0.6218 | 65.75 | 4.0486 |  |
| sf_cold_lv_wcs | 0.62135 | 64.885 | 4.1471 |  |
| ss_cold_hv_bcs | 0.70425 | 64.939 | 4.9451 |  |
| ff_cold_hv_wcs | 0.69412 | 67.144 | 3.8393 |  |
| fs_cold_hv_bcs | 0.70458 | 67.081 | 4.6736 |  |
| sf_cold_hv_bcs | 0.70422 | 66.31 | 4.7738 |  |
| typ bw=1 | 0.66311 | 72.05 | 4.1567 |  |
| typ bw=2 | 0.66311 | 74.903 | 4.18 |  |
| slow_cold bw=1 | 0.6215 | 69.795 | 4.4552 |  |
| slow_cold bw=2 | 0.6215 | 73.49 | 4.5088 |  |
| slow_hot bw=1 | 0.62116 | 71.554 | 3.8353 |  |
| slow_hot bw=2 | 0.62116 | 74.819 | 3.8654 |  |
| fast_cold bw=1 | 0.70469 | 73.216 | 4.5781 |  |
| fast_cold bw=2 | 0.70469 | 75.678 | 4.5971 |  |
| ss_hot_lv_bcs bw=1 | 0.63178 | 72.042 | 4.4168 |  |
| ss_hot_lv_bcs bw=2 | 0.63178 | 74.436 | 4.4342 |  |
| ff_hot_lv_wcs bw=1 | 0.62261 | 75.44 | 3.4351 |  |
| ff_hot_lv_wcs bw=2 | 0.62261 | 78.359 | 3.456 |  |
| ff_hot_lv_bcs bw=1 | 0.63343 | 75.848 | 3.9514 |  |
| ff_hot_lv_bcs bw=2 | 0.63343 | 77.984 | 3.9636 |  |
| fs_hot_lv_wcs bw=1 | 0.62187 | 73.578 | 3.596 |  |
| fs_hot_lv_wcs bw=2 | 0.62187 | 76.647 | 3.6203 |  |
| fs_hot_lv_bcs bw=1 | 0.63259 | 74.093 | 4.1417 |  |
| fs_hot_lv_bcs bw=2 | 0.63259 | 76.34 | 4.1558 |  |
| sf_hot_lv_wcs bw=1 | 0.62167 | 72.823 | 3.6905 |  |
| sf_hot_lv_wcs bw=2 | 0.62168 | 75.954 | 3.716 |  |
| sf_hot_lv_bcs bw=1 | 0.63238 | 73.277 | 4.2493 |  |
| sf_hot_lv_bcs bw=2 | 0.63238 | 75.577 | 4.2646 |  |
| fs_cold_lv_wcs bw=1 | 0.6218 | 71.583 | 4.1952 |  |
| fs_cold_lv_wcs bw=2 | 0.6218 | 75.087 | 4.2356 |  |
| sf_cold_lv_wcs bw=1 | 0.62135 | 70.85 | 4.301 |  |
| sf_cold_lv_wcs bw=2 | 0.62135 | 74.441 | 4.3431 |  |
| ss_cold_hv_bcs bw=1 | 0.70425 | 69.783 | 5.0563 |  |
| ss_cold_hv_bcs bw=2 | 0.70425 | 72.518 | 5.0828 |  |
| ff_cold_hv_wcs bw=1 | 0.69413 | 72.777 | 3.9641 |  |
| ff_cold_hv_wcs bw=2 | 0.69413 | 76.123 | 3.9961 |  |
| fs_cold_hv_bcs bw=1 | 0.70458 | 71.677 | 4.7699 |  |
| fs_cold_hv_bcs bw=2 | 0.70458 | 74.253 | 4.7917 |  |
| sf_cold_hv_bcs bw=1 | 0.70422 | 70.995 | 4.875 |  |
| sf_cold_hv_bcs bw=2 | 0.70422 | 73.62 | 4.8976 |  |

The rows on this bench, as signoff printed them:

    row cm_pm, met on the schematic: 63.7696 deg (at least 55) at slow_cold; 17 values from 63.77 to 71.934
    row cm_pm_modes, met on the schematic: 69.7828 deg (at least 55) at ss_cold_hv_bcs bw=1; 34 values from 69.783 to 78.359
