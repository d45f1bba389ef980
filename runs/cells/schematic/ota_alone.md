# ota_alone over the corners

Made by `tclsh scripts/corners.tcl -jobs 4 -samples 8 -schematic -config signoff/britia_ota.toml -out runs/cells/schematic ota_alone` on 2026-12-21 08:22 UTC, which ran `signoff sim signoff/britia_ota.toml ota_alone --corner typ,slow_cold,slow_hot,fast_cold --samples 8 -j 4 --out build/corners/runs_cells_schematic --schematic`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | gain_db | dc_gain_db | ugf | ugf_mhz | failure |
|---|---|---|---|---|---|---|
| typ | 0.663 | 39.844 | 48.215 | 191830000.0 | 191.83 |  |
| slow_cold | 0.6214 | 41.374 | 51.353 | 287430000.0 | 287.43 |  |
| slow_hot | 0.62101 | 37.909 | 46.714 | 161090000.0 | 161.09 |  |
| fast_cold | 0.70461 | 41.881 | 49.785 | 241530000.0 | 241.53 |  |
| typ sample 1 | 0.669937 | 40.31296 | 48.51971 | 197824900.0 | 197.825 |  |
| typ sample 2 | 0.662563 | 39.94032 | 48.16044 | 193890600.0 | 193.891 |  |
| typ sample 3 | 0.669078 | 39.62337 | 47.97201 | 189482300.0 | 189.482 |  |
| typ sample 4 | 0.664107 | 39.82387 | 48.21191 | 190831300.0 | 190.831 |  |
| typ sample 5 | 0.670738 | 39.88076 | 48.25687 | 192390200.0 | 192.39 |  |
| typ sample 6 | 0.656018 | 39.42616 | 48.09341 | 187402500.0 | 187.403 |  |
| typ sample 7 | 0.672445 | 39.79672 | 48.14277 | 192744900.0 | 192.745 |  |
| typ sample 8 | 0.672598 | 39.60939 | 48.00868 | 190247200.0 | 190.247 |  |
| slow_cold sample 1 | 0.627871 | 41.95588 | 51.69756 | 281750400.0 | 281.75 |  |
| slow_cold sample 2 | 0.620461 | 41.5357 | 51.30165 | 295935100.0 | 295.935 |  |
| slow_cold sample 3 | 0.62836 | 41.12645 | 51.05279 | 268200800.0 | 268.201 |  |
| slow_cold sample 4 | 0.621953 | 41.34814 | 51.34128 | 280029200.0 | 280.029 |  |
| slow_cold sample 5 | 0.632297 | 41.45839 | 51.39229 | 267148000.0 | 267.148 |  |
| slow_cold sample 6 | 0.614477 | 40.76741 | 51.15545 | 297726500.0 | 297.726 |  |
| slow_cold sample 7 | 0.631381 | 41.33496 | 51.25852 | 273080000.0 | 273.08 |  |
| slow_cold sample 8 | 0.633477 | 41.11621 | 51.09321 | 260672900.0 | 260.673 |  |
| slow_hot sample 1 | 0.6284 | 38.34433 | 46.98778 | 165487200.0 | 165.487 |  |
| slow_hot sample 2 | 0.620825 | 37.98962 | 46.65434 | 162488800.0 | 162.489 |  |
| slow_hot sample 3 | 0.627303 | 37.72468 | 46.49717 | 158694800.0 | 158.695 |  |
| slow_hot sample 4 | 0.622797 | 37.89738 | 46.7159 | 160201600.0 | 160.202 |  |
| slow_hot sample 5 | 0.627032 | 37.94356 | 46.75826 | 161137600.0 | 161.138 |  |
| slow_hot sample 6 | 0.613579 | 37.52112 | 46.63261 | 158220000.0 | 158.22 |  |
| slow_hot sample 7 | 0.63083 | 37.87028 | 46.64109 | 161010300.0 | 161.01 |  |
| slow_hot sample 8 | 0.629543 | 37.70554 | 46.52804 | 159077400.0 | 159.077 |  |
| fast_cold sample 1 | 0.711029 | 42.38343 | 50.12364 | 249722900.0 | 249.723 |  |
| fast_cold sample 2 | 0.703819 | 41.98579 | 49.73222 | 245007900.0 | 245.008 |  |
| fast_cold sample 3 | 0.710473 | 41.61296 | 49.50733 | 238515400.0 | 238.515 |  |
| fast_cold sample 4 | 0.704871 | 41.85257 | 49.7794 | 239965300.0 | 239.965 |  |
| fast_cold sample 5 | 0.714645 | 41.92577 | 49.83002 | 242549300.0 | 242.549 |  |
| fast_cold sample 6 | 0.698149 | 41.43979 | 49.62197 | 235265600.0 | 235.266 |  |
| fast_cold sample 7 | 0.713621 | 41.82436 | 49.7082 | 243145600.0 | 243.146 |  |
| fast_cold sample 8 | 0.715616 | 41.61176 | 49.55158 | 239754000.0 | 239.754 |  |

The rows on this bench, as signoff printed them:

    row ota_alone_gain, met on the schematic: 37.90885 dB (at least 30) at slow_hot; 4 values from 37.909 to 41.881
