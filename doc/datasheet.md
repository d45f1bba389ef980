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
  power-efficient feedforward OPAMP for WiFi-6", section II).
- britia_cmfb, the global common-mode loop of the outputs.
- britia_bias, cascode mirrors from the 10 uA reference, and vcm = 0.6 vdd.
- britia_dac, a 6-bit binary-weighted sinking current-steering DAC on the
  summing nodes (unit current 0.77 uA).
- britia_comp, a StrongARM comparator with an SR latch.
- britia_fb, the feedback network of both sides with its mode switches.
- britia_sar, the SystemVerilog trim logic.

Every one of the six cells is drawn in Magic and simulated from its
extraction (section 8).

Each side closes its loop through britia_fb from the summing node to its own
output: 2 kOhm of rppd in parallel with a fixed 2.1 pF of cap_cmim (C1), a
1.9 pF (C2) switched in while bw1 = 0 and a 4.1 pF (C4) switched in while
bw1 = bw0 = 0. Each
switch is a transmission gate on the summing-node side of its capacitor,
where the loop holds the voltage still, and a small hold gate ties an off
capacitor's switch-side plate to its own output.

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

The key figures over the four corners are listed below (minimum, typ and
maximum over typ, slow_cold, slow_hot and fast_cold, every cell extracted,
from `make corners` of 2026-12-21 07:33 UTC and `make mismatch` of 08:14
UTC; section 4 gives each with its limit and source).

| figure | min | typ | max | unit |
|---|---|---|---|---|
| transimpedance at 1 MHz, differential | 71.01 | 71.96 | 72.83 | dBOhm |
| -3 dB edge, 10 MHz mode | 7.74 | 9.62 | 11.98 | MHz |
| -3 dB edge, 20 MHz mode | 15.39 | 19.28 | 23.98 | MHz |
| -3 dB edge, 40 MHz mode | 30.94 | 37.66 | 46.57 | MHz |
| OTA open-loop gain at 10 MHz, 10 MHz mode | 36.48 | 38.53 | 40.72 | dB |
| loop phase margin, worst mode | 55.7 | 59.8 | 60.1 | deg |
| HD3 at 600 mVpp, tone at 0.19 of the mode, worst mode | -77.5 | -75.1 | -71.4 | dBc |
| input noise current at 5 MHz, worst of codes and modes | 3.65 | 4.32 | 4.87 | pA/rtHz |
| supply power while receiving | 1.85 | 2.10 | 2.34 | mW |
| residual offset after trim, worst of 8 samples x 3 trims | 5.13 | 5.85 | 6.23 | mV |
| trim time from reset release | 1.353 | 1.354 | 1.354 | us |
| start-up after a 1 us supply ramp, Ccm 40 pF | 0.57 | 0.68 | 0.80 | us |

## 2. Pins

The analog channel britia_ana has the following pins. The levels are those
of the channel at its operating point over the four corners, from the bias
bench (`make corners` of 2026-12-21 07:33 UTC,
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

| bw1 bw0 | mode | Cf per side, drawn | nominal edge 1/(2 pi Rf Cf) |
|---|---|---|---|
| 0 0 | 10 MHz | 8.1 pF (C1, C2, C4) | 9.95 MHz (8 pF) |
| 0 1 | 20 MHz | 4.0 pF (C1, C2) | 19.89 MHz (4 pF) |
| 1 0, 1 1 | 40 MHz | 2.1 pF (C1) | 39.79 MHz (2 pF) |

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
from the whole channel with every cell extracted from its layout
(capacitance only). Unless the table names another run, a figure comes
from `make corners` of 2026-12-21 07:33 UTC (tables in `runs/`, one a
bench, nominal devices), the model row included (`runs/model.md`).
Mismatch rows come from `make mismatch` of 08:14 UTC (`runs/mismatch/`, 8
fixed seeds at each corner, each sample trimmed three times, as drawn and
with +40 mV and -40 mV planted at the output). The logic rows come from
the CI run named in section 7.

| row | limit | typ | worst (corner) | margin | source |
|---|---|---|---|---|---|
| OTA open-loop gain at 10 MHz, loaded (ol_gain) | >= 30 dB | 38.53 | 36.48 (slow_hot) | 6.48 dB | extracted |
| differential loop phase margin (loop_pm) | >= 55 deg | 59.8 | 55.7 (slow_cold) | 0.7 deg | extracted |
| common-mode loop phase margin, broken at cmc (cm_pm) | >= 55 deg | 67.6 | 64.3 (slow_cold) | 9.3 deg | extracted |
| HD3 at 600 mVpp differential, 1.9 MHz (hd3) | <= -50 dBc | -85.6 | -81.1 (slow_hot) | 31.1 dB | extracted |
| input noise current at 5 MHz, worst of codes 0, 32, 63 (noise) | <= 8 pA/rtHz | 4.32 | 4.87 (slow_hot) | 3.13 pA/rtHz | extracted, .noise estimate |
| supply power at 1.2 V, 27 C (power) | <= 3.6 mW | 2.10 | judged at typ only | 1.50 mW | extracted |
| whole channel, 1 MHz tone after trim (channel_zt) | 70.5 to 73.5 dBOhm | 71.96 | 71.01 (fast_cold), 72.83 (slow_hot) | 0.51 dB, 0.67 dB | extracted |
| start-up after a 1 us supply ramp, Ccm 40 pF (startup) | <= 3 us | 0.68 | 0.80 (slow_hot) | 2.20 us | extracted |
| residual offset after trim, 8 samples x 3 trims (resid_offset) | <= 20 mV | 5.85 | 6.23 (slow_hot, sample 8) | 13.77 mV | extracted, mismatch |
| trim time from reset release (trim_time) | <= 2.5 us | 1.3535 | 1.3535 (fast_cold, sample 8) | 1.15 us | extracted, mismatch |
| DAC reach at the output (dac_span) | >= 80 mV | 96.3 | 86.6 (fast_cold) | 6.6 mV | extracted |
| model against transistors, closed-loop Zt at 5 MHz (model_zt) | <= 0.5 dB | 0.0055 | 0.0076 (fast_cold) | 0.49 dB | model and extracted |
| failed cases of the logic's self-checking bench (logic_bench) | 0 | 0 of 17 | typ only | met | model and RTL |
| unknown outputs after reset, Icarus (logic_reset) | 0 | 0 of 8 | typ only | met | RTL |
| route DRC and antenna violations (flow_violations) | 0 | 0 | typ only | met | routed netlist |
| worst slack, slow Liberty, 5 % derate (flow_slack_slow) | >= 0 ns | 0.306 (hold) | typ only | 0.306 ns | routed netlist |
| worst slack, fast Liberty, 5 % derate (flow_slack_fast) | >= 0 ns | 0.093 (hold) | typ only | 0.093 ns | routed netlist |
| stretch: OTA gain at 10 MHz (ol_gain_stretch) | >= 36 dB | 38.53 | 36.48 (slow_hot) | 0.48 dB | extracted |
| stretch: offset sigma before trim, input-referred (offset_sigma_stretch) | <= 4 mV | 0.48 | 0.52 (slow_hot) | 3.48 mV | extracted, mismatch |

The loop margin at slow_cold lies within 2 % of its limit: drawing
britia_fb took 1.7 degrees from the schematic's 57.4 (section 4.5). The
extraction loads the summing nodes and the outputs more than the wire
estimates did, and the switches' on-resistance zero near the 240 MHz
crossover leaves little room there (design notes 106 and 107). ngspice has no periodic noise analysis, so the noise row is an
estimate from .noise of the channel at rest.

### 4.2 Margins, loops and start-up

The project adds rows for the margins and loops that the specification
names only by their purpose. Their figures come from the same run of `make
corners`, and the last column from `make crossed` of 2026-12-21 09:18 UTC
(the worst of the 13 crossings in section 4.3). The headroom and local-loop
rows (ota_headroom, cmfb_headroom, out_headroom, s1_cm_pm, ff2_pm) run in
all three modes and show the worst mode, at the corners and the crossings.

| row | limit | typ | worst (corner) | worst crossing |
|---|---|---|---|---|
| OTA signal-path Vds - Vdsat at the channel's point (ota_headroom) | >= 50 mV | 97 | 86 (slow_cold) | 57 (ff_hot_lv_wcs) |
| CMFB signal-path Vds - Vdsat at the channel's point (cmfb_headroom) | >= 50 mV | 166 | 83 (slow_hot) | 84 (ss_hot_lv_bcs) |
| output devices' Vds - Vdsat at 600 mVpp (out_headroom) | >= 50 mV | 149 | 105 (slow_hot) | 97 (ff_hot_lv_bcs) |
| stage-1 local CMFB loop phase margin (s1_cm_pm) | >= 55 deg | 105 | 104 (fast_cold, 40 MHz mode) | 98 (ss_hot_lv_bcs) |
| FF2 self-bias loop phase margin (ff2_pm) | >= 55 deg | 66.0 | 63.1 (fast_cold) | 62.3 (ss_cold_hv_bcs) |
| start-up after a 1 us ramp, Ccm 400 pF (startup_ccm10) | <= 3 us | 2.22 | 2.56 (slow_cold) | 2.62 (ff_cold_hv_wcs) |
| output CM error after starts from the rails and a ramp (railstart_cm) | <= 50 mV | 8.3 | 9.8 (slow_cold) | 9.9 (sf_cold_lv_wcs) |
| differential output after the same starts (railstart_diff) | <= 100 mV | 1.5 | 1.7 (slow_hot) | 1.7 (fs_hot_lv_wcs) |
| CM ripple while vdd passes 0.9 to 1.14 V, 1 ms ramp (railstart_cm_ripple) | <= 10 mV | < 0.001 | < 0.001 | < 0.001 |
| differential ripple, same window (railstart_diff_ripple) | <= 10 mV | < 0.001 | < 0.001 | < 0.001 |
| CM fall after vdd passes 0.9 V, 1 us ramp (railstart_fast_fall) | <= 50 mV | 0.82 | 38.4 (slow_cold) | 71.2 (ss_cold_hv_bcs), missed |
| bias mirror ratio error (bias_ratio) | <= 3 % | 0.40 | 0.59 (slow_cold) | 0.95 (ff_hot_lv_wcs) |
| DAC unit and switch Vds - Vdsat (dac_headroom) | >= 50 mV | 127 | 62 (slow_hot) | 53 (ff_hot_lv_wcs) |
| comparator delay, 1 mV of either sign (comp_delay) | <= 25 ns | 5.9 | 8.7 (slow_hot) | 8.7 (ss_hot_lv_bcs) |
| whole channel at typ (channel_typ) | 70.5 to 73.5 dBOhm | 71.96 | typ only | - |

The output common mode's fall on the fast supply ramp came with the drawn
CMFB: on a fast ramp at the slow, cold corners the CMFB takes hold late, so
the outputs overshoot vcm near vdd = 0.9 V and fall back (design notes 110
and 112). The row holds at the four corners and is missed at one crossing,
which `signoff/pending` lists. With 8 fixed mismatch seeds at each corner
(`make mismatch`), the OTA's signal path keeps at least 72.8 mV (slow_cold,
sample 2), the CMFB's 72.1 mV (slow_hot, sample 3) and the output devices
89.2 mV at 600 mVpp (slow_hot, sample 5). These runs are records, not
rows. The drawn cells' own rows are in section 8.

### 4.3 Crossed corners

The crossed corners pair fs, sf, ff and ss devices with the other end of
supply or temperature and the passives at the opposite extreme
(`signoff/crossed/britia_crossed.toml`, 13 crossings). They were run once
by `make crossed` of 2026-12-21 09:18 UTC on the short benches in every
mode, with every cell extracted. Every row of those benches held but one:
railstart_fast_fall reads 71.2 mV at ss_cold_hv_bcs (section 4.2). The
stretch gain at 10 MHz was missed at sf_hot_lv_bcs (35.79 dB) and
ff_hot_lv_bcs (35.99 dB), crossings that the row does not name. The
margins that shrink most are listed below.

| figure | worst crossing | value |
|---|---|---|
| bandwidth against nominal, 40 MHz mode, high end | ss_hot_lv_bcs | 1.222 |
| bandwidth against nominal, 40 MHz mode, low end | ff_hot_lv_wcs | 0.767 |
| OTA open-loop gain at 10 MHz | sf_hot_lv_bcs | 35.79 dB |
| HD3 at 600 mVpp, 10 MHz mode | ff_hot_lv_bcs | -72.4 dBc |
| HD3 at 600 mVpp, 40 MHz mode | ff_hot_lv_bcs | -68.3 dBc |
| OTA signal-path headroom | ff_hot_lv_wcs | 57 mV |
| DAC headroom | ff_hot_lv_wcs | 53 mV |
| loop phase margin, 10 MHz mode | fs_cold_lv_wcs | 56.5 deg |
| CM fall on the fast ramp | ss_cold_hv_bcs | 71.2 mV (missed) |

The channel, trim, modes and model benches were not run at the crossings,
nor the drawn cells' own rows.

### 4.4 Bandwidth modes

The modes are judged by the project's own rows at the four corners, by the
same run of `make corners` (a row's `at` runs the bench in each mode) and
`make crossed` (section 4.3). The 10 MHz mode's rows are those of section
4.1. HD3 is read with the tone at 0.19 of the mode (3.8 and 7.6 MHz). The
edge is the closed-loop -3 dB frequency against the mode's nominal 1/(2 pi
Rf Cf). The capacitor counts (9, 17 and 34 units a side) centre each mode's
spread over the corners and crossings on the +-25 % window: the 10 and 20
MHz edges sit just under nominal at typ and the 40 MHz edge near 0.95,
because the OTA's small loop gain at 40 MHz lifts that mode's edge most
where the transistors are slow and the passives fast. Every mode keeps at
least 2.2 % to both ends of its window.

| row | limit | mode | typ | slow_cold | slow_hot | fast_cold | worst crossing |
|---|---|---|---|---|---|---|---|
| closed-loop edge against nominal (bandwidth) | 0.75 to 1.25 | 10 | 0.967 | 0.778 | 0.787 | 1.204 | 0.792, 1.203 |
| | | 20 | 0.969 | 0.774 | 0.788 | 1.206 | 0.793, 1.206 |
| | | 40 | 0.946 | 0.778 | 0.778 | 1.171 | 0.767, 1.222 |
| closed-loop edge | - | 10 | 9.62 MHz | 7.74 | 7.83 | 11.98 | - |
| | | 20 | 19.28 MHz | 15.39 | 15.67 | 23.98 | - |
| | | 40 | 37.66 MHz | 30.96 | 30.94 | 46.57 | - |
| loop phase margin (loop_pm_modes) | >= 55 deg | 20 | 60.5 | 58.3 | 61.0 | 58.8 | 57.6 |
| | | 40 | 62.1 | 63.0 | 64.0 | 59.5 | 59.2 |
| CM loop phase margin (cm_pm_modes) | >= 55 deg | 20 | 72.5 | 70.2 | 72.0 | 73.6 | 70.2 |
| | | 40 | 75.2 | 73.7 | 75.1 | 75.9 | 72.7 |
| HD3 at 600 mVpp (hd3_modes) | <= -50 dBc | 20 | -79.2 | -83.8 | -75.8 | -82.5 | -70.0 |
| | | 40 | -75.1 | -76.2 | -71.4 | -77.5 | -68.3 |
| input noise current at 5 MHz (noise_modes) | <= 8 pA/rtHz | 20 | 4.27 | 3.58 | 4.78 | 3.70 | 5.16 |
| | | 40 | 4.25 | 3.56 | 4.76 | 3.69 | 5.15 |
| supply power (power_modes, judged at typ) | <= 3.6 mW | 20 | 2.12 | 1.85 | 1.92 | 2.34 | - |
| | | 40 | 2.10 | 1.85 | 1.92 | 2.34 | - |
| settling within 2 mV after a mode step, tone present (mode_settle) | <= 1 us | all | 0.075 | 0.093 | 0.092 | 0.060 | not run |
| offset in each mode after the trim, tone present (mode_offset) | <= 20 mV | all | 1.53 | 1.66 | 1.68 | 1.37 | not run |
| model at the 19.9 and 39.8 MHz edges (model_zt_modes) | <= 0.5 dB | 20, 40 | 0.073 | 0.066 | 0.077 | 0.068 | not run |
| stretch: OTA gain at the mode's edge (ota_gain_modes) | >= 30 dB | 20 | 33.2 | 34.3 | 31.0 | 35.6 | 30.8 |
| | | 40 | 26.8 | 27.9 | 24.5 | 29.4 | 24.3 |

The power row reads the hd3 bench's two tone periods at 600 mVpp, whose
channel draws what the trimmed one does (the DAC steers a constant current
and the comparator is idle). At typ in the 10 MHz mode it reads 2.12 mW
against 2.10 mW from the channel bench.

The mode-change bench (`benches/modes.sp`) trims the channel through its
logic with the source's Ccm at 40 pF and no signal, then the channel
receives a 1 MHz tone at 600 mVpp differential while the register's buffers
step the mode 10, 40, 20 and 10 MHz on the tone's peaks, clkc low. A
capacitor switched in at the tone's peak has no voltage across it where it
should hold the output signal, so the output jumps and settles within 2 mV
in 60 to 93 ns. The settling error is read against the same phase of the
window's own last whole tone period, so the tone itself is never taken for
an error, and the offset is each window's mean over that period; it is the
same in every mode to 0.001 mV. The hold gates keep an off capacitor free
of charge while no signal is present. The bench loses both figures when the
trim did not finish or a window did not settle. The stretch gain at the
mode's edge is missed in the 40 MHz mode and is listed in signoff/pending.
It would need about 1.8 times the transconductance of stage 2 and both
feedforward paths, since the OTA's bias does not change with the mode.

Switches of equal NMOS and PMOS width put the 20 MHz mode's edge at
slow_cold below the window after the trim, since the NMOS has little gate
drive at the summing nodes' 0.62 to 0.70 V (design notes 69). The sweep of
`tclsh scripts/fbsweep.tcl -ratio 1,4 20 40 60 80` of 2026-12-20 18:42 UTC
(`runs/fbsweep.md`, britia_fb's former capacitors) chose PMOS-heavy gates,
40/160 um on the 4 pF branch and 20/80 um on the 2 pF branch, which kept the
loop margin at 58.4 degrees or more at every corner and mode in that sweep.

### 4.5 Schematic and extracted figures

Every row is listed below on the schematics, with no wiring at all, beside
the same row on the extractions: the row's worst value over the corners,
samples and modes it is judged at, with where it fell, and the range of its
values. The table is the one that `tclsh scripts/views.tcl` writes into
`runs/views.md` from the row lines of `make corners` (07:33 UTC) and `make
schematic` (07:23 UTC, the model bench again at 07:58 UTC after its fit
was given a second start), `make mismatch` (08:14 UTC) and the schematic's
mismatch run (07:46 UTC), and the drawn cells' own benches (08:21 to 08:29
UTC). The logic and flow rows have no analog view and are left out.

| row | limit | schematic, worst (where) | extracted, worst (where) | schematic range | extracted range |
|---|---|---|---|---|---|
| bandwidth | at least 0.75, at most 1.25 x nominal | 1.22772 (fast_cold bw=1) | 0.773471 (slow_cold bw=1) | 0.78403 to 1.2277 | 0.77347 to 1.2056 |
| bias_ratio | at most 3 % | 0.5881 (slow_cold) | 0.5879 (slow_cold) | 0.3705 to 0.5881 | 0.3702 to 0.5879 |
| channel_typ | at least 70.5, at most 73.5 dBohm | 71.0108 (fast_cold) | 71.0108 (fast_cold) | 71.011 to 72.831 | 71.011 to 72.831 |
| channel_zt | at least 70.5, at most 73.5 dBohm | 71.0108 (fast_cold) | 71.0108 (fast_cold) | 71.011 to 72.831 | 71.011 to 72.831 |
| cm_pm | at least 55 deg | 63.8261 (slow_cold) | 64.2782 (slow_cold) | 63.826 to 69.636 | 64.278 to 69.286 |
| cm_pm_modes | at least 55 deg | 69.6977 (slow_cold bw=1) | 70.2333 (slow_cold bw=1) | 69.698 to 76.254 | 70.233 to 75.928 |
| cmfb_headroom | at least 50 mV | 83.45 (slow_hot bw=0) | 83.45 (slow_hot bw=0) | 83.45 to 246.45 | 83.45 to 246.44 |
| comp_delay | at most 25 ns | 5.2967 (slow_hot) | 8.7316 (slow_hot) | 2.5738 to 5.2967 | 3.945 to 8.7316 |
| dac_headroom | at least 50 mV | 62.0047 (slow_hot) | 61.7183 (slow_hot) | 62.005 to 158.2 | 61.718 to 158.27 |
| dac_span | at least 80 mV | 86.5626 (fast_cold) | 86.5641 (fast_cold) | 86.563 to 106.18 | 86.564 to 106.18 |
| ff2_pm | at least 55 deg | 62.757 (fast_cold bw=0) | 63.052 (fast_cold bw=0) | 62.757 to 68.764 | 63.052 to 68.728 |
| hd3 | at most -50 dBc | -82.0371 (slow_hot) | -81.1328 (slow_hot) | -108.73 to -82.037 | -100.3 to -81.133 |
| hd3_modes | at most -50 dBc | -74.0411 (slow_hot bw=2) | -71.382 (slow_hot bw=2) | -86.272 to -74.041 | -83.788 to -71.382 |
| loop_pm | at least 55 deg | 57.3551 (slow_cold) | 55.691 (slow_cold) | 57.355 to 60.358 | 55.691 to 60.089 |
| loop_pm_modes | at least 55 deg | 60.074 (fast_cold bw=1) | 58.2728 (slow_cold bw=1) | 60.074 to 65.522 | 58.273 to 64.029 |
| mode_offset | at most 20 mV | 1.68475 (slow_hot) | 1.68463 (slow_hot) | 1.3738 to 1.6847 | 1.3737 to 1.6846 |
| mode_settle | at most 1 us | 0.091 (slow_cold) | 0.093 (slow_cold) | 0.058 to 0.091 | 0.06 to 0.093 |
| model_zt | at most 0.5 dB | 0.0066 (slow_hot) | 0.0076 (fast_cold) | 0.0018 to 0.0066 | 0.0024 to 0.0076 |
| model_zt_modes | at most 0.5 dB | 0.0188 (typ) | 0.0771 (slow_hot) | 0.0141 to 0.0188 | 0.0657 to 0.0771 |
| noise | at most 8 pA/rtHz | 4.8758 (slow_hot) | 4.86613 (slow_hot) | 3.6723 to 4.8758 | 3.6497 to 4.8661 |
| noise_modes | at most 8 pA/rtHz | 4.79782 (slow_hot bw=1) | 4.7827 (slow_hot bw=1) | 3.5889 to 4.7978 | 3.5597 to 4.7827 |
| ol_gain | at least 30 dB | 37.90885 (slow_hot) | 36.48413 (slow_hot) | 37.909 to 41.881 | 36.484 to 40.715 |
| ol_gain_stretch | at least 36 dB | 37.90885 (slow_hot) | 36.48413 (slow_hot) | 37.909 to 41.881 | 36.484 to 40.715 |
| ota_gain_modes | at least 30 dB | 27.06261 (slow_hot bw=2), missed | 24.48813 (slow_hot bw=2), missed | 27.063 to 37.336 | 24.488 to 35.648 |
| ota_headroom | at least 50 mV | 85.74 (slow_cold bw=0) | 85.74 (slow_cold bw=0) | 85.74 to 101.49 | 85.74 to 101.49 |
| out_headroom | at least 50 mV | 105.18 (slow_hot bw=0) | 104.59 (slow_hot bw=0) | 105.18 to 199.06 | 104.59 to 198.47 |
| power | at most 3.6 mW | 2.29764 (fast_cold) | 2.29771 (fast_cold) | 1.8478 to 2.2976 | 1.8479 to 2.2977 |
| power_modes | at most 3.6 mW | 2.3366 (fast_cold bw=2) | 2.33748 (fast_cold bw=2) | 1.8475 to 2.3366 | 1.848 to 2.3375 |
| railstart_cm | at most 50 mV | 9.77446 (slow_cold) | 9.77454 (slow_cold) | 7.7117 to 9.7745 | 7.7129 to 9.7745 |
| railstart_cm_ripple | at most 10 mV | 1.43864e-05 (slow_cold) | 1.42528e-05 (slow_cold) | 2.1145e-06 to 1.4386e-05 | 2.3596e-06 to 1.4253e-05 |
| railstart_diff | at most 100 mV | 1.68548 (slow_hot) | 1.68548 (slow_hot) | 1.374 to 1.6855 | 1.374 to 1.6855 |
| railstart_diff_ripple | at most 10 mV | 8.95891e-08 (slow_hot) | 1.09155e-07 (typ) | 6.1363e-08 to 8.9589e-08 | 7.3726e-08 to 1.0916e-07 |
| railstart_fast_fall | at most 50 mV | 41.1614 (slow_cold) | 38.4449 (slow_cold) | 0.52281 to 41.161 | 0.64497 to 38.445 |
| s1_cm_pm | at least 55 deg | 110.791 (fast_cold bw=2) | 104.057 (fast_cold bw=2) | 110.79 to 112.28 | 104.06 to 105.71 |
| startup | at most 3 us | 0.792 (slow_cold) | 0.796 (slow_hot) | 0.562 to 0.792 | 0.574 to 0.796 |
| startup_ccm10 | at most 3 us | 2.544 (slow_cold ccm_scale=10) | 2.556 (slow_cold ccm_scale=10) | 2.036 to 2.544 | 2.048 to 2.556 |
| offset_sigma_stretch | at most 4 mV | 0.9458285 (slow_hot, sigma of 8 samples) | 0.51964 (slow_hot, sigma of 8 samples) | 0.9109 to 0.94583 | 0.44981 to 0.51964 |
| resid_offset | at most 20 mV | 6.27833 (slow_cold sample 6) | 6.23075 (slow_hot sample 8) | 0.34735 to 6.2783 | 0.66943 to 6.2307 |
| trim_time | at most 2.5 us | 1.3535 (typ sample 1) | 1.35351 (fast_cold sample 8) | 1.3532 to 1.3535 | 1.3532 to 1.3535 |
| bias_alone_ratio | at most 3 % | 1.98501 (fast_cold sample 6) | 1.54921 (slow_cold sample 2) | 0.39661 to 1.985 | 0.43202 to 1.5492 |
| bias_alone_vcm | at most 0.5 % | 0.0649687 (slow_hot sample 6) | 0.106068 (slow_hot sample 5) | 0.0010157 to 0.064969 | 0.0075508 to 0.10607 |
| cmfb_offset | at least -30, at most 30 mV | 14.6069 (fast_cold sample 7) | -16.9454 (slow_cold sample 1) | -14.003 to 14.607 | -16.945 to 4.5223 |
| comp_offset | at most 5 mV | 3.24218 (typ sample 1) | 1.67969 (slow_hot sample 1) | 0.039062 to 3.2422 | 0.35156 to 1.6797 |
| dac_carry_dnl | at least -0.5, at most 0.5 LSB | -0.216988 (slow_cold sample 3) | 0.211684 (slow_cold sample 3) | -0.21699 to 0.069604 | -0.090396 to 0.21168 |
| fb_pn_imbalance | at least -0.5, at most 0.5 % | 1.9984e-13 (slow_cold bw=0) | 0.201361 (fast_cold bw=2) | -3.3307e-14 to 1.9984e-13 | -0.091234 to 0.20136 |
| fb_tau | at least -1.2, at most 1.2 % | -2.82602 (slow_cold bw=2), missed | 1.53881 (fast_cold bw=2), missed | -2.826 to -0.75246 | -0.16695 to 1.5388 |
| ota_alone_gain | at least 30 dB | 37.90885 (slow_hot) | 36.54629 (slow_hot) | 37.909 to 41.881 | 36.546 to 40.759 |

The OTA's drawn wiring adds about 170 fF to each stage-1 output, which
takes about 1.4 dB of the gain at 10 MHz and lowers the stage-1 local
loop's margin from about 111 to 104 degrees. The drawn feedback network
loads the summing nodes and the outputs more than the schematic's (none)
and takes 1.7 degrees of the loop margin at slow_cold. The comparator's
wiring adds 1.4 to 3.4 ns to its delay, inside the strobe's 25 ns. The
schematic's edges sit higher because it lacks the drawn feedback network's
extras (C1 is sized for the drawing), and its fb_tau reads the 40 MHz mode
2.8 % low for the same reason. The mismatch rows differ by their draws as
well as by the wiring: the extracted netlists list other devices (fingers
merged, dummies out), so the fixed seeds give other samples.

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

The trim bench's sequences at typ are listed below (codes from `make
plots` of 2026-12-21 08:21 UTC, residuals from `make corners` of 07:33 UTC,
nominal devices, 10 MHz mode).

| trim | codes | residual |
|---|---|---|
| as drawn | 32, 16, 24, 28, 30, 31 | 1.53 mV |
| +40 mV planted | 32, 48, 40, 44, 46, 45, 44 | 1.30 mV |
| -40 mV planted | 32, 16, 24, 20, 18, 19, 18 | 1.76 mV |

On the model with the logic's fixed typical parameters, `make trimsweep` of
2026-12-21 08:37 UTC (`runs/trim_sweep.md`) trimmed 1041 offsets from -130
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
parameters are listed below (`make corners` of 2026-12-21 07:33 UTC,
`runs/model.md`).

| parameter | unit | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| a0, 10 MHz mode | V/V | 229.8 | 332.4 | 196.6 | 269.8 |
| fp1, 10 MHz mode | MHz | 4.219 | 3.431 | 4.069 | 4.488 |
| fp2, 10 MHz mode | MHz | 22.75 | 19.56 | 17.73 | 30.23 |
| fz, 10 MHz mode | MHz | 184.9 | 98.8 | 125.8 | 259.4 |
| cin, 10 MHz mode | pF | 2.862 | 2.942 | 2.573 | 3.288 |
| cc, 10 MHz mode | fF | 79.9 | 80.3 | 85.5 | 73.0 |
| cf, 10 MHz mode | pF | 8.169 | 8.958 | 8.973 | 7.364 |
| rsw, 10 MHz mode | Ohm | 22.5 | 113.2 | 44.0 | 13.1 |
| a0, 20 MHz mode | V/V | 229.9 | 332.5 | 197.3 | 269.0 |
| fp1, 20 MHz mode | MHz | 4.499 | 3.612 | 4.323 | 4.819 |
| fp2, 20 MHz mode | MHz | 36.82 | 33.74 | 29.45 | 47.59 |
| fz, 20 MHz mode | MHz | 209.9 | 157.3 | 156.4 | 281.5 |
| cin, 20 MHz mode | pF | 2.011 | 2.030 | 1.845 | 2.263 |
| cc, 20 MHz mode | fF | 89.9 | 89.5 | 94.4 | 84.1 |
| cf, 20 MHz mode | pF | 4.111 | 4.479 | 4.507 | 3.713 |
| rsw, 20 MHz mode | Ohm | 27.7 | 138.0 | 53.8 | 16.7 |
| a0, 40 MHz mode | V/V | 230.0 | 331.1 | 197.5 | 268.7 |
| fp1, 40 MHz mode | MHz | 4.614 | 3.754 | 4.430 | 4.959 |
| fp2, 40 MHz mode | MHz | 55.08 | 50.91 | 45.64 | 68.69 |
| fz, 40 MHz mode | MHz | 253.3 | 253.1 | 214.3 | 315.5 |
| cin, 40 MHz mode | pF | 1.486 | 1.503 | 1.411 | 1.611 |
| cc, 40 MHz mode | fF | 100.3 | 98.4 | 104.1 | 95.6 |
| cf, 40 MHz mode | pF | 2.195 | 2.403 | 2.404 | 1.986 |
| rsw, 40 MHz mode | Ohm | 0.0 | 0.0 | 0.0 | 0.5 |
| a3 | 1/V^2 | 0.1120 | 0.0251 | 0.1518 | 0.0887 |
| vos | uV | -0.022 | -0.019 | -0.052 | -0.007 |
| vcm | V | 0.7117 | 0.6742 | 0.6749 | 0.7483 |
| rf | Ohm | 1999.2 | 2177.1 | 2217.9 | 1788.1 |
| iu | uA | 0.7744 | 0.7710 | 0.7723 | 0.7764 |
| idd | mA | 1.758 | 1.614 | 1.680 | 1.845 |
| Zt at 5 MHz, 10 MHz mode, transistors | Ohm | 3534.4 | 3648.2 | 3720.8 | 3290.6 |
| Zt at 5 MHz, 10 MHz mode, model | Ohm | 3532.2 | 3647.2 | 3719.6 | 3287.7 |
| zt_err_db (5 MHz) | dB | 0.0055 | 0.0024 | 0.0029 | 0.0076 |
| Zt at 19.9 MHz, 20 MHz mode, transistors | Ohm | 2775.8 | 2673.3 | 2746.6 | 2743.3 |
| Zt at 19.9 MHz, 20 MHz mode, model | Ohm | 2766.6 | 2663.9 | 2737.1 | 2735.1 |
| Zt at 39.8 MHz, 40 MHz mode, transistors | Ohm | 2745.1 | 2684.7 | 2740.0 | 2706.3 |
| Zt at 39.8 MHz, 40 MHz mode, model | Ohm | 2722.1 | 2664.4 | 2715.8 | 2685.3 |
| zt_modes_err_db (worse of the two edges) | dB | 0.0730 | 0.0657 | 0.0771 | 0.0675 |
| HD3 at 600 mVpp, transistors | dBc | -85.58 | -100.38 | -81.13 | -89.68 |
| HD3 at 600 mVpp, model | dBc | -85.56 | -100.47 | -81.04 | -89.70 |

vos is near zero because the runs use nominal devices, and the reset code's
own -1.5 mV is carried by the DAC term. rsw is zero or near it (0.5 Ohm at
fast_cold) in the 40 MHz mode, where only the fixed capacitor is in the
loop. The transistors' HD3 at slow_cold, -100.4 dBc, lies 10.7 dB or more
below the other corners. The switches
carry the most resistance there, and a cancellation between their
distortion and the OTA's is the likely cause, which no run has isolated, so
the model's a3 and the IIP3 at slow_cold stand only for this design as it is.

The model carries the two-tone in-band IIP3 record in the 10 MHz mode
(`make iip3` of 2026-12-21 08:35 UTC, `runs/iip3.md`). Two equal tones at 1.8
and 2.0 MHz drive the closed channel with the bench's source and load, and
the intercept is extrapolated from the lowest step whose slopes are 1 and 3
within 0.2. The dBm-equivalent is the power of one tone's differential
current in the source's 2 kOhm differential resistance.

| corner | IIP3, uA peak per tone | dBm-equivalent |
|---|---|---|
| typ | 7314 | 17.3 |
| slow_cold | 16109 | 24.1 |
| slow_hot | 5131 | 14.2 |
| fast_cold | 10273 | 20.2 |

Note that these intercepts lie about 45 dB above the largest step and far
beyond the channel's swing. They extrapolate the model's cubic only.
`make hd3sweep` of 2026-12-21 08:37 UTC (`runs/hd3_sweep.md`) records the
model's HD3 against output amplitude at typ, from -117 dBc at 0.1 Vpp to
-73 dBc at 1.2 Vpp, with -85.57 dBc at 600 mVpp against the transistors'
-85.58 dBc.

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
cases, from `.ci/run` on a clean clone of 8764e7b (2026-12-21 09:33 to
10:03 UTC, empty HOME, 1844 s on 8 cores).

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

Every leaf of the channel is drawn in Magic from the kit's device
generators, each by a short Tcl script, and each is signed off on its own by
a configuration of kind analog (zero DRC errors, an LVS match, rows of its
own at the four corners and a planted layout slip that LVS must catch).
Every row of devices has its own guard ring, and only vss taps the
substrate. The cells are listed below with their sizes (the GDS bounding
boxes that `make layout` writes) and own rows, each from its cell's own
bench over the four corners with 8 mismatch samples where the row has them
(`tclsh scripts/corners.tcl -samples 8 -config signoff/britia_CELL.toml
-out runs/cells BENCH`, the command that `make cells` runs for each cell,
2026-12-21 08:21 to 08:29 UTC). The six cells take 97,300 um^2.

| cell | size | area | own row | worst of 4 corners |
|---|---|---|---|---|
| britia_ota | 63.4 um x 331.8 um | 21037 um^2 | gain at 10 MHz with the other cells' schematics around it, >= 30 dB | 36.55 dB (slow_hot) |
| britia_dac | 123.8 um x 146.3 um | 18120 um^2 | step at the major carry against the mean step, 8 samples, within +-0.5 LSB | 0.212 LSB (slow_cold, sample 3) |
| britia_comp | 31.3 um x 54.2 um | 1698 um^2 | input-referred threshold after a 1 and a 0, 8 samples, <= 5 mV | 1.68 mV (slow_hot, sample 1) |
| britia_cmfb | 67.0 um x 83.5 um | 5594 um^2 | outputs' common mode at which cmc reaches its channel value, less vcm, 8 samples, within +-30 mV | -16.9 mV (slow_cold, sample 1) |
| britia_bias | 192.4 um x 93.8 um | 18037 um^2 | copies against their ratios, 8 samples, <= 3 % | 1.55 % (slow_cold, sample 2) |
| | | | vcm against 0.6 vdd, 8 samples, <= 0.5 % | 0.106 % (slow_hot, sample 5) |
| britia_fb | 193.1 um x 170.0 um | 32829 um^2 | each mode's Rf Cf against its target network, within +-1.2 % | 1.54 % (fast_cold, 40 MHz mode), missed |
| | | | imbalance of the two sides' Rf Cf, within +-0.5 % | 0.20 % (fast_cold, 40 MHz mode) |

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

The CMFB stacks four rows: the sense and degeneration resistors as equal
rppd segments (32 and 32.5 um) with the two sense strings interleaved
between the degeneration's, the half-tails interdigitated with the ibc
diode at the ends, and the sense pair and the mirror each in ABBA order
between dummies; XCC lies over the tails. The sense pair's two fingers,
which the common centroid needs, raise its Vgs by about 15 mV, which took
16 mV of the half-tails' headroom at slow_hot and deepened the output
common mode's dip on a fast supply ramp at slow_cold to 38 mV (design
notes 97 and 110). The bias cell holds MN1 and MN2 in one ABBA row, MP1
and the five output copies in one row of 36 units in which every device's
centroid lies on the axis and every copy sits beside one of MP1's fingers,
the cascodes in rows of the same order, and the vcm divider as five equal
strips, bottom and top segments alternating, so the 3/5 ratio holds to the
match of like strips.

The feedback network is drawn with both sides mirrored about one axis. The
capacitor units form one 12 x 6 array whose columns run P N N P, every
bank's P and N centroids equal; the mode switches sit in one row below it
with Rf at its ends, and the decoding gates two rows lower, apart from the
summing nodes. The switch nodes' buses run in Metal3, away from the other
net's plates. By the kit's sheet resistances the wiring adds about 3.5 Ohm
to the 4 pF branch and 6 Ohm to the 2 pF branch (an estimate stated in
`layout/britia_fb.tcl`, since the extraction holds capacitance only),
against the switches' 207 and 416 Ohm at slow_cold (`runs/fbsweep.md`).
While a switch is off its hold gate ties the switch node to the output, so
the coupling between the summing node and the switch node adds to Cf: 57.3
and 49.7 fF on the P and N 4 pF branches and 27.0 and 28.8 fF on the 2 pF
branches, summed from the coupling capacitors of the extraction that
`make` builds (`build/extracted/britia_fb.spice`). C1's
nine units are therefore 12.42 um a side against C2's and C4's 12.6 um, which
centres the 40 MHz mode's edge at the crossings (design notes 106). The
cell's own Rf Cf row is missed in the 40 MHz mode, where the centred cell
reads +1.10 % at typ and +1.54 % at fast_cold against its target network:
C1's offset is MIM, which follows the cap corner, while the extras it
offsets are wiring, which the extraction gives once for every corner
(design notes 107, `signoff/pending`).

The channel's benches simulate every extraction, capacitance only: the
comparator's as Magic writes it, the others with equal fingers merged into
copies by `layout/reduce.tcl` (one device a DAC bit, whose single mismatch
draw the kit scales to the bit's summed current; shorted dummies out). The
trim logic's routed layout is made by the flow.

![The OTA core as drawn](britia_ota_layout.png)

![The offset DAC as drawn](britia_dac_layout.png)

![The comparator as drawn](britia_comp_layout.png)

![The CMFB as drawn](britia_cmfb_layout.png)

![The bias cell as drawn](britia_bias_layout.png)

![The feedback network as drawn](britia_fb_layout.png)

The views of the design are listed below.

| view | where | made by |
|---|---|---|
| SPICE | spice/*.spice | hand-written |
| extracted cells, reduced | build/CELL_reduced.spice for the OTA core, DAC, CMFB, bias and feedback network | `make extracted` |
| extracted comparator | build/extracted/britia_comp.spice | `make extracted` |
| GDS of the drawn cells | build/CELL.gds, every cell | `make layout` |
| Verilog-A model | model/britia_ana.va, build/britia_ana.osdi | `make model` |
| RTL | rtl/britia_sar.sv | hand-written |
| logic netlist and routed layout | build/flow/results/ihp-sg13g2/britia_sar/base/ | `tclsh scripts/flow.tcl` (ORFS) |

## 9. Typical curves

The curves are made by `make plots` of 2026-12-21 08:17 to 08:21 UTC from
the benches' own output, with every cell extracted.

![OTA open-loop gain and phase at the four corners](ota_gain.png)

At 10 MHz the OTA's loaded gain in the 10 MHz mode is 38.53, 39.94, 36.48
and 40.71 dB at typ, slow_cold, slow_hot and fast_cold.

![Closed-loop transimpedance at the four corners](channel_zt.png)

In the 10 MHz mode the channel's transimpedance at 5 MHz is 70.97, 71.24,
71.41 and 70.35 dBOhm at the same corners, and its -3 dB edge lies at 9.62,
7.74, 7.83 and 11.98 MHz.

![Closed-loop transimpedance in the three modes at typ](modes_zt.png)

At typ the three modes give 71.96, 71.99 and 72.00 dBOhm at 1 MHz and
their -3 dB edges at 9.62, 19.27 and 37.66 MHz, 0.967, 0.969 and 0.946 of
each mode's nominal edge. The shoulder near 200 MHz is the loop's crossover.

![Offset trim at typ](trim.png)

The trim at typ runs three times, as drawn and with +40 mV and -40 mV
planted, each release 0.3 us after its reset, and done rises 1.3532 to
1.3535 us after each release.

![Two-tone IIP3 of the model](iip3.png)

The model's fundamental and third-order product at each corner rise with
slopes of 1 and 3 towards the intercepts of section 6 (redrawn by `tclsh
scripts/plots.tcl -nosim` at 08:46 UTC from `make iip3` of 08:35 UTC).
