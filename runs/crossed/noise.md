# noise over the corners

Made by `tclsh scripts/corners.tcl -jobs 8 -config signoff/crossed/britia_crossed.toml -out runs/crossed ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup` on 2026-12-20 20:52 UTC, which ran `signoff sim signoff/crossed/britia_crossed.toml ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup --corner typ,slow_cold,slow_hot,fast_cold,ss_hot_lv_bcs,ff_hot_lv_wcs,ff_hot_lv_bcs,fs_hot_lv_wcs,fs_hot_lv_bcs,sf_hot_lv_wcs,sf_hot_lv_bcs,fs_cold_lv_wcs,sf_cold_lv_wcs,ss_cold_hv_bcs,ff_cold_hv_wcs,fs_cold_hv_bcs,sf_cold_hv_bcs --samples 0 -j 8`.
Generated file; failures are recorded, not dropped.

| run | in_pa_c0 | vin_cm | zt_dbohm | in_pa_c32 | in_pa_c63 | in_pa | failure |
|---|---|---|---|---|---|---|---|
| typ | 4.336 | 0.66311 | 70.971 | 4.2402 | 4.3368 | 4.3368 |  |
| slow_cold | 3.6662 | 0.6215 | 71.248 | 3.5533 | 3.6673 | 3.6673 |  |
| slow_hot | 4.8724 | 0.62116 | 71.416 | 4.8161 | 4.8729 | 4.8729 |  |
| fast_cold | 3.7627 | 0.70469 | 70.351 | 3.5963 | 3.7631 | 3.7631 |  |
| ss_hot_lv_bcs | 5.234 | 0.63178 | 70.449 | 5.1533 | 5.2345 | 5.2345 |  |
| ff_hot_lv_wcs | 4.6685 | 0.62261 | 71.425 | 4.6071 | 4.6689 | 4.6689 |  |
| ff_hot_lv_bcs | 5.0335 | 0.63342 | 70.445 | 4.9498 | 5.0343 | 5.0343 |  |
| fs_hot_lv_wcs | 4.7367 | 0.62187 | 71.432 | 4.6803 | 4.7373 | 4.7373 |  |
| fs_hot_lv_bcs | 5.0944 | 0.63259 | 70.457 | 5.0136 | 5.0949 | 5.0949 |  |
| sf_hot_lv_wcs | 4.8082 | 0.62167 | 71.427 | 4.7493 | 4.8087 | 4.8087 |  |
| sf_hot_lv_bcs | 5.1761 | 0.63238 | 70.449 | 5.0937 | 5.1768 | 5.1768 |  |
| fs_cold_lv_wcs | 3.563 | 0.6218 | 71.307 | 3.448 | 3.5641 | 3.5641 |  |
| sf_cold_lv_wcs | 3.6069 | 0.62135 | 71.328 | 3.493 | 3.608 | 3.608 |  |
| ss_cold_hv_bcs | 3.9007 | 0.70425 | 70.34 | 3.7348 | 3.901 | 3.901 |  |
| ff_cold_hv_wcs | 3.4846 | 0.69412 | 71.346 | 3.3675 | 3.4859 | 3.4859 |  |
| fs_cold_hv_bcs | 3.8086 | 0.70458 | 70.348 | 3.6421 | 3.809 | 3.809 |  |
| sf_cold_hv_bcs | 3.8573 | 0.70422 | 70.349 | 3.6917 | 3.8577 | 3.8577 |  |
| typ bw=1 | 4.285 | 0.66311 | 71.72 | 4.1877 | 4.2857 | 4.2857 |  |
| typ bw=2 | 4.2686 | 0.66311 | 71.932 | 4.1707 | 4.2694 | 4.2694 |  |
| slow_cold bw=1 | 3.6028 | 0.6215 | 72.314 | 3.4875 | 3.6038 | 3.6038 |  |
| slow_cold bw=2 | 3.5802 | 0.6215 | 72.65 | 3.4639 | 3.5812 | 3.5812 |  |
| slow_hot bw=1 | 4.7928 | 0.62116 | 72.471 | 4.7354 | 4.7934 | 4.7934 |  |
| slow_hot bw=2 | 4.7678 | 0.62116 | 72.788 | 4.7099 | 4.7684 | 4.7684 |  |
| fast_cold bw=1 | 3.7315 | 0.70469 | 70.859 | 3.5632 | 3.7319 | 3.7319 |  |
| fast_cold bw=2 | 3.721 | 0.70469 | 70.997 | 3.552 | 3.7215 | 3.7215 |  |
| ss_hot_lv_bcs bw=1 | 5.1798 | 0.63178 | 70.985 | 5.0979 | 5.1803 | 5.1803 |  |
| ss_hot_lv_bcs bw=2 | 5.1618 | 0.63178 | 71.134 | 5.0795 | 5.1623 | 5.1623 |  |
| ff_hot_lv_wcs bw=1 | 4.5958 | 0.62261 | 72.462 | 4.5331 | 4.5963 | 4.5963 |  |
| ff_hot_lv_wcs bw=2 | 4.5738 | 0.62261 | 72.767 | 4.5105 | 4.5743 | 4.5743 |  |
| ff_hot_lv_bcs bw=1 | 4.9834 | 0.63343 | 70.97 | 4.8985 | 4.9842 | 4.9842 |  |
| ff_hot_lv_bcs bw=2 | 4.9673 | 0.63343 | 71.113 | 4.8818 | 4.9681 | 4.9681 |  |
| fs_hot_lv_wcs bw=1 | 4.6627 | 0.62187 | 72.476 | 4.6052 | 4.6633 | 4.6633 |  |
| fs_hot_lv_wcs bw=2 | 4.64 | 0.62187 | 72.786 | 4.5819 | 4.6406 | 4.6406 |  |
| fs_hot_lv_bcs bw=1 | 5.0435 | 0.63259 | 70.986 | 4.9616 | 5.044 | 5.044 |  |
| fs_hot_lv_bcs bw=2 | 5.0268 | 0.63259 | 71.132 | 4.9446 | 5.0274 | 5.0274 |  |
| sf_hot_lv_wcs bw=1 | 4.7327 | 0.62167 | 72.467 | 4.6726 | 4.7332 | 4.7332 |  |
| sf_hot_lv_wcs bw=2 | 4.7098 | 0.62168 | 72.774 | 4.6491 | 4.7103 | 4.7103 |  |
| sf_hot_lv_bcs bw=1 | 5.1243 | 0.63238 | 70.976 | 5.0407 | 5.125 | 5.125 |  |
| sf_hot_lv_bcs bw=2 | 5.1076 | 0.63238 | 71.12 | 5.0235 | 5.1083 | 5.1083 |  |
| fs_cold_lv_wcs bw=1 | 3.5112 | 0.6218 | 72.338 | 3.3941 | 3.5122 | 3.5122 |  |
| fs_cold_lv_wcs bw=2 | 3.4939 | 0.6218 | 72.65 | 3.3761 | 3.4949 | 3.4949 |  |
| sf_cold_lv_wcs bw=1 | 3.5569 | 0.62135 | 72.345 | 3.4409 | 3.5579 | 3.5579 |  |
| sf_cold_lv_wcs bw=2 | 3.5408 | 0.62135 | 72.647 | 3.424 | 3.5418 | 3.5418 |  |
| ss_cold_hv_bcs bw=1 | 3.8655 | 0.70425 | 70.858 | 3.6976 | 3.8658 | 3.8658 |  |
| ss_cold_hv_bcs bw=2 | 3.8534 | 0.70425 | 71.002 | 3.6847 | 3.8538 | 3.8538 |  |
| ff_cold_hv_wcs bw=1 | 3.4398 | 0.69413 | 72.353 | 3.3206 | 3.4409 | 3.4409 |  |
| ff_cold_hv_wcs bw=2 | 3.4257 | 0.69413 | 72.647 | 3.3057 | 3.4268 | 3.4268 |  |
| fs_cold_hv_bcs bw=1 | 3.776 | 0.70458 | 70.861 | 3.6076 | 3.7764 | 3.7764 |  |
| fs_cold_hv_bcs bw=2 | 3.765 | 0.70458 | 71.001 | 3.5957 | 3.7654 | 3.7654 |  |
| sf_cold_hv_bcs bw=1 | 3.8245 | 0.70422 | 70.859 | 3.6569 | 3.8249 | 3.8249 |  |
| sf_cold_hv_bcs bw=2 | 3.8135 | 0.70422 | 70.998 | 3.6452 | 3.8139 | 3.8139 |  |

The rows on this bench, as signoff printed them:

    row noise, met on the schematic: 5.23451 pA/rtHz (at most 8) at ss_hot_lv_bcs; 17 values from 3.4859 to 5.2345
    row noise_modes, met on the schematic: 5.18027 pA/rtHz (at most 8) at ss_hot_lv_bcs bw=1; 34 values from 3.4268 to 5.1803
