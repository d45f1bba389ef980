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
  summing nodes (unit current 0.77 uA), drawn in Magic.
- britia_comp, a StrongARM comparator with an SR latch, drawn in Magic.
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
2026-12-21 02:38 UTC and the mismatch run of 03:30 UTC; section 4 gives
each with its limit and source).

| figure | min | typ | max | unit |
|---|---|---|---|---|
| transimpedance at 1 MHz, differential | 71.01 | 71.96 | 72.83 | dBOhm |
| -3 dB edge, 10 MHz mode | 7.76 | 9.65 | 12.03 | MHz |
| -3 dB edge, 20 MHz mode | 15.37 | 19.31 | 24.09 | MHz |
| -3 dB edge, 40 MHz mode | 31.74 | 38.77 | 48.16 | MHz |
| OTA open-loop gain at 10 MHz, 10 MHz mode | 36.51 | 38.56 | 40.74 | dB |
| loop phase margin, worst mode | 57.6 | 61.1 | 61.6 | deg |
| HD3 at 600 mVpp, tone at 0.19 of the mode, worst mode | -79.4 | -76.5 | -72.0 | dBc |
| input noise current at 5 MHz, worst of codes and modes | 3.65 | 4.32 | 4.86 | pA/rtHz |
| supply power while receiving | 1.85 | 2.10 | 2.34 | mW |
| residual offset after trim, worst of 8 samples x 3 trims | 3.93 | 4.86 | 4.86 | mV |
| trim time from reset release | 1.353 | 1.353 | 1.354 | us |
| start-up after a 1 us supply ramp, Ccm 40 pF | 0.57 | 0.68 | 0.80 | us |

## 2. Pins

The analog channel britia_ana has the following pins. The levels are those
of the channel at its operating point over the four corners, from the bias
bench (`make corners` of 2026-12-21 02:38 UTC,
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
from the whole channel with the OTA core, the offset DAC and the comparator
as extracted from their layouts (capacitance only) and the CMFB, bias and
feedback network as schematics with stated wire estimates. Unless the table
names another run, a figure comes from `make corners` of 2026-12-21 02:38
UTC (tables in `runs/`, one a bench, nominal devices), the model row
included (`runs/model.md`). Mismatch rows come from `tclsh scripts/corners.tcl -jobs
8 -samples 8 -out runs/mismatch trim headroom` of 2026-12-21 03:30 UTC (8
fixed seeds at each corner, each sample trimmed three times, as drawn and
with +40 mV and -40 mV planted at the output). The logic rows come from
the CI run named in section 7.

| row | limit | typ | worst (corner) | margin | source |
|---|---|---|---|---|---|
| OTA open-loop gain at 10 MHz, loaded (ol_gain) | >= 30 dB | 38.56 | 36.51 (slow_hot) | 6.51 dB | extracted |
| differential loop phase margin (loop_pm) | >= 55 deg | 61.1 | 57.6 (slow_cold) | 2.6 deg | extracted |
| common-mode loop phase margin, broken at cmc (cm_pm) | >= 55 deg | 67.0 | 63.7 (slow_cold) | 8.7 deg | extracted |
| HD3 at 600 mVpp differential, 1.9 MHz (hd3) | <= -50 dBc | -85.6 | -81.2 (slow_hot) | 31.2 dB | extracted |
| input noise current at 5 MHz, worst of codes 0, 32, 63 (noise) | <= 8 pA/rtHz | 4.32 | 4.86 (slow_hot) | 3.14 pA/rtHz | extracted, .noise estimate |
| supply power at 1.2 V, 27 C (power) | <= 3.6 mW | 2.10 | judged at typ only | 1.50 mW | extracted |
| whole channel, 1 MHz tone after trim (channel_zt) | 70.5 to 73.5 dBOhm | 71.96 | 71.01 (fast_cold), 72.83 (slow_hot) | 0.51 dB, 0.67 dB | extracted |
| start-up after a 1 us supply ramp, Ccm 40 pF (startup) | <= 3 us | 0.68 | 0.80 (slow_hot) | 2.20 us | extracted |
| residual offset after trim, 8 samples x 3 trims (resid_offset) | <= 20 mV | 4.86 | 4.86 (typ, sample 7) | 15.14 mV | extracted, mismatch |
| trim time from reset release (trim_time) | <= 2.5 us | 1.3534 | 1.3535 (fast_cold, sample 2) | 1.15 us | extracted, mismatch |
| DAC reach at the output (dac_span) | >= 80 mV | 96.3 | 86.6 (fast_cold) | 6.6 mV | extracted |
| model against transistors, closed-loop Zt at 5 MHz (model_zt) | <= 0.5 dB | 0.0049 | 0.0071 (fast_cold) | 0.49 dB | model and extracted |
| failed cases of the logic's self-checking bench (logic_bench) | 0 | 0 of 17 | typ only | met | model and RTL |
| unknown outputs after reset, Icarus (logic_reset) | 0 | 0 of 8 | typ only | met | RTL |
| route DRC and antenna violations (flow_violations) | 0 | 0 | typ only | met | routed netlist |
| worst slack, slow Liberty, 5 % derate (flow_slack_slow) | >= 0 ns | 0.306 (hold) | typ only | 0.306 ns | routed netlist |
| worst slack, fast Liberty, 5 % derate (flow_slack_fast) | >= 0 ns | 0.093 (hold) | typ only | 0.093 ns | routed netlist |
| stretch: OTA gain at 10 MHz (ol_gain_stretch) | >= 36 dB | 38.56 | 36.51 (slow_hot) | 0.51 dB | extracted |
| stretch: offset sigma before trim, input-referred (offset_sigma_stretch) | <= 4 mV | 0.45 | 0.47 (slow_cold) | 3.53 mV | extracted, mismatch |

The rows that the drawn cells move most are listed below on the schematics
and on the extractions side by side, in the 10 MHz mode (schematic:
`signoff sim signoff/britia.toml ota_ol loop comp dac span --corner
typ,slow_cold,slow_hot,fast_cold --schematic` of 2026-12-21 03:38 UTC, in
which the DAC and the comparator carry no wiring at all and the CMFB, bias
and feedback network their wire estimates; extracted: `make corners` of
02:38 UTC).

| row | view | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| ol_gain (dB) | schematic | 39.83 | 41.35 | 37.88 | 41.87 |
| | extracted | 38.56 | 39.96 | 36.51 | 40.74 |
| loop_pm (deg) | schematic | 59.1 | 56.1 | 59.4 | 57.7 |
| | extracted | 61.1 | 57.6 | 61.6 | 59.5 |
| comp_delay (ns) | schematic | 3.75 | 3.68 | 5.30 | 2.57 |
| | extracted | 5.95 | 6.22 | 8.73 | 3.95 |
| dac_headroom (mV) | schematic | 127.3 | 101.4 | 62.1 | 158.2 |
| | extracted | 127.4 | 101.1 | 61.9 | 158.3 |
| dac_span (mV) | schematic | 96.31 | 104.72 | 106.18 | 86.62 |
| | extracted | 96.31 | 104.72 | 106.18 | 86.62 |

The OTA's drawn wiring adds about 170 fF to each stage-1 output, which
takes about 1.3 dB of the gain at 10 MHz and, by lowering the crossover,
gives the loop about 2 degrees more margin. The comparator's drawn wiring
(21.1 fF of wiring and coupling on each of sn and rn, and 21.4 fF on each
of xa and xb, by `layout/symmetry.tcl` on its extraction, against the
1.5 fF estimates that the schematic carried before) adds 1.4 to 3.4 ns to
its delay, inside the strobe's 25 ns; the DAC's reach and
headroom are set by currents and levels that its wiring does not move. The mode switches' capacitance on the
summing nodes lowers the feedback
factor and moved the loop's crossover towards the OTA's phase dip, so the
loop margin in the 10 MHz mode fell by about 6 degrees when britia_fb came in
(design notes 70). ngspice has no periodic noise analysis, so the noise row
is an estimate from .noise of the channel at rest.

### 4.2 Margins, loops and start-up

The project adds rows for the margins and loops that the specification
names only by their purpose. Their figures come from the same run of `make
corners`, and the last column from `make crossed` of 2026-12-21 03:13 UTC
(the worst of the 13 crossings in section 4.3). The headroom and local-loop
rows (ota_headroom, cmfb_headroom, out_headroom, s1_cm_pm, ff2_pm) run in
all three modes and show the worst mode, at the corners and the crossings.

| row | limit | typ | worst (corner) | worst crossing |
|---|---|---|---|---|
| OTA signal-path Vds - Vdsat at the channel's point (ota_headroom) | >= 50 mV | 97 | 86 (slow_cold) | 57 (ff_hot_lv_wcs, ML1N) |
| CMFB signal-path Vds - Vdsat at the channel's point (cmfb_headroom) | >= 50 mV | 175 | 99 (slow_hot) | 86 (fs_hot_lv_wcs, XMB2) |
| output devices' Vds - Vdsat at 600 mVpp (out_headroom) | >= 50 mV | 149 | 104 (slow_hot) | 97 (ff_hot_lv_bcs) |
| stage-1 local CMFB loop phase margin (s1_cm_pm) | >= 55 deg | 105 | 104 (fast_cold, 40 MHz mode) | 98 (ss_hot_lv_bcs) |
| FF2 self-bias loop phase margin (ff2_pm) | >= 55 deg | 66.1 | 63.1 (fast_cold) | 62.4 (ss_cold_hv_bcs) |
| start-up after a 1 us ramp, Ccm 400 pF (startup_ccm10) | <= 3 us | 2.20 | 2.54 (slow_cold) | 2.61 (ff_cold_hv_wcs) |
| output CM error after starts from the rails and a ramp (railstart_cm) | <= 50 mV | 8.1 | 9.6 (slow_cold) | 9.7 (sf_cold_lv_wcs) |
| differential output after the same starts (railstart_diff) | <= 100 mV | 1.5 | 1.7 (slow_hot) | 1.7 (fs_hot_lv_wcs) |
| CM ripple while vdd passes 0.9 to 1.14 V, 1 ms ramp (railstart_cm_ripple) | <= 10 mV | < 0.001 | < 0.001 | < 0.001 |
| differential ripple, same window (railstart_diff_ripple) | <= 10 mV | < 0.001 | < 0.001 | < 0.001 |
| CM fall after vdd passes 0.9 V, 1 us ramp (railstart_fast_fall) | <= 50 mV | 0.79 | 0.92 (fast_cold) | 1.24 (ss_hot_lv_bcs) |
| bias mirror ratio error (bias_ratio) | <= 3 % | 0.44 | 0.65 (fast_cold) | 1.08 (ff_hot_lv_wcs) |
| DAC unit and switch Vds - Vdsat (dac_headroom) | >= 50 mV | 127 | 62 (slow_hot) | 53 (ff_hot_lv_wcs) |
| comparator delay, 1 mV of either sign (comp_delay) | <= 25 ns | 5.9 | 8.7 (slow_hot) | 8.7 (ss_hot_lv_bcs) |
| whole channel at typ (channel_typ) | 70.5 to 73.5 dBOhm | 71.96 | typ only | - |
| OTA alone, gain at 10 MHz, drawn core (ota_alone_gain) | >= 30 dB | 38.57 | 36.52 (slow_hot) | - |
| DAC alone, carry step against the mean step, 8 samples (dac_carry_dnl) | +-0.5 LSB | 0.27 | 0.32 (slow_cold, sample 2) | - |
| comparator alone, threshold after a 1 and a 0, 8 samples (comp_offset) | <= 5 mV | 1.52 | 1.68 (slow_hot, sample 1) | - |

The last three rows belong to the drawn cells' own configurations
(`signoff/britia_ota.toml`, `britia_dac.toml`, `britia_comp.toml`). The
OTA-alone row holds the extracted core with the schematics of britia_bias,
britia_cmfb, britia_dac at reset code and britia_comp around it, loaded by
britia_fb in the 10 MHz mode. The DAC-alone row sinks from summing nodes
held at their channel level, its diode fed by britia_bias's schematic, and
takes the step from code 31 to 32 against full scale over 63 for each of 8
mismatch samples at each corner. The comparator-alone row bisects the
threshold to 0.08 mV at 0.6 vdd after a previous decision of each sign,
with clkc from a strobe gate's output stage and q and qb on the logic's
inputs, 8 samples at each corner. Their figures come from `.ci/run` on a clean clone of 92c40a2 (2026-12-21 04:40 to 05:05 UTC, empty HOME, 1498 s on 8 cores). With 8 fixed mismatch seeds at each corner (the mismatch
run above), the OTA's signal path keeps at least 73.9 mV (slow_cold, sample 7), the CMFB's 88.9 mV (slow_hot, sample 7) and the output devices 86.0 mV at 600 mVpp (slow_hot, sample 6). These runs are records, not rows.

### 4.3 Crossed corners

The crossed corners pair fs, sf, ff and ss devices with the other end of
supply or temperature and the passives at the opposite extreme
(`signoff/crossed/britia_crossed.toml`, 13 crossings). They were run once
by `make crossed` of 2026-12-21 03:13 UTC on the short benches in every
mode, with the OTA, the DAC and the comparator extracted. Every row of
those benches held but one: the bandwidth row in the 40 MHz mode reads
1.257 x nominal at ss_hot_lv_bcs, outside its 0.75 to 1.25 window
(1.249 there with the DAC and comparator as schematics, 1.246 before the
OTA's halves were rewired). The miss is listed in signoff/pending until the
40 MHz mode is centred on its own spread. The stretch gain at 10 MHz was
missed by 0.19 dB at sf_hot_lv_bcs (35.82 dB), a crossing that the row does
not name. The margins that shrink most are listed below.

| figure | worst crossing | value |
|---|---|---|
| bandwidth against nominal, 40 MHz mode | ss_hot_lv_bcs | 1.257 (missed) |
| bandwidth against nominal, 40 MHz mode, low end | ff_hot_lv_wcs | 0.788 |
| OTA open-loop gain at 10 MHz | sf_hot_lv_bcs | 35.82 dB |
| HD3 at 600 mVpp, 10 MHz mode | ff_hot_lv_bcs | -72.4 dBc |
| HD3 at 600 mVpp, 40 MHz mode | ff_hot_lv_bcs | -68.9 dBc |
| OTA signal-path headroom | ff_hot_lv_wcs | 57 mV |
| DAC headroom | ff_hot_lv_wcs | 53 mV |
| loop phase margin, 10 MHz mode | fs_cold_lv_wcs | 58.1 deg |
| comparator delay | ss_hot_lv_bcs | 8.7 ns |

The channel, trim, modes and model benches were not run at the crossings,
nor the drawn cells' own rows.

### 4.4 Bandwidth modes

The modes are judged by the project's own rows at the four corners, by the
same run of `make corners` (a row's `at` runs the bench in each mode) and
`make crossed` (section 4.3). The 10 MHz mode's rows are those of section 4.1. HD3 is
read with the tone at 0.19 of the mode (3.8 and 7.6 MHz). The edge is the
closed-loop -3 dB frequency against the mode's nominal 1/(2 pi Rf Cf); each
mode's edge is trimmed at typ to 0.970 of nominal, so the passives' spread
(x0.819 at slow_hot to x1.242 at fast_cold) falls inside the +-25 % window.

| row | limit | mode | typ | slow_cold | slow_hot | fast_cold | worst crossing |
|---|---|---|---|---|---|---|---|
| closed-loop edge against nominal (bandwidth) | 0.75 to 1.25 | 10 | 0.970 | 0.780 | 0.788 | 1.209 | 0.793, 1.208 |
| | | 20 | 0.970 | 0.773 | 0.787 | 1.211 | 0.792, 1.211 |
| | | 40 | 0.974 | 0.799 | 0.798 | 1.210 | 0.788, 1.257 (missed) |
| closed-loop edge | - | 10 | 9.65 MHz | 7.76 | 7.84 | 12.03 | - |
| | | 20 | 19.31 MHz | 15.37 | 15.66 | 24.09 | - |
| | | 40 | 38.77 MHz | 31.79 | 31.74 | 48.16 | - |
| loop phase margin (loop_pm_modes) | >= 55 deg | 20 | 62.2 | 60.4 | 62.8 | 60.6 | 59.5 |
| | | 40 | 64.4 | 65.3 | 66.3 | 61.8 | 61.6 |
| CM loop phase margin (cm_pm_modes) | >= 55 deg | 20 | 72.0 | 69.7 | 71.5 | 73.1 | 69.7 |
| | | 40 | 74.8 | 73.4 | 74.8 | 75.6 | 72.4 |
| HD3 at 600 mVpp (hd3_modes) | <= -50 dBc | 20 | -80.1 | -83.5 | -76.5 | -83.4 | -70.1 |
| | | 40 | -76.5 | -76.9 | -72.0 | -79.4 | -68.9 |
| input noise current at 5 MHz (noise_modes) | <= 8 pA/rtHz | 20 | 4.27 | 3.58 | 4.78 | 3.70 | 5.16 |
| | | 40 | 4.25 | 3.56 | 4.76 | 3.69 | 5.15 |
| supply power (power_modes, judged at typ) | <= 3.6 mW | 20 | 2.12 | 1.85 | 1.92 | 2.34 | - |
| | | 40 | 2.10 | 1.85 | 1.92 | 2.34 | - |
| settling within 2 mV after a mode step, tone present (mode_settle) | <= 1 us | all | 0.073 | 0.092 | 0.090 | 0.059 | not run |
| offset in each mode after the trim, tone present (mode_offset) | <= 20 mV | all | 1.53 | 1.66 | 1.68 | 1.37 | not run |
| model at the 19.9 and 39.8 MHz edges (model_zt_modes) | <= 0.5 dB | 20, 40 | 0.036 | 0.027 | 0.036 | 0.035 | not run |
| stretch: OTA gain at the mode's edge (ota_gain_modes) | >= 30 dB | 20 | 33.3 | 34.4 | 31.1 | 35.7 | 30.9 |
| | | 40 | 27.1 | 28.2 | 24.8 | 29.6 | 24.6 |

The power row reads the hd3 bench's two tone periods at 600 mVpp, whose
channel draws what the trimmed one does (the DAC steers a constant current
and the comparator is idle). At typ in the 10 MHz mode it reads 2.12 mW
against 2.10 mW from the channel bench.

The mode-change bench (`benches/modes.sp`) trims the channel through its
logic with the source's Ccm at 40 pF and no signal, then the channel
receives a 1 MHz tone at 600 mVpp differential while the register's buffers
step the mode 10, 40, 20 and 10 MHz on the tone's peaks, clkc low. A
capacitor switched in at the tone's peak has no voltage across it where it
should hold the output signal, so the output jumps by 133 to 137 mV and
settles within 2 mV in 59 to 92 ns. The settling error is read against the
same phase of the window's own last whole tone period, so the tone itself
is never taken for an error, and the offset is each window's mean over that
period; it is the same in every mode to 0.001 mV. The hold gates keep an
off capacitor free of charge while no signal is present. The bench loses
both figures when the trim did not finish or a window did not settle. The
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
2026-12-21 03:47 UTC, nominal devices, 10 MHz mode).

| trim | codes | residual |
|---|---|---|
| as drawn | 32, 16, 24, 28, 30, 31 | 1.53 mV |
| +40 mV planted | 32, 48, 40, 44, 46, 45, 44 | 1.29 mV |
| -40 mV planted | 32, 16, 24, 20, 18, 19, 18 | 1.77 mV |

On the model with the logic's fixed typical parameters, `make trimsweep` of
2026-12-21 03:39 UTC (`runs/trim_sweep.md`) trimmed 1041 offsets from -130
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
parameters are listed below (`make corners` of 2026-12-21 02:38 UTC,
`runs/model.md`).

| parameter | unit | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| a0, 10 MHz mode | V/V | 229.7 | 331.8 | 196.5 | 269.7 |
| fp1, 10 MHz mode | MHz | 4.230 | 3.452 | 4.083 | 4.500 |
| fp2, 10 MHz mode | MHz | 22.89 | 19.30 | 17.75 | 30.53 |
| fz, 10 MHz mode | MHz | 184.9 | 95.4 | 125.3 | 259.5 |
| cin, 10 MHz mode | pF | 2.776 | 2.821 | 2.466 | 3.221 |
| cc, 10 MHz mode | fF | 79.8 | 80.3 | 85.4 | 72.9 |
| cf, 10 MHz mode | pF | 8.143 | 8.942 | 8.956 | 7.329 |
| rsw, 10 MHz mode | Ohm | 22.2 | 111.4 | 43.3 | 12.9 |
| a0, 20 MHz mode | V/V | 229.8 | 332.3 | 197.2 | 268.8 |
| fp1, 20 MHz mode | MHz | 4.520 | 3.627 | 4.342 | 4.844 |
| fp2, 20 MHz mode | MHz | 37.77 | 34.10 | 29.98 | 49.13 |
| fz, 20 MHz mode | MHz | 206.8 | 148.6 | 152.2 | 278.9 |
| cin, 20 MHz mode | pF | 1.942 | 1.949 | 1.767 | 2.203 |
| cc, 20 MHz mode | fF | 89.6 | 89.2 | 94.1 | 83.7 |
| cf, 20 MHz mode | pF | 4.085 | 4.461 | 4.489 | 3.677 |
| rsw, 20 MHz mode | Ohm | 28.1 | 141.6 | 55.2 | 16.3 |
| a0, 40 MHz mode | V/V | 229.9 | 331.0 | 197.5 | 268.6 |
| fp1, 40 MHz mode | MHz | 4.643 | 3.769 | 4.454 | 4.997 |
| fp2, 40 MHz mode | MHz | 59.68 | 54.97 | 49.22 | 74.84 |
| fz, 40 MHz mode | MHz | 253.2 | 252.8 | 214.1 | 315.6 |
| cin, 40 MHz mode | pF | 1.433 | 1.451 | 1.357 | 1.560 |
| cc, 40 MHz mode | fF | 99.5 | 97.8 | 103.2 | 94.9 |
| cf, 40 MHz mode | pF | 2.108 | 2.317 | 2.318 | 1.897 |
| rsw, 40 MHz mode | Ohm | 0.0 | 0.0 | 0.0 | 0.0 |
| a3 | 1/V^2 | 0.1116 | 0.0222 | 0.1516 | 0.0881 |
| vos | uV | -0.026 | -0.016 | -0.050 | -0.011 |
| vcm | V | 0.7118 | 0.6743 | 0.6750 | 0.7484 |
| rf | Ohm | 1999.2 | 2177.1 | 2217.9 | 1788.1 |
| iu | uA | 0.7746 | 0.7708 | 0.7723 | 0.7769 |
| idd | mA | 1.759 | 1.614 | 1.672 | 1.846 |
| Zt at 5 MHz, 10 MHz mode, transistors | Ohm | 3536.5 | 3650.9 | 3722.7 | 3292.7 |
| Zt at 5 MHz, 10 MHz mode, model | Ohm | 3534.5 | 3649.8 | 3721.8 | 3290.0 |
| zt_err_db (5 MHz) | dB | 0.0049 | 0.0026 | 0.0023 | 0.0071 |
| Zt at 19.9 MHz, 20 MHz mode, transistors | Ohm | 2777.9 | 2671.3 | 2744.6 | 2748.5 |
| Zt at 19.9 MHz, 20 MHz mode, model | Ohm | 2774.2 | 2666.9 | 2740.9 | 2745.2 |
| Zt at 39.8 MHz, 40 MHz mode, transistors | Ohm | 2784.2 | 2725.3 | 2777.2 | 2744.6 |
| Zt at 39.8 MHz, 40 MHz mode, model | Ohm | 2772.8 | 2717.0 | 2765.8 | 2733.4 |
| zt_modes_err_db (worse of the two edges) | dB | 0.0357 | 0.0266 | 0.0358 | 0.0353 |
| HD3 at 600 mVpp, transistors | dBc | -85.63 | -101.48 | -81.16 | -89.75 |
| HD3 at 600 mVpp, model | dBc | -85.61 | -101.57 | -81.07 | -89.77 |

vos is near zero because the runs use nominal devices, and the reset code's
own -1.5 mV is carried by the DAC term. rsw is zero in the 40 MHz mode,
where only the fixed capacitor is in the loop. The transistors' HD3 at
slow_cold, -101.5 dBc, lies 11.7 dB or more below the other corners. The switches
carry the most resistance there, and a cancellation between their
distortion and the OTA's is the likely cause, which no run has isolated, so
the model's a3 and the IIP3 at slow_cold stand only for this design as it is.

The model carries the two-tone in-band IIP3 record in the 10 MHz mode
(`make iip3` of 2026-12-21 03:37 UTC, `runs/iip3.md`). Two equal tones at 1.8
and 2.0 MHz drive the closed channel with the bench's source and load, and
the intercept is extrapolated from the lowest step whose slopes are 1 and 3
within 0.2. The dBm-equivalent is the power of one tone's differential
current in the source's 2 kOhm differential resistance.

| corner | IIP3, uA peak per tone | dBm-equivalent |
|---|---|---|
| typ | 7328 | 17.3 |
| slow_cold | 17122 | 24.7 |
| slow_hot | 5133 | 14.2 |
| fast_cold | 10308 | 20.3 |

Note that these intercepts lie about 45 dB above the largest step and far
beyond the channel's swing. They extrapolate the model's cubic only.
`make hd3sweep` of 2026-12-21 03:39 UTC (`runs/hd3_sweep.md`) records the
model's HD3 against output amplitude at typ, from -117 dBc at 0.1 Vpp to
-73 dBc at 1.2 Vpp, with -85.62 dBc at 600 mVpp against the transistors'
-85.63 dBc.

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
cases, from `.ci/run` on a clean clone of 92c40a2 (2026-12-21 04:40 to 05:05 UTC, empty HOME, 1498 s on 8 cores).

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
are listed below with their sizes and own rows (`.ci/run` on a clean clone of 92c40a2 (2026-12-21 04:40 to 05:05 UTC, empty HOME, 1498 s on 8 cores)).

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

The curves are made by `make plots` of 2026-12-21 03:41 to 03:47 UTC from
the benches' own output, with the OTA core, the DAC and the comparator
extracted.

![OTA open-loop gain and phase at the four corners](ota_gain.png)

At 10 MHz the OTA's loaded gain in the 10 MHz mode is 38.56, 39.96, 36.51
and 40.74 dB at typ, slow_cold, slow_hot and fast_cold.

![Closed-loop transimpedance at the four corners](channel_zt.png)

In the 10 MHz mode the channel's transimpedance at 5 MHz is 70.97, 71.25,
71.42 and 70.35 dBOhm at the same corners, and its -3 dB edge lies at 9.64,
7.76, 7.84 and 12.03 MHz.

![Closed-loop transimpedance in the three modes at typ](modes_zt.png)

At typ the three modes give 71.96, 71.99 and 72.00 dBOhm at 1 MHz and
their -3 dB edges at 9.64, 19.30 and 38.75 MHz, 0.970, 0.970 and 0.974 of
each mode's nominal edge. The shoulder near 200 MHz is the loop's crossover.

![Offset trim at typ](trim.png)

The trim at typ runs three times, as drawn and with +40 mV and -40 mV
planted, each release 0.3 us after its reset, and done rises 1.3532 to
1.3533 us after each release.

![Two-tone IIP3 of the model](iip3.png)

The model's fundamental and third-order product at each corner rise with
slopes of 1 and 3 towards the intercepts of section 6.
