# loop over the corners

Made by `tclsh scripts/corners.tcl loop` on 2026-12-21 02:38 UTC, which ran `signoff sim signoff/britia.toml loop`.
Generated file; failures are recorded, not dropped.

The rows on this bench, as signoff printed them:

    row loop_pm, met on the schematic: 57.5752 deg (at least 55) at slow_cold; 4 values from 57.575 to 61.64
    row ota_gain_modes, missed on the schematic: 24.8091 dB (at least 30) at slow_hot bw=2; 8 values from 24.809 to 35.727, 4 outside
