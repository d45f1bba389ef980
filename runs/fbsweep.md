# britia_fb's switches over their width

Made by `tclsh scripts/fbsweep.tcl -ratio 1,4 20 40 60 80` on 2026-12-20 18:42 UTC (14 min), each width by `signoff sim` of loop, cmloop, zt and the sweep's own fbsw deck at typ, slow_cold, slow_hot, fast_cold in modes 10, 20 and 40 MHz. The edges are each corner's against typ, scaled to typ's trim at 0.970 of nominal. Generated file.

| 4 pF gate N (um) | P (um) | loop pm (deg) | cm pm (deg) | edge 10 MHz | edge 20 MHz | edge 40 MHz | Ron 2 pF (Ohm) | Ron 4 pF (Ohm) | summing-node load (fF) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| 20 | 20 | 58.0 (fast_cold, 10) | 64.9 (slow_cold, 10) | 0.713 to 1.228 | 0.764 to 1.229 | 0.795 to 1.204 | 3100 (slow_cold) | 1545 (slow_cold) | 211 (fast_cold, 10) | misses |
| 40 | 40 | 59.5 (fast_cold, 10) | 64.1 (slow_cold, 10) | 0.743 to 1.217 | 0.746 to 1.219 | 0.795 to 1.205 | 1560 (slow_cold) | 777 (slow_cold) | 317 (fast_cold, 10) | misses |
| 60 | 60 | 58.8 (slow_cold, 10) | 63.8 (slow_cold, 10) | 0.759 to 1.214 | 0.754 to 1.215 | 0.794 to 1.205 | 1046 (slow_cold) | 521 (slow_cold) | 424 (fast_cold, 10) | meets |
| 80 | 80 | 58.0 (slow_cold, 10) | 63.7 (slow_cold, 10) | 0.769 to 1.212 | 0.762 to 1.213 | 0.794 to 1.205 | 790 (slow_cold) | 393 (slow_cold) | 530 (fast_cold, 10) | meets |
| 20 | 80 | 58.9 (slow_cold, 10) | 63.7 (slow_cold, 10) | 0.769 to 1.213 | 0.763 to 1.214 | 0.795 to 1.205 | 818 (slow_cold) | 408 (slow_cold) | 375 (fast_cold, 10) | meets |
| 40 | 160 | 58.4 (slow_cold, 10) | 63.6 (slow_cold, 10) | 0.786 to 1.209 | 0.780 to 1.210 | 0.794 to 1.205 | 416 (slow_cold) | 207 (slow_cold) | 645 (fast_cold, 10) | meets |
| 60 | 240 | 58.3 (slow_cold, 10) | 63.6 (slow_cold, 10) | 0.791 to 1.208 | 0.787 to 1.208 | 0.794 to 1.205 | 282 (slow_cold) | 140 (slow_cold) | 914 (fast_cold, 10) | meets |
| 80 | 320 | 57.9 (fast_cold, 10) | 63.7 (slow_cold, 10) | 0.792 to 1.207 | 0.790 to 1.208 | 0.794 to 1.206 | 215 (slow_cold) | 107 (slow_cold) | 1184 (fast_cold, 10) | meets |
