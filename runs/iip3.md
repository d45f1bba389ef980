# Two-tone in-band IIP3 of the channel's model

Made by `tclsh scripts/iip3.tcl` (make iip3) on 2026-12-21 08:35 UTC. Generated file; failures are recorded, not dropped.

Each corner's model takes the parameters that the model bench printed at that corner
(`signoff sim signoff/britia.toml model --corner C --samples 0`), so the figures come from
the model, fitted to the transistors of that corner. The model is placed in the closed
channel with the bench's source (1 kOhm || 2 pF a side) and load (0.5 pF a side), and
driven by two tones of equal amplitude at 1.8 and 2.0 MHz. The third-order products lie at 1.6 and 2.2 MHz.

The input is the peak current of one tone into each summing node, and the levels are the
peaks of the differential output. Each step records the weaker fundamental and the
stronger product (runs/iip3.csv). The source is stepped over 2.5, 5, 10, 20, 40 mV a side.

The intercept is extrapolated from the lowest step whose slopes to the next step up are
1 and 3 dB/dB within 0.2, as IIP3 = i 10^((fund - im3)/40). The dBm-equivalent is the
power of one tone's differential current in the source's 2 kOhm differential
resistance, i^2 x 1 kOhm. Note that the intercepts lie some 45 dB above the largest
step. They extrapolate the model's cubic, and the channel's own swing ends far below them.

The intercepts per corner are listed below.

| corner | IIP3 (uA peak per tone) | IIP3 (dBm-equivalent) | from step (uA) | fundamental slope | IM3 slope | a3 (1/V^2) |
|---|---|---|---|---|---|---|
| typ | 7314 | 17.3 | 2.48 | 1.000 | 2.997 | 0.112 |
| slow_cold | 16109 | 24.1 | 2.48 | 1.000 | 2.962 | 0.02511 |
| slow_hot | 5131 | 14.2 | 2.47 | 1.000 | 3.001 | 0.1518 |
| fast_cold | 10273 | 20.2 | 2.48 | 1.000 | 3.000 | 0.0887 |
