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
     britia_fb: Cf 8.1, 4.0 or 2.1 pF cap_cmim (bw1 bw0), switches at inp/inn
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
| britia_cmfb | spice/britia_cmfb.spice, layout/britia_cmfb.tcl | global CMFB of the outputs, driving the OTA's PMOS cmc devices; drawn in Magic, its sense pair in common centroid and its resistors interleaved |
| britia_bias | spice/britia_bias.spice, layout/britia_bias.tcl | cascode mirrors from the bench's 10 uA reference, and vcm = 0.6 vdd from five equal rppd segments; drawn in Magic, every mirror's devices centred on one axis |
| britia_dac | spice/britia_dac.spice, layout/britia_dac.tcl | 6-bit binary-weighted sinking current-steering DAC on the summing nodes, Iu = 0.77 uA; drawn in Magic, its units, diode and vhi mirror in one common-centroid array |
| britia_comp | spice/britia_comp.spice, layout/britia_comp.tcl | StrongARM comparator with an SR latch; drawn in Magic, its halves mirrored about one axis |
| britia_fb | spice/britia_fb.spice, layout/britia_fb.tcl | the feedback network of both sides: Rf, a fixed 2 pF, a 2 pF and a 4 pF switched by transmission gates on the summing-node side, hold gates for an off capacitor, and the gates that decode bw1 bw0; drawn in Magic, the two sides' capacitor units interleaved in one array |
| britia_ana | spice/britia_ana.spice | the channel: the five blocks and britia_fb |
| britia_sar | rtl/britia_sar.sv | the trim logic, run in ngspice through d_cosim and Verilator (wrapper rtl/britia_sar_cosim.v) |

The mode pins bw1 and bw0 (britia_ana's last two pins, static 0/vdd levels
from the chip's registers) choose the bandwidth as the table below shows.
The OTA's bias is the same in every mode, and the trim runs in any mode.

| bw1 bw0 | mode | Cf per side, drawn | nominal edge 1/(2 pi Rf Cf) |
|---|---|---|---|
| 0 0 | 10 MHz | 8.1 pF: C1, C2 and C4 | 9.95 MHz (8 pF) |
| 0 1 | 20 MHz | 4.0 pF: C1 and C2 | 19.89 MHz (4 pF) |
| 1 x | 40 MHz | 2.1 pF: C1 | 39.79 MHz (2 pF) |

C1 is nine cap_cmim units of 12.42 um a side, C2 and C4 eight and
seventeen of 12.6 um, and each side's units are interleaved with the
other's. The counts centre each mode's edge on its spread over the corners
and crossings: the 10 and 20 MHz edges sit at 0.967 and 0.969 of nominal at
typ and the 40 MHz edge at 0.946 (`make corners` of 2026-12-21 07:33 UTC),
since the OTA's small loop gain at 40 MHz
lifts that mode's edge most where the transistors are slow and the passives
fast. C1's units are smaller than the others to offset the coupling that
the off switches put across Cf in the 40 MHz mode (design notes 96 and
106).

## Results

The datasheet (`doc/datasheet.md`) states every figure with its limit,
margin, source and run, and shows the main curves.

Every cell is drawn, and every bench simulates the extracted layouts
(capacitance only; the netlists reduced as the Makefile says), and the
Verilog-A model is fitted to the channel at each corner (see "Verilog-A
model" below). The figures below come from `make corners` of 2026-12-21
07:33 UTC (tables in `runs/`, one for each bench, nominal devices) and, in
the last column, from `make crossed` of 09:18 UTC the same day
(`runs/crossed/`, the worst of the 13 crossings, every mode).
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

The specification's rows, in the 10 MHz mode, each on the extracted cells:

| row | limit | typ | slow_cold | slow_hot | fast_cold | worst crossing |
|---|---|---|---|---|---|---|
| OTA open-loop gain at 10 MHz (ol_gain) | >= 30 dB | 38.5 | 39.9 | 36.5 | 40.7 | 35.8 (sf_hot_lv_bcs) |
| loop phase margin (loop_pm) | >= 55 deg | 59.8 | 55.7 | 60.1 | 58.3 | 56.5 (fs_cold_lv_wcs) |
| CM loop phase margin, broken at cmc (cm_pm) | >= 55 deg | 67.6 | 64.3 | 66.5 | 69.3 | 65.4 (sf_cold_lv_wcs) |
| HD3, 600 mVpp diff., 1.9 MHz (hd3) | <= -50 dBc | -85.6 | -100.3 | -81.1 | -89.7 | -72.4 (ff_hot_lv_bcs) |
| input noise current at 5 MHz, worst of codes 0/32/63 (noise) | <= 8 pA/rtHz | 4.32 | 3.65 | 4.87 | 3.74 | 5.22 (ss_hot_lv_bcs) |
| supply power (power, judged at typ) | <= 3.6 mW at typ | 2.10 | 1.85 | 1.92 | 2.30 | - |
| whole channel, 1 MHz tone after trim (channel_zt) | 70.5 to 73.5 dBOhm | 71.96 | 72.69 | 72.83 | 71.01 | - |
| start-up after a 1 us ramp, Ccm 40 pF (startup) | <= 3 us | 0.68 | 0.79 | 0.80 | 0.57 | - |
| DAC reach (dac_span) | >= 80 mV | 96.3 | 104.7 | 106.2 | 86.6 | 86.4 (ss_cold_hv_bcs) |
| Verilog-A model against the transistors, Zt at 5 MHz (model_zt) | <= 0.5 dB | 0.006 | 0.002 | 0.003 | 0.008 | - |
| trim, residual offset, nominal devices | <= 20 mV | 1.76 | 1.74 | 1.82 | 1.68 | - |
| trim time, nominal devices | <= 2.5 us | 1.353 | 1.353 | 1.353 | 1.353 | - |
| stretch: OTA gain at 10 MHz (ol_gain_stretch) | >= 36 dB | 38.5 | 39.9 | 36.5 | 40.7 | 35.8 (sf_hot_lv_bcs) |

The loop margin at slow_cold is 0.7 degrees, within 2 % of its limit:
drawing the feedback network took 1.7 degrees from the schematic's 57.4
(runs/views.md). The extraction loads the summing nodes and the outputs
beyond the former estimates, and the switches' on-resistance zero near the
240 MHz crossover leaves little room. The stretch gain is met at every
locked corner and missed at two crossings, which the row does not name:
35.79 dB at sf_hot_lv_bcs and 35.99 dB at ff_hot_lv_bcs.

The project's own rows hold the reviews' margins, loops and start-up checks.
The headroom and local-loop rows run in all three modes, and the worst mode
is shown, at the corners and at the crossings (same runs):

| row | limit | typ | slow_cold | slow_hot | fast_cold | worst crossing |
|---|---|---|---|---|---|---|
| OTA signal-path Vds - Vdsat at the channel's point (ota_headroom) | >= 50 mV | 97 | 86 | 94 | 102 | 57 (ff_hot_lv_wcs) |
| CMFB signal-path Vds - Vdsat at the channel's point (cmfb_headroom) | >= 50 mV | 166 | 92 | 83 | 246 | 84 (ss_hot_lv_bcs) |
| output devices' Vds - Vdsat at 600 mVpp (out_headroom) | >= 50 mV | 149 | 154 | 105 | 198 | 97 (ff_hot_lv_bcs) |
| stage-1 local CMFB loop phase margin (s1_cm_pm) | >= 55 deg | 105 | 105 | 105 | 104 | 98 (ss_hot_lv_bcs) |
| FF2 self-bias loop phase margin (ff2_pm) | >= 55 deg | 66.0 | 67.4 | 68.7 | 63.1 | 62.3 (ss_cold_hv_bcs) |
| start-up after a 1 us ramp, Ccm 400 pF (startup_ccm10) | <= 3 us | 2.22 | 2.56 | 2.40 | 2.05 | 2.62 (ff_cold_hv_wcs) |
| output CM error after the rail starts (railstart_cm) | <= 50 mV | 8.3 | 9.8 | 9.1 | 7.7 | 9.9 (sf_cold_lv_wcs) |
| differential output after the rail starts (railstart_diff) | <= 100 mV | 1.5 | 1.7 | 1.7 | 1.4 | 1.7 (fs_hot_lv_wcs) |
| CM ripple, vdd 0.9 to 1.14 V on a 1 ms ramp (railstart_cm_ripple) | <= 10 mV | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| differential ripple, same window (railstart_diff_ripple) | <= 10 mV | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| CM fall after vdd passes 0.9 V on a 1 us ramp (railstart_fast_fall) | <= 50 mV | 0.82 | 38.4 | 0.64 | 0.95 | **71.2 (ss_cold_hv_bcs), missed** |
| bias mirror ratio error (bias_ratio) | <= 3 % | 0.40 | 0.59 | 0.37 | 0.58 | 0.95 (ff_hot_lv_wcs) |
| DAC unit and switch Vds - Vdsat (dac_headroom) | >= 50 mV | 127 | 101 | 62 | 158 | 53 (ff_hot_lv_wcs) |
| comparator delay, 1 mV of either sign (comp_delay) | <= 25 ns | 5.9 | 6.2 | 8.7 | 3.9 | 8.7 (ss_hot_lv_bcs) |
| whole channel at typical (channel_typ) | 70.5 to 73.5 dBOhm | 71.96 | - | - | - | - |

The output common mode's fall on the fast supply ramp grew from under 1 mV
to 38 mV at slow_cold and to 71 mV at the crossing ss_cold_hv_bcs when the
CMFB was drawn. Its sense pair went to two fingers for its common-centroid
row, and on a fast ramp at the slow, cold corners the CMFB then takes hold
late: the outputs overshoot vcm by about 35 mV near vdd = 0.9 V and fall
back (design notes 110). The miss at the crossing stands in
`signoff/pending`.

The bandwidth modes' rows (the project's own; HD3 with the tone at 0.19 of
the mode, 3.8 and 7.6 MHz):

| row | limit | mode | typ | slow_cold | slow_hot | fast_cold | worst crossing |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB edge against nominal (bandwidth) | 0.75 to 1.25 | 10 | 0.967 | 0.778 | 0.787 | 1.204 | 0.792, 1.203 |
| | | 20 | 0.969 | 0.774 | 0.788 | 1.206 | 0.793, 1.206 |
| | | 40 | 0.946 | 0.778 | 0.778 | 1.171 | 0.767, 1.222 |
| loop phase margin (loop_pm_modes) | >= 55 deg | 20 | 60.5 | 58.3 | 61.0 | 58.8 | 57.6 (fs_cold_lv_wcs) |
| | | 40 | 62.1 | 63.0 | 64.0 | 59.5 | 59.2 (fs_cold_hv_bcs) |
| CM loop phase margin (cm_pm_modes) | >= 55 deg | 20 | 72.5 | 70.2 | 72.0 | 73.6 | 70.2 (ss_cold_hv_bcs) |
| | | 40 | 75.2 | 73.7 | 75.1 | 75.9 | 72.7 (ss_cold_hv_bcs) |
| HD3 at 600 mVpp (hd3_modes) | <= -50 dBc | 20 | -79.2 | -83.8 | -75.8 | -82.5 | -70.0 (ff_hot_lv_bcs) |
| | | 40 | -75.1 | -76.2 | -71.4 | -77.5 | -68.3 (ff_hot_lv_bcs) |
| input noise current at 5 MHz (noise_modes) | <= 8 pA/rtHz | 20 | 4.27 | 3.58 | 4.78 | 3.70 | 5.16 (ss_hot_lv_bcs) |
| | | 40 | 4.25 | 3.56 | 4.76 | 3.69 | 5.15 (ss_hot_lv_bcs) |
| supply power (power_modes, judged at typ) | <= 3.6 mW at typ | 20 | 2.12 | - | - | - | - |
| | | 40 | 2.10 | - | - | - | - |
| settling after a mode step while receiving, 2 mV (mode_settle) | <= 1 us | all | 0.075 | 0.093 | 0.092 | 0.060 | not run |
| offset in each mode after the trim, tone present (mode_offset) | <= 20 mV | all | 1.53 | 1.66 | 1.68 | 1.37 | not run |
| Verilog-A model at the 19.9 and 39.8 MHz edges (model_zt_modes) | <= 0.5 dB | 20, 40 | 0.073 | 0.066 | 0.077 | 0.068 | - |
| stretch: OTA gain at the mode's edge (ota_gain_modes) | >= 30 dB | 20 | 33.2 | 34.3 | 31.0 | 35.6 | 30.8 (ss_hot_lv_bcs) |
| | | 40 | 26.8 | 27.9 | 24.5 | 29.4 | 24.3 (ss_hot_lv_bcs) |

Every mode's edge keeps at least 2.2 % to both ends of its window at the
four corners and the 13 crossings: the 40 MHz mode reads 0.767 at
ff_hot_lv_wcs and 1.222 at ss_hot_lv_bcs. That mode's edge is set near
0.95 of nominal at typ and the other two just under nominal, because the
OTA's small loop gain at 40 MHz lifts that mode's edge most where the
transistors are slow and the passives fast (design notes 96 and 106).

The modes bench receives a 1 MHz tone at 600 mVpp differential through
every mode step. A capacitor switched in at the tone's peak has no voltage
across it where it should hold the output signal, so the output jumps and
settles within 2 mV in 60 to 93 ns; settling is read against the window's
own last tone period, so the tone is not taken for an error. The offset is
the same in every mode to 0.001 mV. The hold gates keep an off capacitor
free of charge while no signal is present. The stretch gain at the mode's
edge is missed in the 40 MHz mode (signoff/pending).

With mismatch (`make mismatch` of 2026-12-21 08:14 UTC, tables in
`runs/mismatch/`: 8 fixed seeds at each corner, each sample trimmed three
times, as drawn and with +40 mV and -40 mV planted):

| row | limit | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| residual offset after trim, worst of 8 samples x 3 trims (resid_offset) | <= 20 mV | 5.85 | 5.13 | 6.23 | 5.48 |
| trim time, worst (trim_time) | <= 2.5 us | 1.354 | 1.354 | 1.354 | 1.354 |
| output offset before trim, the 8 samples (printed beside resid_offset) | - | -3.41 to +1.22 mV | -3.88 to +0.56 | -3.81 to +1.74 | -3.03 to +0.69 |
| input-referred offset sigma before trim (offset_sigma_stretch, stretch) | <= 4 mV | 0.48 | 0.50 | 0.52 | 0.45 |

The same run holds the headroom bench with mismatch, as a record: the OTA's
signal path keeps at least 72.8 mV (slow_cold, sample 2), the CMFB's
72.1 mV (slow_hot, sample 3) and the output devices 89.2 mV at 600 mVpp
(slow_hot, sample 5). The extracted netlists list other devices than the
schematics (fingers merged, dummies out), so the fixed seeds draw other
samples in each view; eight samples estimate a sigma only to about +-30 %.
Every row on the schematics beside the same row on the extractions is in
`runs/views.md` (made by `make views`) and the datasheet's section 4.5.

`make test` leaves the whole sign-off table in
build/signoff/britia/spec/table.md; see "Open items" below for what is not
met or not built.

## Layout

Every leaf of the channel is drawn in Magic from the kit's device
generators, each by a short Tcl script (`layout/CELL.tcl`, with the drawing
procedures they share in `layout/common.tcl`), and each has its own
configuration of kind analog that holds it to zero DRC errors, an LVS
match, rows of its own at the four corners and a planted layout slip that
LVS must catch. Only vss taps the substrate, and every row of devices sits
in its own guard ring. The cells, 97,300 um2 in all, are listed below.

| cell | size | area | own rows | planted slip |
|---|---|---|---|---|
| britia_ota | 63.4 um x 331.8 um | 21037 um2 | gain at 10 MHz with the other cells' schematics around it, >= 30 dB | a cascode's source on the other side's net |
| britia_dac | 123.8 um x 146.3 um | 18120 um2 | step at the major carry (31 to 32) against the mean step, 8 samples a corner, within +-0.5 LSB | bit 0's unit on bit 1's node |
| britia_comp | 31.3 um x 54.2 um | 1698 um2 | input-referred threshold after a 1 and after a 0, 8 samples a corner, <= 5 mV | the latch's NMOS gates on their own drains |
| britia_cmfb | 67.0 um x 83.5 um | 5594 um2 | output common mode at which cmc reaches its channel value, less vcm, 8 samples a corner, within +-30 mV | both sense devices on one half-tail |
| britia_bias | 192.4 um x 93.8 um | 18037 um2 | each copy against its ratio, <= 3 %, and vcm against 0.6 vdd, <= 0.5 %, 8 samples a corner | an ibff copy's gate on the cascode line |
| britia_fb | 193.1 um x 170.0 um | 32829 um2 | each mode's Rf Cf against its target network, within +-1.2 % (missed, see "Open items"), and the two sides' imbalance, within +-0.5 % | a hold gate on the wrong phase |

The OTA core keeps the input pair, the cascodes, the level-shift sinks, the
loads and gm2 each in a row of their own, in ABBA order with dummies at the
ends and one in the middle of each group. The other rows are shared: the
tail row holds the tail with the ib1 diode, XMK and XMBP1; the FF1 row the
FF1 pair with the ib2 diode in the middle; the FF2 NMOS row its pair with
the ibff diode in the middle; and one PMOS row holds the cmc pair and
XMBP2/3 in the middle with the FF2 PMOS split in halves at its ends. The
coupling and level-shift capacitors and every rppd chain are mirrored about
the axis. Both halves of every pair are gated from the same side and wired
alike, and `layout/symmetry.tcl` holds every matched node pair of the
extraction (42 in the core, rppd chains' inner nodes included) to within
2 % of each other in tcltest: c1p and c1n are 107.4 and 107.3 fF, outp and
outn 222.8 and 222.6 fF, and the widest pair, xsp and xsn, 1.8 % apart.

The DAC's 63 unit sources, its 13-unit diode and the four units of its vhi
mirror share one 9 x 9 array inside a ring of dummies, every bit
point-symmetric about bit 0's unit at the centre, so each bit's centroid is
the array's. The steering pairs and their drivers are in rows of their own
below it, and the gate-line filter and the vhi generator beside them, with
the two MIMs over the rows. The comparator's input pair is interdigitated
in ABBA order with dummies, and the latch, the precharge devices and the
buffers are mirrored about one axis, with clkc's track between sn's and
rn's and supply shields outside them, so that the two halves carry equal
capacitance (sn and rn within 0.03 %).

The CMFB stacks four rows: the sense and degeneration resistors as equal
rppd segments with the two sense strings interleaved between the
degeneration's, the half-tails interdigitated with the ibc diode at the
ends, the sense pair in ABBA order and the mirror in ABBA order, each
between dummies, with XCC over the tails. The bias cell holds MN1 and MN2
in one ABBA row, MP1 and the five output copies in one row of 36 units in
which every device's centroid lies on the axis and every copy sits beside
one of MP1's fingers, the cascodes in rows of the same order, and the vcm
divider as five equal strips, bottom and top segments alternating, so the
3/5 ratio holds to the match of like strips. The feedback network draws
both sides mirrored about one axis: the capacitor units in one array of 12
x 6 whose columns run P N N P, every bank's P and N centroids equal, the
mode switches in one row below with Rf at its ends, and the decoding gates
two rows lower, apart from the summing nodes. C1's nine units are 12.42 um
a side where C2's and C4's are 12.6 um, to offset the coupling that the
off switches put across Cf in the 40 MHz mode (design notes 106).

The channel's benches simulate every extraction, capacitance only: the
comparator's as Magic writes it, the others reduced by `layout/reduce.tcl`
(parallel fingers as m copies, shorted dummies out). Sizes and areas are
the GDS bounding boxes that `make layout` writes; the node capacitances
come from `tclsh layout/symmetry.tcl` on the extractions that `make`
builds.

![The OTA core as drawn](doc/britia_ota_layout.png)

![The offset DAC as drawn](doc/britia_dac_layout.png)

![The comparator as drawn](doc/britia_comp_layout.png)

![The CMFB as drawn](doc/britia_cmfb_layout.png)

![The bias cell as drawn](doc/britia_bias_layout.png)

![The feedback network as drawn](doc/britia_fb_layout.png)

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
model_zt_modes, at most 0.5 dB). `make corners` of 2026-12-21 07:33 UTC
(runs/model.md, with every fitted parameter) gives 0.0055, 0.0024, 0.0029
and 0.0076 dB at 5 MHz and 0.073, 0.066, 0.077 and 0.068 dB at the edges,
at typ, slow_cold, slow_hot and fast_cold. The OTA's fit starts twice, from
the linear fit and from the magnitude alone, and keeps the better end: on
the schematics at slow_hot the linear start alone ended near a shallow
minimum (design notes 111). `make iip3` and `make hd3sweep`
record the model's two-tone IIP3 at every corner and its HD3 against
amplitude at typ in the 10 MHz mode (runs/iip3.md, runs/hd3_sweep.md).

## Views

The design's views are listed below.

| view | file | made by |
|---|---|---|
| SPICE, every cell (britia_fb included) | spice/*.spice | hand-written |
| OTA core, DAC, CMFB, bias and feedback network, extracted | build/CELL_reduced.spice | `make extracted` (Magic through `signoff extract`, then layout/reduce.tcl) |
| comparator, extracted | build/extracted/britia_comp.spice | `make extracted` (Magic through `signoff extract`) |
| every cell's GDS | build/CELL.gds | `make layout` |
| Verilog-A model | model/britia_ana.va, build/britia_ana.osdi | `make model` (OpenVAF) |
| trim logic, RTL | rtl/britia_sar.sv | hand-written |
| trim logic, d_cosim library | build/britia_sar_cosim.so | `make` (Verilator through ngspice's vlnggen) |
| trim logic, netlist and routed layout | build/flow/results/ihp-sg13g2/britia_sar/base/ (1_2_yosys.v, 6_final.odb, 6_final.gds) | `tclsh scripts/flow.tcl` (ORFS) |

## Commands

    make channel    # the whole channel at typical: ramp, reset, trim, tone; prints its figures
    make test       # tcltest, then signoff run on every configuration in signoff/, then signoff/pending

`make` builds the trim logic's d_cosim library (build/britia_sar_cosim.so,
Verilator through ngspice's vlnggen), the model, and the drawn cells' GDS
(build/CELL.gds, Magic, then KLayout's Python module for the EXTBlock layer
that Magic leaves off rppd) with their extractions; `make plot` redraws the
layouts' pictures (doc/CELL_layout.png).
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
sign-off, run whole by `make test` (and so by `.ci/run`) on every
configuration in `signoff/`: `britia.toml` (the channel, kind models) and
one configuration of kind analog for each drawn cell (`britia_ota.toml`,
`britia_dac.toml`, `britia_comp.toml`, `britia_cmfb.toml`,
`britia_bias.toml`, `britia_fb.toml`). Its last line is the verdict: only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that all that failed is listed in
`signoff/pending`, which `make test` prints. CI also needs ngspice,
Verilator, Magic, KLayout's Python module, Icarus Verilog, and OpenROAD with
Yosys and the stock flow at `$FLOW_HOME` (`.ci/run` checks each).

While designing, `signoff sim signoff/britia.toml BENCH --corner typ` runs
one bench. Note that `--corner` replaces each row's own corners, so the
summary line of such a run judges every row at the corners given, even a
row that `signoff run` judges at typ alone (power, power_modes); the
verdict of `signoff run` is the one that counts.

`.ci/run` on a clean clone of 8764e7b (2026-12-21 09:33 to 10:03 UTC,
empty HOME, 1844 s on 8 cores) ended SIGNOFF PASS on the channel (41 of 41
spec items, 4 of 4 faults) and on five of the six drawn cells (DRC, LVS,
pex, their rows and 1 of 1 fault each), and SIGNOFF OPEN on britia_fb,
whose row fb_tau stands in `signoff/pending`; tcltest 449 passed. `make
test` prints each bench's seconds after each configuration
(`scripts/benchtime.tcl`: the wall time of each run folder, from the first
file signoff writes in it to the last write of its logs, one ngspice thread
a run, so on a core for each of the 8 workers the run's CPU seconds). That
run's figures are listed below.

| configuration | bench | runs | seconds |
|---|---|---|---|
| britia | trim | 32 | 5678 |
| | railstart | 4 | 1055 |
| | hd3 | 12 | 571 |
| | channel | 4 | 549 |
| | modes | 4 | 525 |
| | headroom | 12 | 346 |
| | noise | 12 | 288 |
| | model | 4 | 246 |
| | ff2loop | 12 | 227 |
| | startup | 4 | 217 |
| | comp | 4 | 193 |
| | flow | 1 | 148 |
| | loop | 12 | 147 |
| | cmloop | 12 | 137 |
| | s1loop | 12 | 122 |
| | ota_ol, zt, span, dac, bias, logic, reset | 38 | 300 |
| | the four faults' reruns | 21 | 138 |
| britia_comp | comp_alone | 32 | 801 |
| britia_dac | dac_alone | 32 | 272 |
| britia_cmfb | cmfb_alone | 32 | 104 |
| britia_ota | ota_alone | 4 | 74 |
| britia_bias | bias_alone | 32 | 63 |
| britia_fb | fb_alone | 12 | 18 |
| all | | | 12219 |

A last `.ci/run` on a clean clone of c76d2a9 (documents and comments
changed only; 2026-12-21 10:12 to 10:40 UTC) ended alike in 1665 s with
11038 s of runs (trim 5465 s); that clone sat where no locked limits are
at hand, so signoff marked its lock check not applicable, while the run of
8764e7b compared them and passed. The first sum is about 22 % over the 10,000 CPU seconds that the whole of `make
test` should stay within on a machine of 2 cores, and the wall time is 44 s
over the 30 minutes aimed at on 8 cores; both stand in `signoff/pending`.
The earlier runs with three leaves drawn summed 10459 and 9043 s, so these
wall seconds move by about 15 % between runs on one machine. The trim bench
is about half of it: its 32 runs (8 samples at each corner, three trims a
sample) each simulate the whole channel for 9.1 us. Shortening each trim's
window from 2.8 to 1.8 us saved only 11 % (the decisions, not the waits,
take the time), so the windows stay as long as the trim time's limit asks.

## Open items

`signoff/pending` lists every row that is not met or whose part is not built
yet. Besides findings in files the project can't touch, it holds these.
The drawn feedback network's own row fb_tau is missed in the 40 MHz mode
(+1.54 % at fast_cold against +-1.2 %), so `signoff/britia_fb.toml` ends
SIGNOFF OPEN: C1's units are sized to centre the channel's edge, and that
offset is MIM, which follows the cap corner, while the extras it offsets are
wiring (design notes 107). The project's row railstart_fast_fall, met at
the four corners, is missed at one crossing (71.2 mV at ss_cold_hv_bcs),
where the drawn CMFB wakes late on a fast supply ramp (design notes 112).
The stretch row ota_gain_modes is missed in the 40 MHz mode (24.5 dB at
slow_hot against 30 dB); it gates nothing, and raising it would take a
faster OTA and a redrawn core. The CPU seconds of `make test` sit at the
10,000 budget (section "Sign-off"). Two figures lie within 2 % of their
limits: loop_pm at slow_cold (55.7 against 55 degrees) and the stretch gain
at slow_hot (36.48 against 36 dB).

Ten planted faults are in place. On the channel: the DAC's MSB pair with
its drains exchanged (caught by dac_span), the ib1 mirror of britia_bias
drawn as one copy, which halves stage 1's current and moves the model's
a0, poles and zero (caught by bias_ratio), and britia_fb's two decoded
enables exchanged, so the 20 MHz mode closes the 4 pF branch (caught by
bandwidth), each made in the schematic and the layout script alike and
extracted again; and the trim logic's reset synchroniser reversed (caught
by logic_bench). On the drawn cells, each caught by LVS: a cascode's source
on the other side's net in the OTA core, bit 0's unit on bit 1's node in
the DAC, the comparator's latch NMOS gates on their own drains, both sense
devices of the CMFB on one half-tail, an ibff copy's gate on the cascode
line in the bias cell, and a hold gate of britia_fb on the wrong phase. The
channel, trim, modes and model benches and the drawn cells' own rows have
not been run at the crossed corners.

## Layout of the project

`spice/` cells, `layout/` the drawn cells' Magic Tcl with their shared
procedures, the extraction's reduction and symmetry check and the GDS
helpers, `benches/` ngspice decks and Tcl command benches (and their
fixtures tb_lib.spice and tb_sar.spice), `rtl/` SystemVerilog, `scripts/`
Tcl sweeps, the bench timing and the two-view table, `tests/` tcltest (`tests/cases/` the
project's own inputs, `tests/faults/` planted patches), `signoff/` the
configurations, the locked limits and the pending list (`signoff/crossed/`
the crossed corners, run outside CI), `doc/` the datasheet, the design
review record, the design notes, the layouts' pictures and the curves,
`runs/` recorded corner tables (`runs/crossed/`, `runs/mismatch/`,
`runs/schematic/` every row with every cell from its schematic,
`runs/cells/` the drawn cells' own benches, `runs/views.md` the two views
side by side; `runs/modes/` holds the mode rows as the switches were first
sized, 2026-12-20 19:07 UTC, before the passive source, for the design
notes that cite them).
