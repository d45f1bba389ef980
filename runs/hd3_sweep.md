# HD3 of the channel's model against output amplitude

Made by `tclsh scripts/hd3sweep.tcl` (make hd3sweep) on 2026-12-21 08:37 UTC. Generated file; failures are recorded, not dropped.

The model takes the parameters that the model bench printed at typ
(`signoff sim signoff/britia.toml model --corner typ --samples 0`, a3 = 0.112021 1/V^2),
whose cubic was set there so that the model's HD3 equals the transistors' at 600 mVpp.
It is placed in the closed channel with the bench's source and load, driven at
1.9 MHz with the drive set from an AC run for each level,
and read as the hd3 bench reads the transistors. The last row is the hd3 bench itself,
on the transistors (`signoff sim signoff/britia.toml hd3 --corner typ --samples 0`).

The sweep's results are listed below.

| source | output (Vpp differential) | HD3 (dBc) |
|---|---|---|
| model | 0.1000 | -116.94 |
| model | 0.2000 | -104.84 |
| model | 0.3000 | -97.77 |
| model | 0.4000 | -92.73 |
| model | 0.5000 | -88.80 |
| model | 0.5999 | -85.57 |
| model | 0.7999 | -80.42 |
| model | 0.9997 | -76.34 |
| model | 1.1995 | -72.91 |
| transistors | 0.5999 | -85.58 |
