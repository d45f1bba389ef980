# dac_alone over the corners

Made by `tclsh scripts/corners.tcl -jobs 4 -samples 8 -config signoff/britia_dac.toml -out runs/cells dac_alone` on 2026-12-21 08:23 UTC, which ran `signoff sim signoff/britia_dac.toml dac_alone --corner typ,slow_cold,slow_hot,fast_cold --samples 8 -j 4 --out build/corners/runs_cells`.
Generated file; failures are recorded, not dropped.

| run | dnl_carry_lsb | lsb_na | carry_na | iu_ua | failure |
|---|---|---|---|---|---|
| typ sample 1 | -0.0813719 | 1537.22 | 1412.14 | 0.768737 |  |
| typ sample 2 | -0.0728197 | 1541.72 | 1429.45 | 0.770795 |  |
| typ sample 3 | 0.178205 | 1561.19 | 1839.4 | 0.780754 |  |
| typ sample 4 | 0.0493516 | 1551.05 | 1627.6 | 0.775622 |  |
| typ sample 5 | 0.0396652 | 1562.01 | 1623.97 | 0.78101 |  |
| typ sample 6 | -0.000276758 | 1560.3 | 1559.87 | 0.780184 |  |
| typ sample 7 | 0.0537068 | 1535.92 | 1618.41 | 0.767876 |  |
| typ sample 8 | 0.00482608 | 1562.42 | 1569.96 | 0.781216 |  |
| slow_cold sample 1 | -0.0854988 | 1529.9 | 1399.09 | 0.765083 |  |
| slow_cold sample 2 | -0.0804826 | 1534.87 | 1411.34 | 0.767367 |  |
| slow_cold sample 3 | 0.211684 | 1557.76 | 1887.52 | 0.779046 |  |
| slow_cold sample 4 | 0.0533479 | 1546.66 | 1629.17 | 0.773429 |  |
| slow_cold sample 5 | 0.0399705 | 1558.94 | 1621.25 | 0.779476 |  |
| slow_cold sample 6 | 0.00863672 | 1557.66 | 1571.11 | 0.778875 |  |
| slow_cold sample 7 | 0.0712256 | 1527.87 | 1636.69 | 0.763843 |  |
| slow_cold sample 8 | 0.00771823 | 1560.14 | 1572.18 | 0.780073 |  |
| slow_hot sample 1 | -0.0903958 | 1532.89 | 1394.33 | 0.766567 |  |
| slow_hot sample 2 | -0.0734502 | 1537.52 | 1424.59 | 0.768697 |  |
| slow_hot sample 3 | 0.163851 | 1555.85 | 1810.78 | 0.778083 |  |
| slow_hot sample 4 | 0.0684907 | 1546.07 | 1651.96 | 0.773133 |  |
| slow_hot sample 5 | 0.0511415 | 1556.44 | 1636.04 | 0.778225 |  |
| slow_hot sample 6 | -0.0340253 | 1552.39 | 1499.57 | 0.776227 |  |
| slow_hot sample 7 | 0.0246074 | 1532.6 | 1570.31 | 0.766216 |  |
| slow_hot sample 8 | 0.00482606 | 1554.97 | 1562.48 | 0.777494 |  |
| fast_cold sample 1 | -0.0706228 | 1541.53 | 1432.66 | 0.77091 |  |
| fast_cold sample 2 | -0.0719022 | 1545.87 | 1434.71 | 0.77286 |  |
| fast_cold sample 3 | 0.197215 | 1567.32 | 1876.42 | 0.783843 |  |
| fast_cold sample 4 | 0.0215813 | 1556.84 | 1590.43 | 0.77853 |  |
| fast_cold sample 5 | 0.0234198 | 1568.42 | 1605.16 | 0.784219 |  |
| fast_cold sample 6 | 0.0475419 | 1570.29 | 1644.94 | 0.785189 |  |
| fast_cold sample 7 | 0.0957523 | 1539.19 | 1686.58 | 0.7695 |  |
| fast_cold sample 8 | 0.00768642 | 1571.51 | 1583.59 | 0.785763 |  |

The rows on this bench, as signoff printed them:

    row dac_carry_dnl, met: 0.211684 LSB (at least -0.5, at most 0.5) at slow_cold sample 3; 32 values from -0.090396 to 0.21168
