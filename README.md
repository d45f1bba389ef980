# britia

britia is one differential channel of a self-calibrating baseband
transimpedance amplifier (TIA) for the receive chain of a 2.4 GHz
direct-conversion radio, at transistor level on IHP SG13G2 (sg13_lv MOS,
rppd, cap_cmim), 1.14 to 1.26 V, -40 to 85 C. It turns the current of a
current-mode passive mixer into a differential voltage across a 10, 20 or
40 MHz baseband, chosen by two static mode pins: 4 kOhm of transimpedance
(2 kOhm of rppd a side) in every mode, with switched cap_cmim in parallel
setting the pole. At power-up a successive-approximation loop
(StrongARM comparator, 6-bit current-steering offset DAC, SystemVerilog trim
logic) cancels the output offset. The Q channel is a copy.

```
     britia_fb: Cf 8, 4 or 2 pF cap_cmim (bw1 bw0), switches at inp/inn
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
| britia_fb | spice/britia_fb.spice | the feedback network of both sides: Rf, a fixed 2 pF, a 2 pF and a 4 pF switched by transmission gates on the summing-node side, hold gates for an off capacitor, and the gates that decode bw1 bw0 |
| britia_ana | spice/britia_ana.spice | the channel: the five blocks and britia_fb |
| britia_sar | rtl/britia_sar.sv | the trim logic, run in ngspice through d_cosim and Verilator (wrapper rtl/britia_sar_cosim.v) |

The mode pins bw1 and bw0 (britia_ana's last two pins, static 0/vdd levels
from the chip's registers) choose the bandwidth as the table below shows.
The OTA's bias is the same in every mode, and the trim runs in any mode.

| bw1 bw0 | mode | Cf per side | nominal edge 1/(2 pi Rf Cf) |
|---|---|---|---|
| 0 0 | 10 MHz | 8 pF | 9.95 MHz |
| 0 1 | 20 MHz | 4 pF | 19.89 MHz |
| 1 x | 40 MHz | 2 pF | 39.79 MHz |

Each mode's edge is trimmed at typ to 0.970 of nominal, which centres the
+-25 % window over the corners.

## Results

The datasheet (`doc/datasheet.md`) states every figure with its limit,
margin, source and run, and shows the main curves.

The OTA core is drawn and every bench simulates its extracted layout
(capacitance only, Magic's netlist reduced as `signoff/britia.toml` says).
The CMFB, bias, DAC, comparator and feedback network are schematics with
stated wire-load estimates, and the Verilog-A model is fitted to them at
each corner (see "Verilog-A model" below). The figures below come from
`make corners` of 2026-12-20 20:29 UTC (tables in `runs/`, one for each
bench, nominal devices) and, in the last column, from `make crossed` of
20:52 UTC the same day (`runs/crossed/`, the worst of the 13 crossings).
Corners: typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.14 V, -40 C, rppd and
cap_cmim +10 %), slow_hot (ss, 1.14 V, 85 C, +10 %), fast_cold (ff, 1.26 V,
-40 C, -10 %). The crossings pair fs, sf, ff and ss devices with the other
end of supply or temperature and the passives at the opposite extreme
(`signoff/crossed/britia_crossed.toml`).

The bench's source is passive. Per side an ideal signal source is in series
with 1 kOhm in parallel with 2 pF, and the two sources meet at one node that
reaches ground only through Ccm: 1 F in the AC, loop and short benches
(the common mode held), 40 pF in the transients that start the channel (a
passive mixer's coupling, about 20 pF a side), and 400 pF for one more
start-up row. No behavioural element sits in any bench's source.

The specification's rows, in the 10 MHz mode, each on the extracted OTA core:

| row | limit | typ | slow_cold | slow_hot | fast_cold | worst crossing |
|---|---|---|---|---|---|---|
| OTA open-loop gain at 10 MHz (ol_gain) | >= 30 dB | 38.7 | 40.1 | 36.6 | 40.9 | 35.9 (sf_hot_lv_bcs) |
| loop phase margin (loop_pm) | >= 55 deg | 61.4 | 57.9 | 61.9 | 59.8 | 58.4 (fs_cold_lv_wcs) |
| CM loop phase margin, broken at cmc (cm_pm) | >= 55 deg | 67.0 | 63.8 | 66.0 | 68.8 | 64.9 (sf_cold_lv_wcs) |
| HD3, 600 mVpp diff., 1.9 MHz (hd3) | <= -50 dBc | -85.8 | -102.4 | -81.3 | -89.9 | -72.5 (ff_hot_lv_bcs) |
| input noise current at 5 MHz, worst of codes 0/32/63 (noise) | <= 8 pA/rtHz | 4.34 | 3.67 | 4.87 | 3.76 | 5.23 (ss_hot_lv_bcs) |
| supply power (power, judged at typ) | <= 3.6 mW at typ | 2.10 | 1.85 | 1.92 | 2.30 | - |
| whole channel, 1 MHz tone after trim (channel_zt) | 70.5 to 73.5 dBOhm | 71.96 | 72.69 | 72.83 | 71.01 | - |
| start-up after a 1 us ramp, Ccm 40 pF (startup) | <= 3 us | 0.70 | 0.82 | 0.82 | 0.58 | - |
| DAC reach (dac_span) | >= 80 mV | 96.3 | 104.7 | 106.2 | 86.6 | 86.4 (ss_cold_hv_bcs) |
| Verilog-A model against the transistors, Zt at 5 MHz (model_zt) | <= 0.5 dB | 0.005 | 0.002 | 0.002 | 0.007 | - |
| trim, residual offset, nominal devices | <= 20 mV | 1.75 | 1.70 | 1.79 | 1.68 | - |
| trim time, nominal devices | <= 2.5 us | 1.353 | 1.353 | 1.353 | 1.353 | - |
| stretch: OTA gain at 10 MHz (ol_gain_stretch) | >= 36 dB | 38.7 | 40.1 | 36.6 | 40.9 | 35.9 (sf_hot_lv_bcs) |

The stretch gain is met at every locked corner and missed by 0.06 dB at one
crossing (sf_hot_lv_bcs), which the row does not name. The mode switches'
capacitance on the summing nodes took about 6 degrees of loop margin in the
10 MHz mode (design notes 70).

The project's own rows hold the reviews' margins, loops and start-up checks.
The headroom and local-loop rows run in all three modes, and the worst mode
is shown; they come from `tclsh scripts/corners.tcl -jobs 8 headroom s1loop
ff2loop` of 2026-12-20 21:50 UTC (headroom again at 21:53 UTC), their
crossings from `make crossed` in the 10 MHz mode:

| row | limit | typ | slow_cold | slow_hot | fast_cold | worst crossing |
|---|---|---|---|---|---|---|
| OTA signal-path Vds - Vdsat at the channel's point (ota_headroom) | >= 50 mV | 97 | 86 | 94 | 102 | 57 (ff_hot_lv_wcs, ML1N) |
| CMFB signal-path Vds - Vdsat at the channel's point (cmfb_headroom) | >= 50 mV | 175 | 107 | 99 | 245 | 86 (fs_hot_lv_wcs, XMB2) |
| output devices' Vds - Vdsat at 600 mVpp (out_headroom) | >= 50 mV | 149 | 154 | 105 | 198 | 97 (ff_hot_lv_bcs) |
| stage-1 local CMFB loop phase margin (s1_cm_pm) | >= 55 deg | 104 | 105 | 105 | 104 | 99 (ss_hot_lv_bcs) |
| FF2 self-bias loop phase margin (ff2_pm) | >= 55 deg | 66.1 | 67.5 | 68.8 | 63.2 | 62.5 (ss_cold_hv_bcs) |
| start-up after a 1 us ramp, Ccm 400 pF (startup_ccm10) | <= 3 us | 2.21 | 2.55 | 2.40 | 2.04 | 2.62 (ff_cold_hv_wcs) |
| output CM error after the rail starts (railstart_cm) | <= 50 mV | 8.1 | 9.6 | 8.9 | 7.5 | 9.7 (sf_cold_lv_wcs) |
| differential output after the rail starts (railstart_diff) | <= 100 mV | 1.5 | 1.7 | 1.7 | 1.4 | 1.7 (fs_hot_lv_wcs) |
| CM ripple, vdd 0.9 to 1.14 V on a 1 ms ramp (railstart_cm_ripple) | <= 10 mV | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| differential ripple, same window (railstart_diff_ripple) | <= 10 mV | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| CM fall after vdd passes 0.9 V on a 1 us ramp (railstart_fast_fall) | <= 50 mV | 0.58 | 0.31 | 0.41 | 0.73 | 1.00 (ss_hot_lv_bcs) |
| bias mirror ratio error (bias_ratio) | <= 3 % | 0.44 | 0.61 | 0.37 | 0.65 | 1.08 (ff_hot_lv_wcs) |
| DAC unit and switch Vds - Vdsat (dac_headroom) | >= 50 mV | 127 | 101 | 62 | 158 | 53 (ff_hot_lv_wcs) |
| comparator delay, 1 mV of either sign (comp_delay) | <= 25 ns | 3.8 | 3.9 | 5.5 | 2.6 | 5.5 (ss_hot_lv_bcs) |
| whole channel at typical (channel_typ) | 70.5 to 73.5 dBOhm | 71.96 | - | - | - | - |

The bandwidth modes' rows (the project's own; HD3 with the tone at 0.19 of
the mode, 3.8 and 7.6 MHz):

| row | limit | mode | typ | slow_cold | slow_hot | fast_cold | worst crossing |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB edge against nominal (bandwidth) | 0.75 to 1.25 | 10 | 0.970 | 0.780 | 0.788 | 1.209 | 0.793, 1.208 |
| | | 20 | 0.970 | 0.772 | 0.786 | 1.210 | 0.792, 1.209 |
| | | 40 | 0.971 | 0.797 | 0.795 | 1.206 | 0.786, 1.246 (ss_hot_lv_bcs) |
| loop phase margin (loop_pm_modes) | >= 55 deg | 20 | 62.5 | 60.7 | 63.1 | 60.9 | 59.8 (fs_cold_hv_bcs) |
| | | 40 | 64.7 | 65.6 | 66.5 | 62.2 | 61.9 (fs_cold_hv_bcs) |
| CM loop phase margin (cm_pm_modes) | >= 55 deg | 20 | 72.0 | 69.8 | 71.6 | 73.2 | 69.8 (ss_cold_hv_bcs) |
| | | 40 | 74.9 | 73.5 | 74.8 | 75.7 | 72.5 (ss_cold_hv_bcs) |
| HD3 at 600 mVpp (hd3_modes) | <= -50 dBc | 20 | -80.3 | -83.7 | -76.6 | -83.5 | -70.3 (ff_hot_lv_bcs) |
| | | 40 | -76.7 | -77.1 | -72.2 | -79.6 | -69.1 (ff_hot_lv_bcs) |
| input noise current at 5 MHz (noise_modes) | <= 8 pA/rtHz | 20 | 4.29 | 3.60 | 4.79 | 3.73 | 5.18 (ss_hot_lv_bcs) |
| | | 40 | 4.27 | 3.58 | 4.77 | 3.72 | 5.16 (ss_hot_lv_bcs) |
| supply power (power_modes, judged at typ) | <= 3.6 mW at typ | 20 | 2.12 | - | - | - | - |
| | | 40 | 2.12 | - | - | - | - |
| settling after a mode step, 2 mV (mode_settle) | <= 1 us | all | 0.0005 | 0.0005 | 0.0005 | 0.0005 | not run |
| offset in each mode after the trim (mode_offset) | <= 20 mV | all | 1.53 | 1.66 | 1.69 | 1.37 | not run |
| Verilog-A model at the 19.9 and 39.8 MHz edges (model_zt_modes) | <= 0.5 dB | 20, 40 | 0.034 | 0.025 | 0.034 | 0.034 | - |
| stretch: OTA gain at the mode's edge (ota_gain_modes) | >= 30 dB | 20 | 33.5 | 34.6 | 31.3 | 35.9 | 31.0 (ss_hot_lv_bcs) |
| | | 40 | 27.3 | 28.4 | 25.0 | 29.8 | 24.8 (ss_hot_lv_bcs) |

A mode step moves the trimmed output by 0.7 to 0.8 mV at most, so it never
leaves the 2 mV band and mode_settle reads one time step (0.5 ns). The hold
gates keep an off capacitor's plates at its output, so it carries no charge
onto the summing node when it is switched in. The stretch gain at the mode's
edge is missed in the 40 MHz mode (signoff/pending).

With mismatch (`tclsh scripts/corners.tcl -jobs 8 -samples 8 -out
runs/mismatch trim headroom` of 2026-12-20 21:05 UTC, tables in
`runs/mismatch/`: 8 fixed seeds at each corner, each sample trimmed three
times, as drawn and with +40 mV and -40 mV planted):

| row | limit | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| residual offset after trim, worst of 8 samples x 3 trims (resid_offset) | <= 20 mV | 3.80 | 4.28 | 4.10 | 3.80 |
| trim time, worst (trim_time) | <= 2.5 us | 1.353 | 1.353 | 1.353 | 1.353 |
| output offset before trim, the 8 samples (printed beside resid_offset) | - | -5.66 to +1.24 mV | -6.07 to +1.20 | -6.17 to +1.47 | -5.17 to +1.17 |
| input-referred offset sigma before trim (offset_sigma_stretch, stretch) | <= 4 mV | 0.78 | 0.78 | 0.79 | 0.76 |

The same run holds the headroom bench with mismatch, as a record: the OTA's signal path keeps at least 75.8 mV (slow_cold, sample 7), the CMFB's 91.6 mV (slow_hot, sample 2) and the output devices 91.5 mV at 600 mVpp (slow_hot, sample 6).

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
zero DRC errors, an LVS match and its own row (the OTA alone with the
schematics of britia_bias, britia_cmfb, britia_dac and britia_comp around
it and britia_fb in the 10 MHz mode as its load, gain at 10 MHz >= 30 dB:
38.70, 40.11, 36.65 and 40.87 dB at the four corners), and plants a crossed
source connection of a cascode that LVS must catch. The core is 63.4 um x
331.8 um, britia_ota.area_um2 = 21037 (`.ci/run` on a clean clone of 13142ba (2026-12-20 21:56 to 22:17 UTC, empty HOME, 1250 s on 8 cores)).

![The OTA core as drawn](doc/britia_ota_layout.png)

## Trim logic

The trim logic (`rtl/britia_sar.sv`) is signed off by three command benches
of `signoff/britia.toml`, each run once at the typical entry because no
transistor corner bears on them. The logic bench (`benches/logic.tcl`) runs
the logic through d_cosim around the Verilog-A model with fixed typical
parameters and checks 17 cases against the code that the model's own step
(2 rf iu = 3.08 mV) predicts and against done's edge (the 14th clock edge
after release): 11 offsets from -150 to +150 mV across and beyond the DAC's
reach of 97 mV, a comparator threshold of either sign, a reset in mid-trim,
a reset after done, and one trim each in the 20 and 40 MHz modes. The reset test (`benches/reset.tcl`) runs
`benches/reset_tb.sv` in Icarus with every input unknown, then reset
asserted, and checks each output bit on its own. The flow
(`scripts/flow.tcl`, configuration and SDC in `flow/`) takes the logic
through the stock OpenROAD flow at 10 MHz with both Liberty corners repaired,
then times the final database in one OpenROAD session for each corner with
a 5 % derate. The strobe clkc is a generated clock on its port, the
comparator's decision is timed from it (2 to 25 ns), and the strobe gate's
enable is held by data checks to the low phase of clk.

The rows below come from `signoff sim signoff/britia.toml logic`, `reset`
and `flow` (`--corner typ --samples 0`) of 2026-12-20, and logic_bench from
the CI run named under "Sign-off" below.

| row | limit | figure |
|---|---|---|
| failed cases of the logic bench (logic_bench) | 0 | 0 of 17 |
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
britia_ana, bw1 bw0 included) is compiled by OpenVAF. It carries three
parameter sets, one for each mode, and blends them by smooth weights of the
mode pins, so exactly one set is at full weight while the pins sit at the
rails. Each set holds the OTA's gain a0, poles fp1 and fp2 and feedforward
zero fz, fitted with that mode's britia_fb as the OTA's load, the input
capacitance cin and the OTA's own coupling cc from each input to the output
that it drives, Cf, and the switches' resistance rsw in series with Cf. The
cubic a3, the offset, the output common mode, Rf, the DAC's unit and the
supply current are shared by all modes.

The model bench (`benches/model.tcl`) takes every parameter from the
corner's block runs on the transistors: the OTA's loaded open loop in each
mode (a least-squares fit), britia_fb alone in each mode (Rf, Cf, rsw and
the capacitance that it adds to the summing nodes), the channel's offset at
the reset code, codes 0 and 63 for the DAC's step, and a3 from one model
run so that the model's HD3 at 600 mVpp equals the transistors'. It then
runs the model and the transistors in the same closed channel and prints
zt_err_db, the error on closed-loop transimpedance at 5 MHz in the 10 MHz
mode (row model_zt, at most 0.5 dB), and the larger error at the nominal
edges of the other two modes, 19.9 and 39.8 MHz (the project's row
model_zt_modes, at most 0.5 dB). `make corners` of 2026-12-20 20:29 UTC
(runs/model.md, with every fitted parameter) gives 0.0046, 0.0022, 0.0018
and 0.0072 dB at 5 MHz and 0.034, 0.025, 0.034 and 0.034 dB at the edges,
at typ, slow_cold, slow_hot and fast_cold. `make iip3` and `make hd3sweep`
record the model's two-tone IIP3 at every corner and its HD3 against
amplitude at typ in the 10 MHz mode (runs/iip3.md, runs/hd3_sweep.md).

## Views

The design's views are listed below.

| view | file | made by |
|---|---|---|
| SPICE, every cell (britia_fb included) | spice/*.spice | hand-written |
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
benches (doc/ota_gain.png, doc/channel_zt.png, doc/modes_zt.png, doc/trim.png) and, from
runs/iip3.csv, doc/iip3.png; it fails when that record is missing, and it
installs Debian's gnuplot-nox when gnuplot is not there.
`make corners` runs every transistor bench at the four corners into `runs/`
(a row with an `at` runs in each of its modes), `make sweep` the channel,
trim and modes benches only, and `make crossed` the short benches at the
crossed corners into `runs/crossed/`. `tclsh scripts/fbsweep.tcl` sweeps
britia_fb's switch widths over the modes and corners into
`runs/fbsweep.md`.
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
each). `.ci/run` on a clean clone of 13142ba (2026-12-20 21:56 to 22:17 UTC, empty HOME, 1250 s on 8 cores) ended SIGNOFF PASS on both configurations: 41 of 41
spec items and 4 of 4 faults on the channel, DRC, LVS, pex, 2 of 2 spec
items and 1 of 1 fault on the drawn core; tcltest 243 passed.

## Open items

`signoff/pending` lists every row that is not met or whose part is not built
yet. Besides findings in files the project can't touch, it holds one figure:
the stretch row ota_gain_modes is missed in the 40 MHz mode (25.0 dB at
slow_hot against 30 dB). It gates nothing, and raising it would take a
faster OTA and a redrawn core. Five planted faults are in place: the DAC's
MSB pair with its drains exchanged (caught by dac_span), the ib1 mirror of
britia_bias drawn without its m=2, which halves stage 1's current and moves
the model's a0, poles and zero (caught by bias_ratio), britia_fb's two
decoded enables exchanged, so the 20 MHz mode closes the 4 pF branch
(caught by bandwidth), a cascode's source drawn on the other side's net
(caught by LVS), and the trim logic's reset synchroniser reversed (caught by
logic_bench). The channel, trim, modes and model benches have not been run
at the crossed corners. britia_fb, the CMFB, bias, DAC and comparator are
not drawn yet.

## Layout of the project

`spice/` cells, `layout/` the OTA core's Magic Tcl and its GDS helpers,
`benches/` ngspice decks and Tcl command benches (and their fixtures
tb_lib.spice and tb_sar.spice), `rtl/` SystemVerilog, `scripts/` Tcl sweeps,
`tests/` tcltest (`tests/cases/` the project's own inputs, `tests/faults/`
planted patches), `signoff/` the configurations, the locked limits and the
pending list (`signoff/crossed/` the crossed corners, run outside CI), `doc/`
the design review record, the design notes and the layout's picture, `runs/`
recorded corner tables (`runs/modes/` holds the mode rows as the switches
were first sized, 19:07 UTC, before the passive source, for the design
notes that cite them).
