# HD3 of the channel's model against output amplitude

Made by `tclsh scripts/hd3sweep.tcl` (make hd3sweep) on 2026-12-20 18:35 UTC. Generated file; failures are recorded, not dropped.

The model takes the parameters that the model bench printed at typ
(`signoff sim signoff/britia.toml model --corner typ --samples 0`, a3 = 0.127559 1/V^2),
whose cubic was set there so that the model's HD3 equals the transistors' at 600 mVpp.
It is placed in the closed channel with the bench's source and load, driven at
1.9 MHz with the drive set from an AC run for each level,
and read as the hd3 bench reads the transistors. The last row is the hd3 bench itself,
on the transistors (`signoff sim signoff/britia.toml hd3 --corner typ --samples 0`).

The sweep's results are listed below.

| source | output (Vpp differential) | HD3 (dBc) |
|---|---|---|
| model | 0.1000 | -115.95 |
| model | 0.2000 | -103.86 |
| model | 0.3000 | -96.78 |
| model | 0.4000 | -91.74 |
| model | 0.5000 | -87.81 |
| model | 0.5999 | -84.57 |
| model | 0.7998 | -79.40 |
| model | 0.9997 | -75.28 |
| model | 1.1994 | -71.82 |
| transistors | 0.5999 | -84.61 |
