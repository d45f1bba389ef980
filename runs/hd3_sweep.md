# HD3 of the channel's model against output amplitude

Made by `tclsh scripts/hd3sweep.tcl` (make hd3sweep) on 2026-12-20 19:52 UTC. Generated file; failures are recorded, not dropped.

The model takes the parameters that the model bench printed at typ
(`signoff sim signoff/britia.toml model --corner typ --samples 0`, a3 = 0.115726 1/V^2),
whose cubic was set there so that the model's HD3 equals the transistors' at 600 mVpp.
It is placed in the closed channel with the bench's source and load, driven at
1.9 MHz with the drive set from an AC run for each level,
and read as the hd3 bench reads the transistors. The last row is the hd3 bench itself,
on the transistors (`signoff sim signoff/britia.toml hd3 --corner typ --samples 0`).

The sweep's results are listed below.

| source | output (Vpp differential) | HD3 (dBc) |
|---|---|---|
| model | 0.1000 | -116.85 |
| model | 0.2000 | -104.75 |
| model | 0.3000 | -97.68 |
| model | 0.4000 | -92.64 |
| model | 0.5000 | -88.71 |
| model | 0.5999 | -85.48 |
| model | 0.7998 | -80.32 |
| model | 0.9997 | -76.23 |
| model | 1.1995 | -72.80 |
| transistors | 0.5999 | -85.50 |
