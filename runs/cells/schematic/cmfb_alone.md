# cmfb_alone over the corners

Made by `tclsh scripts/corners.tcl -jobs 4 -samples 8 -schematic -config signoff/britia_cmfb.toml -out runs/cells/schematic cmfb_alone` on 2026-12-21 08:29 UTC, which ran `signoff sim signoff/britia_cmfb.toml cmfb_alone --corner typ,slow_cold,slow_hot,fast_cold --samples 8 -j 4 --out build/corners/runs_cells_schematic --schematic`.
Generated file; failures are recorded, not dropped.

| run | vout_at | vcm_at | offset_mv | cmc_gain | failure |
|---|---|---|---|---|---|
| typ sample 1 | 0.7324826 | 0.7203203 | 12.1623 | 7.4566869461 |  |
| typ sample 2 | 0.7161412 | 0.7199925 | -3.8513 | 7.4615813788 |  |
| typ sample 3 | 0.7193988 | 0.7202541 | -0.8553 | 7.5255168916 |  |
| typ sample 4 | 0.7160559 | 0.720267 | -4.2111 | 7.586533252 |  |
| typ sample 5 | 0.7090349 | 0.7203866 | -11.3517 | 7.5354396339 |  |
| typ sample 6 | 0.7100733 | 0.7195322 | -9.4589 | 7.4655988912 |  |
| typ sample 7 | 0.7335253 | 0.7196764 | 13.8489 | 7.5516341975 |  |
| typ sample 8 | 0.7217119 | 0.7201586 | 1.5533 | 7.4161709881 |  |
| slow_cold sample 1 | 0.6970116 | 0.6843044 | 12.7072 | 7.8310282929 |  |
| slow_cold sample 2 | 0.6800873 | 0.683993 | -3.9057 | 7.8356234999 |  |
| slow_cold sample 3 | 0.6830104 | 0.6842415 | -1.2311 | 7.9178702391 |  |
| slow_cold sample 4 | 0.6783069 | 0.6842537 | -5.9468 | 8.0034445956 |  |
| slow_cold sample 5 | 0.6703644 | 0.6843673 | -14.0029 | 7.9467978017 |  |
| slow_cold sample 6 | 0.6718034 | 0.6835556 | -11.7522 | 7.8533222875 |  |
| slow_cold sample 7 | 0.6972383 | 0.6836926 | 13.5457 | 7.9497185783 |  |
| slow_cold sample 8 | 0.6847895 | 0.6841507 | 0.6388 | 7.783490007 |  |
| slow_hot sample 1 | 0.6951128 | 0.6843044 | 10.8084 | 7.3459596719 |  |
| slow_hot sample 2 | 0.6787703 | 0.683993 | -5.2227 | 7.3784406733 |  |
| slow_hot sample 3 | 0.6823882 | 0.6842415 | -1.8533 | 7.41269565 |  |
| slow_hot sample 4 | 0.679655 | 0.6842538 | -4.5988 | 7.4616395106 |  |
| slow_hot sample 5 | 0.6731073 | 0.6843674 | -11.2601 | 7.4406795276 |  |
| slow_hot sample 6 | 0.6736007 | 0.6835556 | -9.9549 | 7.3956660157 |  |
| slow_hot sample 7 | 0.6967297 | 0.6836926 | 13.0371 | 7.4147534915 |  |
| slow_hot sample 8 | 0.6852764 | 0.6841508 | 1.1256 | 7.3288208521 |  |
| fast_cold sample 1 | 0.7699351 | 0.7563361 | 13.599 | 7.351965314 |  |
| fast_cold sample 2 | 0.7535233 | 0.755992 | -2.4687 | 7.3300874968 |  |
| fast_cold sample 3 | 0.7563561 | 0.7562666 | 0.0895 | 7.4298739386 |  |
| fast_cold sample 4 | 0.7521758 | 0.7562801 | -4.1043 | 7.5125461294 |  |
| fast_cold sample 5 | 0.744521 | 0.7564057 | -11.8847 | 7.4308749653 |  |
| fast_cold sample 6 | 0.7462858 | 0.7555088 | -9.223 | 7.3282894648 |  |
| fast_cold sample 7 | 0.7702671 | 0.7556602 | 14.6069 | 7.4812443047 |  |
| fast_cold sample 8 | 0.7579561 | 0.7561663 | 1.7898 | 7.2830494131 |  |

The rows on this bench, as signoff printed them:

    row cmfb_offset, met on the schematic: 14.6069 mV (at least -30, at most 30) at fast_cold sample 7; 32 values from -14.003 to 14.607
