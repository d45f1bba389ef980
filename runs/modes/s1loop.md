# s1loop over the corners

Made by `tclsh scripts/corners.tcl -jobs 3 -corners typ -out runs/modes channel railstart s1loop ff2loop headroom` on 2026-12-20 19:15 UTC, which ran `signoff sim signoff/britia.toml channel railstart s1loop ff2loop headroom --corner typ --samples 0 -j 3`.
Generated file; failures are recorded, not dropped.

| run | vin_cm | pm_deg | ugf_mhz | failure |
|---|---|---|---|---|
| typ | 0.67725 | 105.11 | 26.4 |  |

The rows on this bench, as signoff printed them:

    row s1_cm_pm, met on the schematic: 105.11 deg (at least 55) at typ
