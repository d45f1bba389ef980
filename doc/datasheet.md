# britia: self-calibrating baseband TIA channel, IHP SG13G2

## 1. Description

britia is one differential channel of a baseband transimpedance amplifier
for the receive chain of a 2.4 GHz direct-conversion radio. It takes the
current of a current-mode passive mixer at its summing nodes and delivers a
differential voltage across a 10, 20 or 40 MHz baseband, chosen by two
static mode pins, with 4 kOhm of differential transimpedance (72.0 dBOhm)
in every mode. At power-up a successive-approximation loop cancels the
output offset, and a later mode change needs no new trim. The Q channel is
a copy of this one.

The channel is built from six transistor-level cells on IHP SG13G2 (sg13_lv
MOS, rppd, cap_cmim) and one logic block:

- britia_ota, a two-stage OTA compensated by two feedforward paths and no
  Miller capacitor. Stage 1 is a cascoded NMOS pair with a local CMFB. A level
  shift feeds the PMOS stage 2, whose NMOS load is the first feedforward
  path. The second feedforward path is a current-reuse inverter coupled
  through cap_cmim, so it does not load stage 2 at DC (Yun et al., "A 2.4/5
  GHz dual-band low-noise and highly linear receiver with a new
  power-efficient feedforward OPAMP for WiFi-6", section II). The core is
  drawn in Magic.
- britia_cmfb, the global common-mode loop of the outputs.
- britia_bias, cascode mirrors from the 10 uA reference, and vcm = 0.6 vdd.
- britia_dac, a 6-bit binary-weighted sinking current-steering DAC on the
  summing nodes (unit current 0.77 uA).
- britia_comp, a StrongARM comparator with an SR latch.
- britia_fb, the feedback network of both sides with its mode switches.
- britia_sar, the SystemVerilog trim logic.

Each side closes its loop through britia_fb from the summing node to its own
output: 2 kOhm of rppd in parallel with a fixed 2 pF of cap_cmim, a 2 pF
switched in while bw1 = 0 and a 4 pF switched in while bw1 = bw0 = 0. Each
switch is a transmission gate on the summing-node side of its capacitor,
where the loop holds the voltage still, and a small hold gate ties an off
capacitor's switch-side plate to its own output.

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

The key figures over the four corners are listed below (minimum, typ and
maximum over typ, slow_cold, slow_hot and fast_cold, from `make corners` of
2026-12-20 20:29 UTC and the mismatch run of 21:05 UTC; section 4 gives each
with its limit and source).

| figure | min | typ | max | unit |
|---|---|---|---|---|
| transimpedance at 1 MHz, differential | 71.01 | 71.96 | 72.83 | dBOhm |
| -3 dB edge, 10 MHz mode | 7.76 | 9.65 | 12.03 | MHz |
| -3 dB edge, 20 MHz mode | 15.37 | 19.29 | 24.07 | MHz |
| -3 dB edge, 40 MHz mode | 31.63 | 38.63 | 47.98 | MHz |
| OTA open-loop gain at 10 MHz, 10 MHz mode | 36.65 | 38.69 | 40.87 | dB |
| loop phase margin, worst mode | 57.9 | 61.4 | 61.9 | deg |
| HD3 at 600 mVpp, tone at 0.19 of the mode, worst mode | -79.6 | -76.7 | -72.2 | dBc |
| input noise current at 5 MHz, worst of codes and modes | 3.67 | 4.34 | 4.87 | pA/rtHz |
| supply power while receiving | 1.85 | 2.10 | 2.34 | mW |
| residual offset after trim, worst of 8 samples x 3 trims | 3.80 | 3.80 | 4.28 | mV |
| trim time from reset release | 1.353 | 1.353 | 1.353 | us |
| start-up after a 1 us supply ramp, Ccm 40 pF | 0.58 | 0.70 | 0.82 | us |

## 2. Pins

The analog channel britia_ana has the following pins. The levels are those
of the channel at its operating point over the four corners, from the bias
bench (`tclsh scripts/corners.tcl -jobs 4 bias`, 2026-12-20 21:07 UTC,
`runs/bias.md`).

| pin | direction | range | function |
|---|---|---|---|
| vdd | supply | 1.14 to 1.26 V | supply |
| vss | supply | 0 V | ground, substrate |
| iref | input | 10 uA; the pin sits at 0.49 to 0.60 V | reference current, fed into the pin from vdd |
| inp, inn | input | 0.62 to 0.70 V at DC (virtual ground) | summing nodes, mixer current in; inp is the inverting input for outp |
| outp, outn | output | common mode 0.674 to 0.748 V (0.6 vdd less up to 10 mV), each +-150 mV about it at 600 mVpp differential | differential output |
| d5 to d0 | input | 0 or vdd | offset DAC code; raising the code lowers v(outp) - v(outn) |
| clkc | input | 0 or vdd | comparator strobe, decides on its rising edge |
| q, qb | output | 0 or vdd | comparator decision, q high when v(outp) > v(outn) at the strobe |
| bw1, bw0 | input | 0 or vdd, static | bandwidth mode (below) |

The mode pins choose the feedback capacitance, and so the bandwidth, as the
following table shows. Rf stays 2 kOhm a side, so the transimpedance is
4 kOhm in every mode. The pins are static levels from the chip's registers.
A mode change needs no retrim (section 4.4).

| bw1 bw0 | mode | Cf per side | nominal edge 1/(2 pi Rf Cf) |
|---|---|---|---|
| 0 0 | 10 MHz | 8 pF | 9.95 MHz |
| 0 1 | 20 MHz | 4 pF | 19.89 MHz |
| 1 0, 1 1 | 40 MHz | 2 pF | 39.79 MHz |

The trim logic britia_sar has the following ports.

| port | direction | function |
|---|---|---|
| clk | input | 10 MHz clock |
| rst_n | input | asynchronous reset, active low, released through a two-flop synchroniser |
| cmp | input | comparator decision (q) |
| dac[5:0] | output | trim code to d5 to d0; 100000 in reset |
| clkc | output | comparator strobe, clk gated to one high phase a bit |
| done | output | asserted once bit 0 is decided; the code then holds and clkc stays low |

## 3. Operating conditions

Every figure in section 4 holds over the following conditions.

| condition | value |
|---|---|
| supply vdd | 1.14 to 1.26 V |
| temperature | -40 to 85 C |
| reference current iref | 10 uA |
| clock | 10 MHz |
| source, each side | 1 kOhm in parallel with 2 pF, no DC current |
| source common mode | held by Ccm to ground only: 1 F (AC, loop and short benches), 40 pF (power-up, trim and mode transients), 400 pF (start-up, once more) |
| load, each side | 0.5 pF |
| mode pins | driven by a register's CMOS buffer from vdd |

The bench's source stands in for the current-mode passive mixer and its
LNTA. Each side is an ideal signal source in series with 1 kOhm in
parallel with 2 pF. The two sources' far ends meet at one node that reaches
ground only through the capacitor Ccm, as a passive mixer carries no DC,
so the summing nodes' common mode sets that node's level and no element
of the source follows the circuit. In the AC, loop and short benches Ccm is
1 F, which holds the common mode at its operating point. In the transients
that start the channel (channel, trim, railstart, modes) it is 40 pF, the
coupling of about 20 pF a side that a passive mixer's LNTA capacitors
present through its switches, the two sides in parallel. The start-up is
judged again at ten times that value (400 pF).

The corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.14 V, -40 C, rppd and
cap_cmim +10 %), slow_hot (ss, 1.14 V, 85 C, +10 %) and fast_cold (ff,
1.26 V, -40 C, -10 %). Thirteen crossed corners (fs, sf, ff and ss devices at
the other end of supply or temperature, with the passives at the opposite
extreme) were run once outside CI, as section 4.3 states.

## 4. Electrical characteristics

### 4.1 The specification's rows

The table holds every row of the specification with its limit, its value at
typ, its worst value over the four corners with that corner, and the margin
to the limit. The rows are those of the 10 MHz mode. Transistor figures come
from the whole channel with the OTA core as extracted from its layout
(capacitance only) and the CMFB, bias, DAC, comparator and feedback network
as schematics with stated wire estimates. Unless the table names another
run, a figure comes from `make corners` of 2026-12-20 20:29 UTC (tables in
`runs/`, one a bench, nominal devices), the model row included
(`runs/model.md`). Mismatch rows come from `tclsh scripts/corners.tcl -jobs
8 -samples 8 -out runs/mismatch trim headroom` of 2026-12-20 21:05 UTC (8
fixed seeds at each corner, each sample trimmed three times, as drawn and
with +40 mV and -40 mV planted at the output). The logic rows come from
the CI run named in section 7.

| row | limit | typ | worst (corner) | margin | source |
|---|---|---|---|---|---|
| OTA open-loop gain at 10 MHz, loaded (ol_gain) | >= 30 dB | 38.69 | 36.65 (slow_hot) | 6.65 dB | extracted |
| differential loop phase margin (loop_pm) | >= 55 deg | 61.4 | 57.9 (slow_cold) | 2.9 deg | extracted |
| common-mode loop phase margin, broken at cmc (cm_pm) | >= 55 deg | 67.0 | 63.8 (slow_cold) | 8.8 deg | extracted |
| HD3 at 600 mVpp differential, 1.9 MHz (hd3) | <= -50 dBc | -85.8 | -81.3 (slow_hot) | 31.3 dB | extracted |
| input noise current at 5 MHz, worst of codes 0, 32, 63 (noise) | <= 8 pA/rtHz | 4.34 | 4.87 (slow_hot) | 3.13 pA/rtHz | extracted, .noise estimate |
| supply power at 1.2 V, 27 C (power) | <= 3.6 mW | 2.10 | judged at typ only | 1.50 mW | extracted |
| whole channel, 1 MHz tone after trim (channel_zt) | 70.5 to 73.5 dBOhm | 71.96 | 71.01 (fast_cold), 72.83 (slow_hot) | 0.51 dB, 0.67 dB | extracted |
| start-up after a 1 us supply ramp, Ccm 40 pF (startup) | <= 3 us | 0.70 | 0.82 (slow_cold) | 2.18 us | extracted |
| residual offset after trim, 8 samples x 3 trims (resid_offset) | <= 20 mV | 3.80 | 4.28 (slow_cold, sample 1) | 15.72 mV | extracted, mismatch |
| trim time from reset release (trim_time) | <= 2.5 us | 1.3532 | 1.3534 (slow_cold, sample 5) | 1.15 us | extracted, mismatch |
| DAC reach at the output (dac_span) | >= 80 mV | 96.3 | 86.6 (fast_cold) | 6.6 mV | extracted |
| model against transistors, closed-loop Zt at 5 MHz (model_zt) | <= 0.5 dB | 0.0046 | 0.0072 (fast_cold) | 0.49 dB | model and extracted |
| failed cases of the logic's self-checking bench (logic_bench) | 0 | 0 of 17 | typ only | met | model and RTL |
| unknown outputs after reset, Icarus (logic_reset) | 0 | 0 of 8 | typ only | met | RTL |
| route DRC and antenna violations (flow_violations) | 0 | 0 | typ only | met | routed netlist |
| worst slack, slow Liberty, 5 % derate (flow_slack_slow) | >= 0 ns | 0.306 (hold) | typ only | 0.306 ns | routed netlist |
| worst slack, fast Liberty, 5 % derate (flow_slack_fast) | >= 0 ns | 0.093 (hold) | typ only | 0.093 ns | routed netlist |
| stretch: OTA gain at 10 MHz (ol_gain_stretch) | >= 36 dB | 38.69 | 36.65 (slow_hot) | 0.65 dB | extracted |
| stretch: offset sigma before trim, input-referred (offset_sigma_stretch) | <= 4 mV | 0.78 | 0.79 (slow_hot) | 3.21 mV | extracted, mismatch |

The two rows that the OTA's layout moves most are listed below on the
schematic OTA and on the extracted core side by side, in the 10 MHz mode
(schematic: `signoff sim signoff/britia.toml ota_ol loop --corner
typ,slow_cold,slow_hot,fast_cold --schematic` of 2026-12-20 21:20 UTC;
extracted: `make corners` of 20:29 UTC).

| row | view | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| ol_gain (dB) | schematic | 39.83 | 41.35 | 37.88 | 41.87 |
| | extracted | 38.69 | 40.10 | 36.65 | 40.87 |
| loop_pm (deg) | schematic | 59.1 | 56.1 | 59.3 | 57.7 |
| | extracted | 61.4 | 57.9 | 61.9 | 59.8 |

The drawn wiring adds about 170 fF to each stage-1 output, which takes
about 1.2 dB of the gain at 10 MHz and, by lowering the crossover, gives the
loop about 2 degrees more margin. The mode switches' capacitance on the
summing nodes lowers the feedback
factor and moved the loop's crossover towards the OTA's phase dip, so the
loop margin in the 10 MHz mode fell by about 6 degrees when britia_fb came in
(design notes 70). ngspice has no periodic noise analysis, so the noise row
is an estimate from .noise of the channel at rest.

### 4.2 Margins, loops and start-up

The project adds rows for the margins and loops that the specification
names only by their purpose. Their figures come from the same run of `make
corners`, and the last column from `make crossed` of 2026-12-20 20:52 UTC
(the worst of the 13 crossings in section 4.3). The headroom and local-loop
rows (ota_headroom, cmfb_headroom, out_headroom, s1_cm_pm, ff2_pm) run in
all three modes and show the worst mode, from `tclsh scripts/corners.tcl
-jobs 8 headroom s1loop ff2loop` of 21:50 UTC (headroom again at 21:53 UTC);
their crossings were run in the 10 MHz mode only.

| row | limit | typ | worst (corner) | worst crossing |
|---|---|---|---|---|
| OTA signal-path Vds - Vdsat at the channel's point (ota_headroom) | >= 50 mV | 97 | 86 (slow_cold) | 57 (ff_hot_lv_wcs, ML1N) |
| CMFB signal-path Vds - Vdsat at the channel's point (cmfb_headroom) | >= 50 mV | 175 | 99 (slow_hot) | 86 (fs_hot_lv_wcs, XMB2) |
| output devices' Vds - Vdsat at 600 mVpp (out_headroom) | >= 50 mV | 149 | 105 (slow_hot) | 97 (ff_hot_lv_bcs) |
| stage-1 local CMFB loop phase margin (s1_cm_pm) | >= 55 deg | 104 | 104 (fast_cold, 40 MHz mode) | 99 (ss_hot_lv_bcs) |
| FF2 self-bias loop phase margin (ff2_pm) | >= 55 deg | 66.1 | 63.2 (fast_cold) | 62.5 (ss_cold_hv_bcs) |
| start-up after a 1 us ramp, Ccm 400 pF (startup_ccm10) | <= 3 us | 2.21 | 2.55 (slow_cold) | 2.62 (ff_cold_hv_wcs) |
| output CM error after starts from the rails and a ramp (railstart_cm) | <= 50 mV | 8.1 | 9.6 (slow_cold) | 9.7 (sf_cold_lv_wcs) |
| differential output after the same starts (railstart_diff) | <= 100 mV | 1.5 | 1.7 (slow_hot) | 1.7 (fs_hot_lv_wcs) |
| CM ripple while vdd passes 0.9 to 1.14 V, 1 ms ramp (railstart_cm_ripple) | <= 10 mV | < 0.001 | < 0.001 | < 0.001 |
| differential ripple, same window (railstart_diff_ripple) | <= 10 mV | < 0.001 | < 0.001 | < 0.001 |
| CM fall after vdd passes 0.9 V, 1 us ramp (railstart_fast_fall) | <= 50 mV | 0.58 | 0.73 (fast_cold) | 1.00 (ss_hot_lv_bcs) |
| bias mirror ratio error (bias_ratio) | <= 3 % | 0.44 | 0.65 (fast_cold) | 1.08 (ff_hot_lv_wcs) |
| DAC unit and switch Vds - Vdsat (dac_headroom) | >= 50 mV | 127 | 62 (slow_hot) | 53 (ff_hot_lv_wcs) |
| comparator delay, 1 mV of either sign (comp_delay) | <= 25 ns | 3.8 | 5.5 (slow_hot) | 5.5 (ss_hot_lv_bcs) |
| whole channel at typ (channel_typ) | 70.5 to 73.5 dBOhm | 71.96 | typ only | - |
| OTA alone, gain at 10 MHz, drawn core (ota_alone_gain) | >= 30 dB | 38.70 | 36.65 (slow_hot) | - |

The OTA-alone row belongs to the drawn core's own configuration
(`signoff/britia_ota.toml`): the extracted core with the schematics of
britia_bias, britia_cmfb, britia_dac at reset code and britia_comp around
it, loaded by britia_fb in the 10 MHz mode; its figures come from the CI
run of section 7. With 8 fixed mismatch seeds at each corner (the mismatch
run above), the OTA's signal path keeps at least 75.8 mV (slow_cold, sample 7), the CMFB's 91.6 mV (slow_hot, sample 2) and the output devices 91.5 mV at 600 mVpp (slow_hot, sample 6). These runs are records, not rows.

### 4.3 Crossed corners

The crossed corners pair fs, sf, ff and ss devices with the other end of
supply or temperature and the passives at the opposite extreme
(`signoff/crossed/britia_crossed.toml`, 13 crossings). They were run once
by `make crossed` of 2026-12-20 20:52 UTC on the short benches in every
mode, and every row of those benches held. The stretch gain at 10 MHz was
missed by 0.06 dB at sf_hot_lv_bcs (35.94 dB), a crossing that the row does
not name. The margins that shrink most are listed below.

| figure | worst crossing | value |
|---|---|---|
| OTA open-loop gain at 10 MHz | sf_hot_lv_bcs | 35.94 dB |
| HD3 at 600 mVpp, 10 MHz mode | ff_hot_lv_bcs | -72.5 dBc |
| HD3 at 600 mVpp, 40 MHz mode | ff_hot_lv_bcs | -69.1 dBc |
| bandwidth against nominal, 40 MHz mode | ss_hot_lv_bcs | 1.246 |
| OTA signal-path headroom | ff_hot_lv_wcs | 57 mV |
| DAC headroom | ff_hot_lv_wcs | 53 mV |
| loop phase margin, 10 MHz mode | fs_cold_lv_wcs | 58.4 deg |

The channel, trim, modes and model benches were not run at the crossings.

### 4.4 Bandwidth modes

The modes are judged by the project's own rows at the four corners, by the
same run of `make corners` (a row's `at` runs the bench in each mode) and
`make crossed`. The 10 MHz mode's rows are those of section 4.1. HD3 is
read with the tone at 0.19 of the mode (3.8 and 7.6 MHz). The edge is the
closed-loop -3 dB frequency against the mode's nominal 1/(2 pi Rf Cf); each
mode's edge is trimmed at typ to 0.970 of nominal, so the passives' spread
(x0.819 at slow_hot to x1.242 at fast_cold) falls inside the +-25 % window.

| row | limit | mode | typ | slow_cold | slow_hot | fast_cold | worst crossing |
|---|---|---|---|---|---|---|---|
| closed-loop edge against nominal (bandwidth) | 0.75 to 1.25 | 10 | 0.970 | 0.780 | 0.788 | 1.209 | 0.793, 1.208 |
| | | 20 | 0.970 | 0.772 | 0.786 | 1.210 | 0.792, 1.209 |
| | | 40 | 0.971 | 0.797 | 0.795 | 1.206 | 0.786, 1.246 |
| closed-loop edge | - | 10 | 9.65 MHz | 7.76 | 7.84 | 12.03 | - |
| | | 20 | 19.29 MHz | 15.37 | 15.65 | 24.07 | - |
| | | 40 | 38.63 MHz | 31.73 | 31.63 | 47.98 | - |
| loop phase margin (loop_pm_modes) | >= 55 deg | 20 | 62.5 | 60.7 | 63.1 | 60.9 | 59.8 |
| | | 40 | 64.7 | 65.6 | 66.5 | 62.2 | 61.9 |
| CM loop phase margin (cm_pm_modes) | >= 55 deg | 20 | 72.0 | 69.8 | 71.6 | 73.2 | 69.8 |
| | | 40 | 74.9 | 73.5 | 74.8 | 75.7 | 72.5 |
| HD3 at 600 mVpp (hd3_modes) | <= -50 dBc | 20 | -80.3 | -83.7 | -76.6 | -83.5 | -70.3 |
| | | 40 | -76.7 | -77.1 | -72.2 | -79.6 | -69.1 |
| input noise current at 5 MHz (noise_modes) | <= 8 pA/rtHz | 20 | 4.29 | 3.60 | 4.79 | 3.73 | 5.18 |
| | | 40 | 4.27 | 3.58 | 4.77 | 3.72 | 5.16 |
| supply power (power_modes, judged at typ) | <= 3.6 mW | 20 | 2.12 | 1.85 | 1.93 | 2.34 | - |
| | | 40 | 2.12 | 1.85 | 1.93 | 2.30 | - |
| settling within 2 mV after a mode step (mode_settle) | <= 1 us | all | 0.0005 | 0.0005 | 0.0005 | 0.0005 | not run |
| offset in each mode after the trim (mode_offset) | <= 20 mV | all | 1.53 | 1.66 | 1.69 | 1.37 | not run |
| model at the 19.9 and 39.8 MHz edges (model_zt_modes) | <= 0.5 dB | 20, 40 | 0.034 | 0.025 | 0.034 | 0.034 | not run |
| stretch: OTA gain at the mode's edge (ota_gain_modes) | >= 30 dB | 20 | 33.5 | 34.6 | 31.3 | 35.9 | 31.0 |
| | | 40 | 27.3 | 28.4 | 25.0 | 29.8 | 24.8 |

The power row reads the hd3 bench's two tone periods at 600 mVpp, whose
channel draws what the trimmed one does (the DAC steers a constant current
and the comparator is idle). At typ in the 10 MHz mode it reads 2.12 mW
against 2.10 mW from the channel bench.

The mode-change bench (`benches/modes.sp`) trims the channel through its
logic with the source's Ccm at 40 pF, then steps the mode 10, 40, 20 and
10 MHz through the register's buffers with the channel receiving and clkc
low. A step moves the differential output by 0.66 to 0.80 mV at most
(kick_mv), so the output never leaves the 2 mV band and mode_settle reads
one time step. The hold gates keep an off capacitor's plates both at its
output, so it brings no charge to the summing node when it is switched in,
and the offset is the same in every mode to 0.1 mV. The bench loses both
figures when the trim did not finish or a window did not settle. The
stretch gain at the mode's edge is missed in the 40 MHz mode and is listed
in signoff/pending. It would need about 1.8 times the transconductance of
stage 2 and both feedforward paths, since the OTA's bias does not change
with the mode.

Switches of equal NMOS and PMOS width put the 20 MHz mode's edge at
slow_cold below the window after the trim, since the NMOS has little gate
drive at the summing nodes' 0.62 to 0.70 V (design notes 69). The sweep of
`tclsh scripts/fbsweep.tcl -ratio 1,4 20 40 60 80` of 2026-12-20 18:42 UTC
(`runs/fbsweep.md`) chose PMOS-heavy gates, 40/160 um on the 4 pF branch and
20/80 um on the 2 pF branch, which keep the loop margin at 58.4 degrees or
more at every corner and mode in that sweep.

## 5. Calibration

At power-up, and at every later reset, the trim logic searches the DAC code
that brings the differential output closest to zero. In reset the code is
100000, done is low and clkc is low. After rst_n is released through the
two-flop synchroniser, each bit takes two 100 ns clock cycles, MSB first.
The trial bit is set, the loop settles for one cycle, the comparator is
strobed in the next high phase of clk, and its decision is read at the
following rising edge. The bit is kept when q = 1 (the output is still
high) and cleared when q = 0, and the next trial bit is set at the same
edge. Done rises at the 14th rising edge after the release (1.3532 us), the
code then holds and clkc stays low, so the comparator does not kick back
while the channel receives. The strobe enable is a falling-edge register,
so clkc = clk & en cannot glitch.

The DAC moves the differential output by Rf Iu (63 - 2 code), so one code
step is 2 Rf Iu = 3.08 mV at typ and the reach is 97 mV either way (96.3 mV
from the transistors' span bench at typ, 86.6 mV at fast_cold). An offset
beyond the reach ends at code 0 or 63.

The trim bench's sequences at typ are listed below (`make plots` of
2026-12-20 21:20 UTC, nominal devices, 10 MHz mode).

| trim | codes | residual |
|---|---|---|
| as drawn | 32, 16, 24, 28, 30, 31 | 1.53 mV |
| +40 mV planted | 32, 48, 40, 44, 46, 45, 44 | 1.30 mV |
| -40 mV planted | 32, 16, 24, 20, 18, 19, 18 | 1.75 mV |

On the model with the logic's fixed typical parameters, `make trimsweep` of
2026-12-20 21:10 UTC (`runs/trim_sweep.md`) trimmed 1041 offsets from -130
to +130 mV in 0.25 mV steps with no failure. The largest residual inside the
reach was 3.04 mV, and two offsets exactly on a code boundary (+-38.50 mV)
took the neighbouring code, which is listed there as a tie.

## 6. Verilog-A model

`model/britia_ana.va` is a behavioural model of britia_ana with the same
pins, bw1 and bw0 included, compiled by OpenVAF (`make model`). It is
continuous in time, so it runs in any ngspice transient beside the
transistors. The OTA is a differential gain a0 with poles fp1 and fp2 and
the feedforward zero fz, followed by a tanh whose cubic term is a3, driving
the outputs at vcm through ro. An input-referred offset gives the output
offset vos with the source rsrc. Each input carries cin to vss and the
OTA's own coupling cc to the output that it drives. Rf and Cf are inside
the model as in britia_fb, with the switches' resistance rsw in series with
Cf, and the DAC sinks Iu (63 - code) from inp and Iu code from inn. The
comparator is a continuous sign: q = vdd (1 + tanh((v(outp, outn) - vcos) /
vtc)) / 2, with clkc ignored. The supply draws idd.

The mode pins select one of three parameter sets (a0, fp1, fp2, fz, cin, cc,
cf and rsw) by smooth weights, so that exactly one set is at full weight
while the pins sit at the rails. a3, vos, vcm, rf, iu and idd are shared by
all modes, since the OTA's bias does not change with the mode.

The model bench (`benches/model.tcl`) takes every parameter from the
corner's block runs on the transistors. A weighted least-squares fit of the
OTA's open-loop response, loaded by britia_fb in each mode, gives that
mode's a0, fp1, fp2 and fz, and a fit of its input admittance gives cin and
cc. britia_fb alone in each mode gives Rf, Cf and rsw. The closed channel at
the reset code gives vos and vcm, codes 0 and 63 give Iu, and a3 is set by
one model run so that the model's HD3 at 600 mVpp equals the transistors'.
The bench then runs the model and the transistors in the same closed
channel in each mode. It prints the error on transimpedance at 5 MHz in the
10 MHz mode (row model_zt) and the larger error at the nominal edges of the
20 and 40 MHz modes, 19.9 and 39.8 MHz (row model_zt_modes). A model held
only at 5 MHz would pass with its 40 MHz edge 25 % off. The fitted
parameters are listed below (`make corners` of 2026-12-20 20:29 UTC,
`runs/model.md`).

| parameter | unit | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| a0, 10 MHz mode | V/V | 230.4 | 332.9 | 197.0 | 270.6 |
| fp1, 10 MHz mode | MHz | 4.295 | 3.502 | 4.144 | 4.570 |
| fp2, 10 MHz mode | MHz | 22.95 | 19.38 | 17.80 | 30.59 |
| fz, 10 MHz mode | MHz | 186.7 | 96.0 | 126.4 | 262.1 |
| cin, 10 MHz mode | pF | 2.623 | 2.670 | 2.323 | 3.060 |
| cc, 10 MHz mode | fF | 78.6 | 78.9 | 83.8 | 72.0 |
| cf, 10 MHz mode | pF | 8.143 | 8.942 | 8.956 | 7.329 |
| rsw, 10 MHz mode | Ohm | 22.2 | 111.4 | 43.3 | 12.9 |
| a0, 20 MHz mode | V/V | 230.5 | 333.4 | 197.8 | 269.7 |
| fp1, 20 MHz mode | MHz | 4.594 | 3.684 | 4.412 | 4.925 |
| fp2, 20 MHz mode | MHz | 37.94 | 34.30 | 30.12 | 49.35 |
| fz, 20 MHz mode | MHz | 209.0 | 150.1 | 153.8 | 282.0 |
| cin, 20 MHz mode | pF | 1.819 | 1.829 | 1.646 | 2.076 |
| cc, 20 MHz mode | fF | 87.4 | 87.0 | 91.7 | 81.9 |
| cf, 20 MHz mode | pF | 4.085 | 4.461 | 4.489 | 3.677 |
| rsw, 20 MHz mode | Ohm | 28.1 | 141.6 | 55.2 | 16.3 |
| a0, 40 MHz mode | V/V | 230.6 | 332.0 | 198.1 | 269.4 |
| fp1, 40 MHz mode | MHz | 4.721 | 3.833 | 4.529 | 5.082 |
| fp2, 40 MHz mode | MHz | 60.15 | 55.37 | 49.59 | 75.44 |
| fz, 40 MHz mode | MHz | 256.6 | 256.5 | 217.1 | 319.8 |
| cin, 40 MHz mode | pF | 1.320 | 1.341 | 1.242 | 1.450 |
| cc, 40 MHz mode | fF | 96.7 | 95.1 | 100.1 | 92.3 |
| cf, 40 MHz mode | pF | 2.108 | 2.317 | 2.318 | 1.897 |
| rsw, 40 MHz mode | Ohm | 0.0 | 0.0 | 0.0 | 0.0 |
| a3 | 1/V^2 | 0.1114 | 0.0202 | 0.1514 | 0.0881 |
| vos | uV | -0.015 | -0.016 | -0.050 | -0.011 |
| vcm | V | 0.7118 | 0.6743 | 0.6750 | 0.7484 |
| rf | Ohm | 1999.2 | 2177.1 | 2217.9 | 1788.1 |
| iu | uA | 0.7746 | 0.7708 | 0.7723 | 0.7769 |
| idd | mA | 1.759 | 1.614 | 1.680 | 1.815 |
| Zt at 5 MHz, 10 MHz mode, transistors | Ohm | 3536.3 | 3650.7 | 3722.4 | 3292.7 |
| Zt at 5 MHz, 10 MHz mode, model | Ohm | 3534.5 | 3649.8 | 3721.7 | 3289.9 |
| zt_err_db (5 MHz) | dB | 0.0046 | 0.0022 | 0.0018 | 0.0072 |
| Zt at 19.9 MHz, 20 MHz mode, transistors | Ohm | 2776.6 | 2670.3 | 2743.1 | 2747.5 |
| Zt at 19.9 MHz, 20 MHz mode, model | Ohm | 2773.1 | 2666.1 | 2739.5 | 2744.4 |
| Zt at 39.8 MHz, 40 MHz mode, transistors | Ohm | 2779.3 | 2721.6 | 2770.8 | 2741.0 |
| Zt at 39.8 MHz, 40 MHz mode, model | Ohm | 2768.4 | 2713.7 | 2760.0 | 2730.3 |
| zt_modes_err_db (worse of the two edges) | dB | 0.0341 | 0.0254 | 0.0340 | 0.0338 |
| HD3 at 600 mVpp, transistors | dBc | -85.77 | -102.43 | -81.29 | -89.87 |
| HD3 at 600 mVpp, model | dBc | -85.75 | -102.52 | -81.20 | -89.89 |

vos is near zero because the runs use nominal devices, and the reset code's
own -1.5 mV is carried by the DAC term. rsw is zero in the 40 MHz mode,
where only the fixed capacitor is in the loop. The transistors' HD3 at
slow_cold, -102.4 dBc, lies 15 dB below the other corners. The switches
carry the most resistance there, and a cancellation between their
distortion and the OTA's is the likely cause, which no run has isolated, so
the model's a3 and the IIP3 at slow_cold stand only for this design as it is.

The model carries the two-tone in-band IIP3 record in the 10 MHz mode
(`make iip3` of 2026-12-20 21:08 UTC, `runs/iip3.md`). Two equal tones at 1.8
and 2.0 MHz drive the closed channel with the bench's source and load, and
the intercept is extrapolated from the lowest step whose slopes are 1 and 3
within 0.2. The dBm-equivalent is the power of one tone's differential
current in the source's 2 kOhm differential resistance.

| corner | IIP3, uA peak per tone | dBm-equivalent |
|---|---|---|
| typ | 7363 | 17.3 |
| slow_cold | 18074 | 25.1 |
| slow_hot | 5148 | 14.2 |
| fast_cold | 10324 | 20.3 |

Note that these intercepts lie about 45 dB above the largest step and far
beyond the channel's swing. They extrapolate the model's cubic only.
`make hd3sweep` of 2026-12-20 21:10 UTC (`runs/hd3_sweep.md`) records the
model's HD3 against output amplitude at typ, from -117 dBc at 0.1 Vpp to
-73 dBc at 1.2 Vpp, with -85.76 dBc at 600 mVpp against the transistors'
-85.77 dBc.

## 7. Trim logic and its flow

The trim logic `rtl/britia_sar.sv` is synthesisable SystemVerilog. It runs in
every transistor bench through d_cosim and Verilator, and is signed off by
three benches, each run once because no transistor corner bears on them. The
self-checking bench runs the logic around the Verilog-A model with fixed
typical parameters in 17 cases: 11 offsets from -150 to +150 mV across and
beyond the DAC's reach, a comparator threshold of either sign, a reset in
mid-trim, a reset after done, and one trim each in the 20 and 40 MHz
modes. Each case is checked against the code that
the model's own step predicts and against done's edge. The reset test runs in
Icarus with every input unknown before reset and checks each output bit on
its own. The flow script `scripts/flow.tcl` takes the logic through the
kit's stock OpenROAD flow at a 10 MHz clock with the slow and fast Liberty
corners, then times the final database one corner at a time with a 5 %
derate. The strobe clkc is timed as a generated clock on its port.

The figures below come from `signoff sim signoff/britia.toml logic reset
flow --corner typ --samples 0` of 2026-12-20 and, for the logic bench's 17
cases, from `.ci/run` on a clean clone of 13142ba (2026-12-20 21:56 to 22:17 UTC, empty HOME, 1250 s on 8 cores).

| figure | value |
|---|---|
| failed cases of the logic bench | 0 of 17 |
| unknown outputs after reset | 0 of 8 |
| route DRC and antenna violations | 0 |
| worst slack, slow Liberty, 5 % derate | 0.306 ns (hold, reset synchroniser) |
| worst slack, fast Liberty, 5 % derate | 0.093 ns (hold, strobe gate's enable) |
| worst setup slack, slow and fast | 9.0 ns and 9.6 ns |
| cells, fillers excluded | 79 |
| cell area | 1317 um^2 (35 % utilisation) |

## 8. Layout

Three cells are drawn in Magic from the kit's device generators, each by a
short Tcl script, and each is signed off on its own by a configuration of
kind analog (zero DRC errors, an LVS match, one row of its own at the four
corners and a planted layout slip that LVS must catch). Every row of
devices has its own guard ring, and only vss taps the substrate. The cells
are listed below with their sizes and own rows (`signoff run` of each
configuration on 2026-12-21 between 01:35 and 02:26 UTC).

| cell | size | area | own row | worst of 4 corners |
|---|---|---|---|---|
| britia_ota | 63.4 um x 331.8 um | 21037 um^2 | gain at 10 MHz with the schematic cells around it, >= 30 dB | 36.52 dB (slow_hot) |
| britia_dac | 123 um x 147 um | 18120 um^2 | step at the major carry against the mean step, 8 samples, within +-0.5 LSB | 0.316 LSB (slow_cold, sample 2) |
| britia_comp | 31.3 um x 54.2 um | 1698 um^2 | input-referred threshold after a 1 and a 0, 8 samples, <= 5 mV | 1.68 mV (slow_hot, sample 1) |

The OTA core keeps the input pair, the cascodes, the level-shift sinks, the
loads and gm2 each in a row of their own, in ABBA order with dummies at the
ends and in the middle of each group. The tail row also holds the ib1
diode, XMK and XMBP1, the FF1 and FF2 NMOS rows hold the ib2 and ibff
diodes in their middles, and one PMOS row holds the cmc pair and XMBP2/3
with the FF2 PMOS split in halves at its ends. The coupling and level-shift
capacitors and every rppd chain are mirrored about the axis, and both
halves of every pair are gated from the same side and wired alike. The
extraction holds every one of its 42 matched node pairs within 2 % of each
other (`tests/symmetry.test`, by `layout/symmetry.tcl`); the node
capacitances of the main pairs are listed below (`tclsh layout/symmetry.tcl
britia_ota build/extracted/britia_ota.spice` on the extraction of
2026-12-21 that `make` builds).

| nodes | P side | N side | spread |
|---|---|---|---|
| c1p, c1n (pair drains) | 107.44 fF | 107.26 fF | 0.17 % |
| s1p, s1n (stage-1 outputs) | 172.46 fF | 173.07 fF | 0.36 % |
| g2p, g2n (stage-2 gates) | 159.56 fF | 159.78 fF | 0.14 % |
| outp, outn | 222.83 fF | 222.63 fF | 0.09 % |
| inp, inn | 62.80 fF | 62.97 fF | 0.28 % |
| xsp, xsn (shift sinks) | 31.28 fF | 30.73 fF | 1.77 % |

The DAC's 63 unit sources, its 13-unit diode and the four units of its vhi
mirror share one 9 x 9 array inside a ring of dummies. Every bit is
point-symmetric about bit 0's unit at the centre, so each bit's centroid
lies on the array's; the diode's 13th unit pairs with the one spare dummy,
so its centroid sits a thirteenth of a column off. The steering pairs and
their drivers are in rows of their own below the array, and the gate-line
filter and the vhi generator beside them, with the two MIMs over the rows.
The comparator's input pair is interdigitated in ABBA order with dummies,
and the latch, the precharge devices and the buffers are mirrored about
one axis, with clkc's track between those of sn and rn and supply shields
outside them (sn and rn within 0.03 %, xa and xb within 0.33 %).

The channel's benches simulate the three extractions, capacitance only: the
OTA's and the DAC's with equal fingers merged into copies by
`layout/reduce.tcl` (one device a DAC bit, whose single mismatch draw the
kit scales to the bit's summed current), the comparator's as Magic writes
it. The CMFB, bias and feedback network are not drawn yet. They carry
stated wire estimates (capacitors to vss with their lengths, 0.1 to
0.14 fF/um of Metal2, and the MIM bottom plates in britia_fb), which go
when each cell is drawn. The trim logic's routed layout is made by the
flow.

![The OTA core as drawn](britia_ota_layout.png)

![The offset DAC as drawn](britia_dac_layout.png)

![The comparator as drawn](britia_comp_layout.png)

The views of the design are listed below.

| view | where | made by |
|---|---|---|
| SPICE | spice/*.spice | hand-written |
| extracted OTA core and DAC, reduced | build/britia_ota_reduced.spice, build/britia_dac_reduced.spice | `make extracted` |
| extracted comparator | build/extracted/britia_comp.spice | `make extracted` |
| GDS of the drawn cells | build/britia_ota.gds, build/britia_dac.gds, build/britia_comp.gds | `make layout` |
| Verilog-A model | model/britia_ana.va, build/britia_ana.osdi | `make model` |
| RTL | rtl/britia_sar.sv | hand-written |
| logic netlist and routed layout | build/flow/results/ihp-sg13g2/britia_sar/base/ | `tclsh scripts/flow.tcl` (ORFS) |

## 9. Typical curves

The curves are made by `make plots` of 2026-12-20 21:20 UTC from the
benches' own output, with the OTA core extracted.

![OTA open-loop gain and phase at the four corners](ota_gain.png)

At 10 MHz the OTA's loaded gain in the 10 MHz mode is 38.69, 40.10, 36.64
and 40.87 dB at typ, slow_cold, slow_hot and fast_cold.

![Closed-loop transimpedance at the four corners](channel_zt.png)

In the 10 MHz mode the channel's transimpedance at 5 MHz is 70.97, 71.25,
71.42 and 70.35 dBOhm at the same corners, and its -3 dB edge lies at 9.64,
7.76, 7.84 and 12.02 MHz.

![Closed-loop transimpedance in the three modes at typ](modes_zt.png)

At typ the three modes give 71.96, 71.99 and 72.00 dBOhm at 1 MHz and
their -3 dB edges at 9.64, 19.28 and 38.61 MHz, 0.970 of each mode's
nominal edge. The shoulder near 200 MHz is the loop's crossover.

![Offset trim at typ](trim.png)

The trim at typ runs three times, as drawn and with +40 mV and -40 mV
planted, and done rises 1.3532 us after each release.

![Two-tone IIP3 of the model](iip3.png)

The model's fundamental and third-order product at each corner rise with
slopes of 1 and 3 towards the intercepts of section 6.
