# Rows on the schematics and on the extractions

Made by `tclsh scripts/views.tcl ` from the row lines that signoff printed into these tables:

- runs, 2026-12-21 07:33 UTC: bias, channel, cmloop, comp, dac, ff2loop, hd3, headroom, loop, model, modes, noise, ota_ol, railstart, s1loop, span, startup, zt
- runs/schematic, 2026-12-21 07:23 UTC: bias, channel, cmloop, comp, dac, ff2loop, hd3, headroom, loop, modes, noise, ota_ol, railstart, s1loop, span, startup, zt
- runs/schematic, 2026-12-21 07:58 UTC: model
- runs/mismatch, 2026-12-21 08:14 UTC: headroom, trim
- runs/schematic/mismatch, 2026-12-21 07:46 UTC: headroom, trim
- runs/cells, 2026-12-21 08:29 UTC: bias_alone, cmfb_alone, fb_alone
- runs/cells, 2026-12-21 08:26 UTC: comp_alone
- runs/cells, 2026-12-21 08:23 UTC: dac_alone
- runs/cells, 2026-12-21 08:21 UTC: ota_alone
- runs/cells/schematic, 2026-12-21 08:29 UTC: bias_alone, cmfb_alone, fb_alone
- runs/cells/schematic, 2026-12-21 08:28 UTC: comp_alone
- runs/cells/schematic, 2026-12-21 08:23 UTC: dac_alone
- runs/cells/schematic, 2026-12-21 08:22 UTC: ota_alone

Generated file.

| row | limit | schematic, worst (where) | extracted, worst (where) | schematic range | extracted range |
|---|---|---|---|---|---|
| bandwidth | at least 0.75, at most 1.25 x nominal | 1.22772 (fast_cold bw=1) | 0.773471 (slow_cold bw=1) | 0.78403 to 1.2277 | 0.77347 to 1.2056 |
| bias_ratio | at most 3 % | 0.5881 (slow_cold) | 0.5879 (slow_cold) | 0.3705 to 0.5881 | 0.3702 to 0.5879 |
| channel_typ | at least 70.5, at most 73.5 dBohm | 71.0108 (fast_cold) | 71.0108 (fast_cold) | 71.011 to 72.831 | 71.011 to 72.831 |
| channel_zt | at least 70.5, at most 73.5 dBohm | 71.0108 (fast_cold) | 71.0108 (fast_cold) | 71.011 to 72.831 | 71.011 to 72.831 |
| cm_pm | at least 55 deg | 63.8261 (slow_cold) | 64.2782 (slow_cold) | 63.826 to 69.636 | 64.278 to 69.286 |
| cm_pm_modes | at least 55 deg | 69.6977 (slow_cold bw=1) | 70.2333 (slow_cold bw=1) | 69.698 to 76.254 | 70.233 to 75.928 |
| cmfb_headroom | at least 50 mV | 83.45 (slow_hot bw=0) | 83.45 (slow_hot bw=0) | 83.45 to 246.45 | 83.45 to 246.44 |
| comp_delay | at most 25 ns | 5.2967 (slow_hot) | 8.7316 (slow_hot) | 2.5738 to 5.2967 | 3.945 to 8.7316 |
| dac_headroom | at least 50 mV | 62.0047 (slow_hot) | 61.7183 (slow_hot) | 62.005 to 158.2 | 61.718 to 158.27 |
| dac_span | at least 80 mV | 86.5626 (fast_cold) | 86.5641 (fast_cold) | 86.563 to 106.18 | 86.564 to 106.18 |
| ff2_pm | at least 55 deg | 62.757 (fast_cold bw=0) | 63.052 (fast_cold bw=0) | 62.757 to 68.764 | 63.052 to 68.728 |
| hd3 | at most -50 dBc | -82.0371 (slow_hot) | -81.1328 (slow_hot) | -108.73 to -82.037 | -100.3 to -81.133 |
| hd3_modes | at most -50 dBc | -74.0411 (slow_hot bw=2) | -71.382 (slow_hot bw=2) | -86.272 to -74.041 | -83.788 to -71.382 |
| loop_pm | at least 55 deg | 57.3551 (slow_cold) | 55.691 (slow_cold) | 57.355 to 60.358 | 55.691 to 60.089 |
| loop_pm_modes | at least 55 deg | 60.074 (fast_cold bw=1) | 58.2728 (slow_cold bw=1) | 60.074 to 65.522 | 58.273 to 64.029 |
| mode_offset | at most 20 mV | 1.68475 (slow_hot) | 1.68463 (slow_hot) | 1.3738 to 1.6847 | 1.3737 to 1.6846 |
| mode_settle | at most 1 us | 0.091 (slow_cold) | 0.093 (slow_cold) | 0.058 to 0.091 | 0.06 to 0.093 |
| model_zt | at most 0.5 dB | 0.0066 (slow_hot) | 0.0076 (fast_cold) | 0.0018 to 0.0066 | 0.0024 to 0.0076 |
| model_zt_modes | at most 0.5 dB | 0.0188 (typ) | 0.0771 (slow_hot) | 0.0141 to 0.0188 | 0.0657 to 0.0771 |
| noise | at most 8 pA/rtHz | 4.8758 (slow_hot) | 4.86613 (slow_hot) | 3.6723 to 4.8758 | 3.6497 to 4.8661 |
| noise_modes | at most 8 pA/rtHz | 4.79782 (slow_hot bw=1) | 4.7827 (slow_hot bw=1) | 3.5889 to 4.7978 | 3.5597 to 4.7827 |
| ol_gain | at least 30 dB | 37.90885 (slow_hot) | 36.48413 (slow_hot) | 37.909 to 41.881 | 36.484 to 40.715 |
| ol_gain_stretch | at least 36 dB | 37.90885 (slow_hot) | 36.48413 (slow_hot) | 37.909 to 41.881 | 36.484 to 40.715 |
| ota_gain_modes | at least 30 dB | 27.06261 (slow_hot bw=2), missed | 24.48813 (slow_hot bw=2), missed | 27.063 to 37.336 | 24.488 to 35.648 |
| ota_headroom | at least 50 mV | 85.74 (slow_cold bw=0) | 85.74 (slow_cold bw=0) | 85.74 to 101.49 | 85.74 to 101.49 |
| out_headroom | at least 50 mV | 105.18 (slow_hot bw=0) | 104.59 (slow_hot bw=0) | 105.18 to 199.06 | 104.59 to 198.47 |
| power | at most 3.6 mW | 2.29764 (fast_cold) | 2.29771 (fast_cold) | 1.8478 to 2.2976 | 1.8479 to 2.2977 |
| power_modes | at most 3.6 mW | 2.3366 (fast_cold bw=2) | 2.33748 (fast_cold bw=2) | 1.8475 to 2.3366 | 1.848 to 2.3375 |
| railstart_cm | at most 50 mV | 9.77446 (slow_cold) | 9.77454 (slow_cold) | 7.7117 to 9.7745 | 7.7129 to 9.7745 |
| railstart_cm_ripple | at most 10 mV | 1.43864e-05 (slow_cold) | 1.42528e-05 (slow_cold) | 2.1145e-06 to 1.4386e-05 | 2.3596e-06 to 1.4253e-05 |
| railstart_diff | at most 100 mV | 1.68548 (slow_hot) | 1.68548 (slow_hot) | 1.374 to 1.6855 | 1.374 to 1.6855 |
| railstart_diff_ripple | at most 10 mV | 8.95891e-08 (slow_hot) | 1.09155e-07 (typ) | 6.1363e-08 to 8.9589e-08 | 7.3726e-08 to 1.0916e-07 |
| railstart_fast_fall | at most 50 mV | 41.1614 (slow_cold) | 38.4449 (slow_cold) | 0.52281 to 41.161 | 0.64497 to 38.445 |
| s1_cm_pm | at least 55 deg | 110.791 (fast_cold bw=2) | 104.057 (fast_cold bw=2) | 110.79 to 112.28 | 104.06 to 105.71 |
| startup | at most 3 us | 0.792 (slow_cold) | 0.796 (slow_hot) | 0.562 to 0.792 | 0.574 to 0.796 |
| startup_ccm10 | at most 3 us | 2.544 (slow_cold ccm_scale=10) | 2.556 (slow_cold ccm_scale=10) | 2.036 to 2.544 | 2.048 to 2.556 |
| offset_sigma_stretch | at most 4 mV | 0.9458285 (slow_hot, sigma of 8 samples) | 0.51964 (slow_hot, sigma of 8 samples) | 0.9109 to 0.94583 | 0.44981 to 0.51964 |
| resid_offset | at most 20 mV | 6.27833 (slow_cold sample 6) | 6.23075 (slow_hot sample 8) | 0.34735 to 6.2783 | 0.66943 to 6.2307 |
| trim_time | at most 2.5 us | 1.3535 (typ sample 1) | 1.35351 (fast_cold sample 8) | 1.3532 to 1.3535 | 1.3532 to 1.3535 |
| bias_alone_ratio | at most 3 % | 1.98501 (fast_cold sample 6) | 1.54921 (slow_cold sample 2) | 0.39661 to 1.985 | 0.43202 to 1.5492 |
| bias_alone_vcm | at most 0.5 % | 0.0649687 (slow_hot sample 6) | 0.106068 (slow_hot sample 5) | 0.0010157 to 0.064969 | 0.0075508 to 0.10607 |
| cmfb_offset | at least -30, at most 30 mV | 14.6069 (fast_cold sample 7) | -16.9454 (slow_cold sample 1) | -14.003 to 14.607 | -16.945 to 4.5223 |
| comp_offset | at most 5 mV | 3.24218 (typ sample 1) | 1.67969 (slow_hot sample 1) | 0.039062 to 3.2422 | 0.35156 to 1.6797 |
| dac_carry_dnl | at least -0.5, at most 0.5 LSB | -0.216988 (slow_cold sample 3) | 0.211684 (slow_cold sample 3) | -0.21699 to 0.069604 | -0.090396 to 0.21168 |
| fb_pn_imbalance | at least -0.5, at most 0.5 % | 1.9984e-13 (slow_cold bw=0) | 0.201361 (fast_cold bw=2) | -3.3307e-14 to 1.9984e-13 | -0.091234 to 0.20136 |
| fb_tau | at least -1.2, at most 1.2 % | -2.82602 (slow_cold bw=2), missed | 1.53881 (fast_cold bw=2), missed | -2.826 to -0.75246 | -0.16695 to 1.5388 |
| ota_alone_gain | at least 30 dB | 37.90885 (slow_hot) | 36.54629 (slow_hot) | 37.909 to 41.881 | 36.546 to 40.759 |
