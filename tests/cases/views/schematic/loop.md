# loop over the corners

Made by `tclsh scripts/corners.tcl -schematic loop` on 2026-12-21 03:38 UTC, which ran `signoff sim signoff/britia.toml loop --schematic`.
Generated file; failures are recorded, not dropped.

The rows on this bench, as signoff printed them:

    row loop_pm, met on the schematic: 56.1 deg (at least 55) at slow_cold; 4 values from 56.1 to 59.4
    row ota_gain_modes, missed on the schematic: 25.9 dB (at least 30) at slow_hot bw=2; 8 values from 25.9 to 37.1, 4 outside
