# britia

britia is one differential channel of a self-calibrating baseband
transimpedance amplifier (TIA) for the receive chain of a 2.4 GHz
direct-conversion radio, at transistor level on IHP SG13G2 (sg13_lv MOS,
rppd, cap_cmim), 1.14 to 1.26 V, -40 to 85 C. It turns the current of a
current-mode passive mixer into a differential voltage across a 10 MHz
baseband: 4 kOhm of transimpedance (2 kOhm of rppd a side, cap_cmim in
parallel for a pole near 10 MHz). At power-up a successive-approximation loop
(StrongARM comparator, 6-bit current-steering offset DAC, SystemVerilog trim
logic) cancels the output offset. The Q channel is a copy.

```
              Cf 8 pF cap_cmim
          +------||-------------+
          +--/\/\/\ Rf 2k rppd -+
          |                     |        0.5 pF next stage
 src ~ 1k||2p --inp--+--[ britia_ota ]--outp--+--------------+
 src ~ 1k||2p --inn--+--[  2 stage  ]--outn--+--+-----------+|
          |       |       ^ cmc               |  |           ||
          |       |  [ britia_cmfb ]<--outp,outn,vcm         ||
          | Rf,Cf |       ^                   [ britia_comp ]<+
          +-------+  [ britia_bias ]<-- iref 10 uA  ^ clkc  | q
   ioutp,ioutn ^          | ib_*, vcm            |       v
          [ britia_dac ]<-- d[5:0] --------- [ britia_sar  (SystemVerilog) ]
                                              clk 10 MHz, rst_n -> done
```

| block | file | what it is |
|---|---|---|
| britia_ota | spice/britia_ota.spice, layout/britia_ota.tcl | dual-feedforward two-stage OTA, no Miller capacitor: cascoded NMOS stage 1 with a local CMFB, a level shift to the PMOS stage 2 whose NMOS load is feedforward path 1, and a current-reuse inverter behind cap_cmim as feedforward path 2 (Yun et al., "A 2.4/5 GHz dual-band low-noise and highly linear receiver with a new power-efficient feedforward OPAMP for WiFi-6", section II, Version 4); drawn in Magic from the kit's device generators |
| britia_cmfb | spice/britia_cmfb.spice | global CMFB of the outputs, driving the OTA's PMOS cmc devices |
| britia_bias | spice/britia_bias.spice | cascode mirrors from the bench's 10 uA reference, and vcm = 0.6 vdd |
| britia_dac | spice/britia_dac.spice | 6-bit binary-weighted sinking current-steering DAC on the summing nodes, Iu = 0.77 uA |
| britia_comp | spice/britia_comp.spice | StrongARM comparator with an SR latch |
| britia_ana | spice/britia_ana.spice | the channel: the five blocks, Rf and Cf |
| britia_sar | rtl/britia_sar.sv | the trim logic, run in ngspice through d_cosim and Verilator (wrapper rtl/britia_sar_cosim.v) |

## Results

The datasheet (`doc/datasheet.md`) states every figure with its limit,
margin, source and run, and shows the main curves.

The OTA core is drawn and every bench simulates its extracted layout
(capacitance only, Magic's netlist reduced as `signoff/britia.toml` says);
the CMFB, bias, DAC and comparator are schematics, and the Verilog-A model
is fitted to them at each corner (see "Verilog-A model" below). The
figures below come from `make corners`
of 2026-12-20 15:06 UTC (tables in `runs/`, one for each bench, nominal
devices) and, in the last column, from `make crossed` of 15:21 UTC the same
day (`runs/crossed/`,
the worst of the 13 crossings). Corners: typ (tt, 1.2 V, 27 C), slow_cold
(ss, 1.14 V, -40 C, rppd and cap_cmim +10 %), slow_hot (ss, 1.14 V, 85 C,
+10 %), fast_cold (ff, 1.26 V, -40 C, -10 %). The crossings pair fs, sf, ff
and ss devices with the other end of supply or temperature and the passives
at the opposite extreme (`signoff/crossed/britia_crossed.toml`).

The specification's rows, each on the extracted OTA core:

| row | limit | typ | slow_cold | slow_hot | fast_cold | worst crossing |
|---|---|---|---|---|---|---|
| OTA open-loop gain at 10 MHz (ol_gain) | >= 30 dB | 38.8 | 40.3 | 36.8 | 40.9 | 36.0 (sf_hot_lv_bcs) |
| loop phase margin (loop_pm) | >= 55 deg | 67.0 | 67.9 | 68.4 | 64.9 | 64.8 (fs_cold_hv_bcs) |
| CM loop phase margin, broken at cmc (cm_pm) | >= 55 deg | 66.6 | 63.2 | 66.7 | 66.8 | 63.4 (ss_cold_hv_bcs) |
| HD3, 600 mVpp diff., 1.9 MHz (hd3) | <= -50 dBc | -84.7 | -87.8 | -79.5 | -89.2 | -71.9 (ff_hot_lv_bcs) |
| input noise current at 5 MHz, worst of codes 0/32/63 (noise) | <= 8 pA/rtHz | 4.32 | 3.63 | 4.83 | 3.75 | 5.20 (ss_hot_lv_bcs) |
| supply power (power, judged at typ) | <= 3.6 mW at typ | 2.11 | 1.86 | 1.93 | 2.31 | - |
| whole channel, 1 MHz tone after trim (channel_zt) | 70.5 to 73.5 dBOhm | 71.96 | 72.69 | 72.84 | 71.01 | - |
| start-up after a 1 us ramp (startup) | <= 3 us | 1.83 | 2.12 | 2.01 | 1.66 | - |
| DAC reach (dac_span) | >= 80 mV | 96.3 | 104.7 | 106.2 | 86.6 | 86.4 (ss_cold_hv_bcs) |
| Verilog-A model against the transistors, Zt at 5 MHz (model_zt) | <= 0.5 dB | 0.011 | 0.014 | 0.018 | 0.003 | - |
| trim, residual offset, nominal devices | <= 20 mV | 1.75 | 1.71 | 1.80 | 1.68 | - |
| trim time, nominal devices | <= 2.5 us | 1.353 | 1.353 | 1.353 | 1.353 | - |
| stretch: OTA gain at 10 MHz (ol_gain_stretch) | >= 36 dB | 38.8 | 40.3 | 36.8 | 40.9 | 36.0 (sf_hot_lv_bcs) |

The stretch gain is met on the extracted core at every locked corner and at
every crossing since ib1 was raised from 20 to 24 uA (design notes). The
drawn wiring adds about 170 fF to each stage-1 output and takes 1.2 dB of the
gain at 10 MHz (38.0 dB on the schematic at slow_hot, `signoff sim
signoff/britia.toml ota_ol --corner slow_hot --schematic`).

The project's own rows hold the review's margins, loops and start-up checks:

| row | limit | typ | slow_cold | slow_hot | fast_cold | worst crossing |
|---|---|---|---|---|---|---|
| OTA signal-path Vds - Vdsat at the channel's point (ota_headroom) | >= 50 mV | 95 | 96 | 92 | 100 | 58 (ff_hot_lv_wcs, ML1N) |
| output devices' Vds - Vdsat at 600 mVpp (out_headroom) | >= 50 mV | 135 | 142 | 88 | 187 | 80 (fs_hot_lv_bcs) |
| stage-1 local CMFB loop phase margin (s1_cm_pm) | >= 55 deg | 105 | 105 | 105 | 105 | 99 (ss_hot_lv_bcs) |
| FF2 self-bias loop phase margin (ff2_pm) | >= 55 deg | 65.9 | 67.2 | 68.5 | 63.1 | 62.3 (ss_cold_hv_bcs) |
| output CM error after the rail starts (railstart_cm) | <= 50 mV | 6.1 | 2.5 | 7.9 | 4.4 | 11.1 (ff_hot_lv_wcs) |
| differential output after the rail starts (railstart_diff) | <= 100 mV | 1.5 | 1.7 | 1.7 | 1.4 | 1.7 (fs_hot_lv_wcs) |
| CM ripple, vdd 0.9 to 1.14 V on a 1 ms ramp (railstart_cm_ripple) | <= 10 mV | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| differential ripple, same window (railstart_diff_ripple) | <= 10 mV | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| CM fall after vdd passes 0.9 V on a 1 us ramp (railstart_fast_fall) | <= 50 mV | 0.0 | 3.6 | 0.0 | 0.0 | 10.7 (ff_cold_hv_wcs) |
| bias mirror ratio error (bias_ratio) | <= 3 % | 0.44 | 0.61 | 0.37 | 0.65 | 1.08 (ff_hot_lv_wcs) |
| DAC unit and switch Vds - Vdsat (dac_headroom) | >= 50 mV | 128 | 113 | 78 | 159 | 55 (ff_hot_lv_wcs) |
| comparator delay, 1 mV of either sign (comp_delay) | <= 25 ns | 3.7 | 3.9 | 5.4 | 2.5 | 5.3 (ss_hot_lv_bcs) |
| whole channel at typical (channel_typ) | 70.5 to 73.5 dBOhm | 71.96 | - | - | - | - |

With mismatch (`tclsh scripts/corners.tcl -jobs 8 -samples 8 -out
runs/mismatch trim headroom` of 2026-12-20 15:13 UTC, tables in
`runs/mismatch/`: 8 fixed seeds at each
corner, each sample trimmed three times, as drawn and with +40 mV and -40 mV
planted):

| row | limit | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| residual offset after trim, worst of 8 samples x 3 trims (resid_offset) | <= 20 mV | 3.62 | 4.30 | 4.12 | 3.64 |
| trim time, worst (trim_time) | <= 2.5 us | 1.353 | 1.353 | 1.354 | 1.353 |
| output offset before trim, the 8 samples (printed beside resid_offset) | - | -5.65 to +1.38 mV | -6.05 to +1.39 | -6.15 to +1.45 | -5.16 to +1.32 |
| input-referred offset sigma before trim (offset_sigma_stretch, stretch) | <= 4 mV | 0.78 | 0.78 | 0.80 | 0.76 |

The same run holds the headroom bench with mismatch, as a record: the OTA's
signal path keeps at least 84.6 mV (slow_hot, sample 4) and the output
devices 73.9 mV (slow_hot, sample 8).

`make test` leaves the whole sign-off table in
build/signoff/britia/spec/table.md; see "Open items" below for what is not
met or not built.

## Layout

The OTA core is drawn by `layout/britia_ota.tcl` in Magic from the kit's
device generators: every matched group (input pair, cascodes, loads, gm2,
cmc devices, FF1 and FF2) in a row of its own in common centroid with
dummies at the ends, the coupling and level-shift capacitors and every rppd
chain mirrored about the axis, a guard ring around each row, and only vss
tapping the substrate. `signoff run signoff/britia_ota.toml` holds it to
zero DRC errors, an LVS match and its own row (the OTA alone, gain at
10 MHz >= 30 dB: 38.9, 40.5, 36.9 and 41.0 dB at the four corners), and
plants a crossed source connection of a cascode that LVS must catch. The
core is 63.4 um x 331.8 um, britia_ota.area_um2 = 21037 (that run of
2026-12-20).

![The OTA core as drawn](doc/britia_ota_layout.png)

## Trim logic

The trim logic (`rtl/britia_sar.sv`) is signed off by three command benches
of `signoff/britia.toml`, each run once at the typical entry because no
transistor corner bears on them. The logic bench (`benches/logic.tcl`) runs
the logic through d_cosim around the Verilog-A model with fixed typical
parameters and checks 15 cases against the code that the model's own step
(2 rf iu = 3.08 mV) predicts and against done's edge (the 14th clock edge
after release): 11 offsets from -150 to +150 mV across and beyond the DAC's
reach of 97 mV, a comparator threshold of either sign, a reset in mid-trim
and a reset after done. The reset test (`benches/reset.tcl`) runs
`benches/reset_tb.sv` in Icarus with every input unknown, then reset
asserted, and checks each output bit on its own. The flow
(`scripts/flow.tcl`, configuration and SDC in `flow/`) takes the logic
through the stock OpenROAD flow at 10 MHz with both Liberty corners repaired,
then times the final database in one OpenROAD session for each corner with
a 5 % derate. The strobe clkc is a generated clock on its port, the
comparator's decision is timed from it (2 to 25 ns), and the strobe gate's
enable is held by data checks to the low phase of clk.

The rows below come from `signoff sim signoff/britia.toml logic`, `reset`
and `flow` (`--corner typ --samples 0`) of 2026-12-20.

| row | limit | figure |
|---|---|---|
| failed cases of the logic bench (logic_bench) | 0 | 0 of 15 |
| unknown outputs after reset (logic_reset) | 0 | 0 of 8 |
| detailed-route DRC and antenna violations (flow_violations) | 0 | 0 |
| worst setup or hold slack, slow Liberty, 5 % derate (flow_slack_slow) | >= 0 ns | 0.306 (hold, reset synchroniser) |
| worst setup or hold slack, fast Liberty, 5 % derate (flow_slack_fast) | >= 0 ns | 0.093 (hold, strobe gate's enable) |

The routed logic has 79 cells besides fillers on 1317 um^2 of cell area (35 %
utilisation); the flow takes 80 s on 2 cores, the logic bench 2 s and the
reset test under 1 s. `make trimsweep` trims the model at 1041 offsets from
-130 to +130 mV (`runs/trim_sweep.md` and `.csv`). A planted fault reverses
the reset synchroniser's shift, so done rises a cycle early, and logic_bench
must catch it.

## Verilog-A model

`model/britia_ana.va` (module britia_ana, the ports of the subcircuit
britia_ana) is compiled by OpenVAF. The model bench (`benches/model.tcl`)
takes its parameters from the corner's block runs on the transistors: the
OTA's open-loop response (a least-squares fit of a0, fp1, fp2 and fz), the
offset at the reset code and the DAC's step, Rf and Cf as drawn, and the
cubic a3, set by one model run so that the model's HD3 at 600 mVpp equals
the transistors'. It then runs the model and the transistors in the same
closed channel and prints zt_err_db, the error on closed-loop
transimpedance at 5 MHz (row model_zt, at most 0.5 dB): 0.0105, 0.0139,
0.0183 and 0.0030 dB at typ, slow_cold, slow_hot and fast_cold (`make
corners` of 2026-12-20 15:06 UTC, runs/model.md, with every fitted
parameter). `make iip3` and `make hd3sweep` record the
model's two-tone IIP3 at every corner and its HD3 against amplitude at typ
(runs/iip3.md, runs/hd3_sweep.md).

## Views

The design's views are listed below.

| view | file | made by |
|---|---|---|
| SPICE, every cell | spice/*.spice | hand-written |
| OTA core, extracted | build/britia_ota_reduced.spice | `make extracted` (Magic, then layout/reduce.tcl) |
| OTA core, GDS | build/britia_ota.gds | `make layout` |
| Verilog-A model | model/britia_ana.va, build/britia_ana.osdi | `make model` (OpenVAF) |
| trim logic, RTL | rtl/britia_sar.sv | hand-written |
| trim logic, d_cosim library | build/britia_sar_cosim.so | `make` (Verilator through ngspice's vlnggen) |
| trim logic, netlist and routed layout | build/flow/results/ihp-sg13g2/britia_sar/base/ (1_2_yosys.v, 6_final.odb, 6_final.gds) | `tclsh scripts/flow.tcl` (ORFS) |

## Commands

    make channel    # the whole channel at typical: ramp, reset, trim, tone; prints its figures
    make test       # tcltest, then signoff run on every configuration in signoff/, then signoff/pending

`make` builds the trim logic's d_cosim library (build/britia_sar_cosim.so,
Verilator through ngspice's vlnggen) and the OTA core's GDS
(build/britia_ota.gds, Magic, then KLayout's Python module for the EXTBlock
layer that Magic leaves off rppd); `make plot` redraws the layout's picture.
`make plots` redraws the datasheet's curves from the ota_ol, zt and trim
benches (doc/ota_gain.png, doc/channel_zt.png, doc/trim.png) and, from
runs/iip3.csv, doc/iip3.png; it fails when that record is missing, and it
installs Debian's gnuplot-nox when gnuplot is not there.
`make corners` runs every transistor bench at the four corners into `runs/`,
`make sweep` the channel and trim benches only, and `make crossed` the
blocks' short benches at the crossed corners into `runs/crossed/`.
`make trimsweep` runs the trim on the model over offsets across and beyond
the DAC's reach into `runs/trim_sweep.md`.
`make iip3` and `make hd3sweep` run the model bench at each corner they
need and then the model alone, into `runs/`.

## Sign-off

The project needs the machine's `signoff` command; it is the project's
sign-off, run whole by `make test` (and so by `.ci/run`) on
`signoff/britia.toml` (the channel, kind models) and `signoff/britia_ota.toml`
(the drawn core, kind analog). Its last line is the verdict: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is
listed in `signoff/pending`, which `make test` prints. CI also needs
ngspice, Verilator, Magic, KLayout's Python module, Icarus Verilog, and
OpenROAD with Yosys and the stock flow at `$FLOW_HOME` (`.ci/run` checks
each).

## Open items

`signoff/pending` lists every row that is not met or whose part is not built
yet. Nothing is left there but findings in files the project can't touch.
Four planted faults are in place: the DAC's MSB pair with its drains
exchanged (caught by dac_span), the ib1 mirror of britia_bias drawn without
its m=2, which halves stage 1's current and moves the model's a0, poles and
zero (caught by bias_ratio), a cascode's source drawn on the other side's
net (caught by LVS), and the trim logic's reset synchroniser reversed
(caught by logic_bench). The channel and trim benches have not been run at
the crossed corners.

## Layout of the project

`spice/` cells, `layout/` the OTA core's Magic Tcl and its GDS helpers,
`benches/` ngspice decks and Tcl command benches (and their fixtures
tb_lib.spice and tb_sar.spice), `rtl/` SystemVerilog, `scripts/` Tcl sweeps,
`tests/` tcltest (`tests/cases/` the project's own inputs, `tests/faults/`
planted patches), `signoff/` the configurations, the locked limits and the
pending list (`signoff/crossed/` the crossed corners, run outside CI), `doc/`
the design review record, the design notes and the layout's picture, `runs/`
recorded corner tables.
