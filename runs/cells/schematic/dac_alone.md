# dac_alone over the corners

Made by `tclsh scripts/corners.tcl -jobs 4 -samples 8 -schematic -config signoff/britia_dac.toml -out runs/cells/schematic dac_alone` on 2026-12-21 08:23 UTC, which ran `signoff sim signoff/britia_dac.toml dac_alone --corner typ,slow_cold,slow_hot,fast_cold --samples 8 -j 4 --out build/corners/runs_cells_schematic --schematic`.
Generated file; failures are recorded, not dropped.

| run | dnl_carry_lsb | lsb_na | carry_na | iu_ua | failure |
|---|---|---|---|---|---|
| typ sample 1 | -0.0126847 | 1547.71 | 1528.08 | 0.773944 |  |
| typ sample 2 | -0.0124191 | 1544.63 | 1525.45 | 0.772454 |  |
| typ sample 3 | -0.183048 | 1556.41 | 1271.51 | 0.778419 |  |
| typ sample 4 | -0.109403 | 1554.74 | 1384.65 | 0.777463 |  |
| typ sample 5 | -0.0334503 | 1561.76 | 1509.52 | 0.780743 |  |
| typ sample 6 | -0.0268266 | 1541.88 | 1500.52 | 0.770954 |  |
| typ sample 7 | 0.0136011 | 1554.92 | 1576.07 | 0.7774 |  |
| typ sample 8 | 0.0559801 | 1570.83 | 1658.77 | 0.785486 |  |
| slow_cold sample 1 | -0.0176642 | 1540.96 | 1513.74 | 0.770559 |  |
| slow_cold sample 2 | -0.00594962 | 1537.7 | 1528.56 | 0.768951 |  |
| slow_cold sample 3 | -0.216988 | 1552.06 | 1215.28 | 0.776256 |  |
| slow_cold sample 4 | -0.117519 | 1551.36 | 1369.04 | 0.775746 |  |
| slow_cold sample 5 | -0.0386675 | 1558.61 | 1498.34 | 0.779171 |  |
| slow_cold sample 6 | -0.0334351 | 1535.23 | 1483.9 | 0.767606 |  |
| slow_cold sample 7 | 0.00668223 | 1550.5 | 1560.86 | 0.775206 |  |
| slow_cold sample 8 | 0.0696039 | 1569.7 | 1678.96 | 0.784922 |  |
| slow_hot sample 1 | -0.0153268 | 1544.77 | 1521.09 | 0.772471 |  |
| slow_hot sample 2 | -0.0345121 | 1541.22 | 1488.03 | 0.770759 |  |
| slow_hot sample 3 | -0.161523 | 1551.18 | 1300.63 | 0.775794 |  |
| slow_hot sample 4 | -0.111906 | 1548.69 | 1375.38 | 0.774444 |  |
| slow_hot sample 5 | -0.0527738 | 1555.82 | 1473.71 | 0.77777 |  |
| slow_hot sample 6 | -0.0137531 | 1537.73 | 1516.58 | 0.768887 |  |
| slow_hot sample 7 | 0.0201979 | 1549.94 | 1581.24 | 0.774906 |  |
| slow_hot sample 8 | 0.0525416 | 1563.57 | 1645.72 | 0.781856 |  |
| fast_cold sample 1 | -0.00972387 | 1550.49 | 1535.41 | 0.775341 |  |
| fast_cold sample 2 | 0.0176524 | 1547.81 | 1575.14 | 0.774046 |  |
| fast_cold sample 3 | -0.215097 | 1562.42 | 1226.35 | 0.781457 |  |
| fast_cold sample 4 | -0.107819 | 1561.83 | 1393.44 | 0.781011 |  |
| fast_cold sample 5 | -0.00424127 | 1568.82 | 1562.17 | 0.784257 |  |
| fast_cold sample 6 | -0.0475234 | 1546.21 | 1472.73 | 0.77311 |  |
| fast_cold sample 7 | 0.00346412 | 1560.62 | 1566.03 | 0.780251 |  |
| fast_cold sample 8 | 0.0608237 | 1579.84 | 1675.93 | 0.789998 |  |

The rows on this bench, as signoff printed them:

    row dac_carry_dnl, met on the schematic: -0.216988 LSB (at least -0.5, at most 0.5) at slow_cold sample 3; 32 values from -0.21699 to 0.069604
