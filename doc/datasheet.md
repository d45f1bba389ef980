# britia: self-calibrating baseband TIA channel, IHP SG13G2

## 1. Description

britia is one differential channel of a baseband transimpedance amplifier
for the receive chain of a 2.4 GHz direct-conversion radio. It takes the
current of a current-mode passive mixer at its summing nodes and delivers a
differential voltage across a 10 MHz baseband, with 4 kOhm of differential
transimpedance (72.0 dBOhm) and a feedback pole near 10 MHz. At power-up a
successive-approximation loop cancels the output offset. The Q channel is a
copy of this one.

The channel is built from five transistor-level cells on IHP SG13G2 (sg13_lv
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
- britia_sar, the SystemVerilog trim logic.

Each side closes its loop through 2 kOhm of rppd in parallel with 8 pF of
cap_cmim from the summing node to its own output.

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

## 2. Pins

The analog channel britia_ana has the following pins.

| pin | direction | function |
|---|---|---|
| vdd | supply | 1.14 to 1.26 V |
| vss | supply | ground, substrate |
| iref | input | 10 uA reference current, fed into the pin from vdd |
| inp, inn | input | summing nodes, mixer current in; inp is the inverting input for outp |
| outp, outn | output | differential output, common mode at vcm = 0.6 vdd |
| d5 to d0 | input | offset DAC code, 0/vdd levels; raising the code lowers v(outp) - v(outn) |
| clkc | input | comparator strobe, decides on its rising edge |
| q, qb | output | comparator decision, q high when v(outp) > v(outn) at the strobe |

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
| source, each side | 1 kOhm in parallel with 2 pF |
| load, each side | 0.5 pF |

The corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.14 V, -40 C, rppd and
cap_cmim +10 %), slow_hot (ss, 1.14 V, 85 C, +10 %) and fast_cold (ff,
1.26 V, -40 C, -10 %). Thirteen crossed corners (fs, sf, ff and ss devices at
the other end of supply or temperature, with the passives at the opposite
extreme) were run once outside CI, as section 4.3 states.

## 4. Electrical characteristics

### 4.1 The specification's rows

The table holds every row of the specification with its limit, its value at
typ, its worst value over the four corners with that corner, and the margin
to the limit. Transistor figures come from the whole channel with the OTA
core as extracted from its layout (capacitance only) and the CMFB, bias,
DAC and comparator as schematics. Unless the table names another run, a
figure comes from `make corners` of 2026-12-20 15:06 UTC (tables in `runs/`,
one a bench, nominal devices), the model row included (`runs/model.md`).
Mismatch rows come from `tclsh scripts/corners.tcl -jobs 8 -samples 8 -out
runs/mismatch trim headroom` of 2026-12-20 15:13 UTC (8 fixed seeds at each
corner, each sample trimmed three times, as drawn and with +40 mV and -40 mV
planted at the output). The logic rows come from `signoff sim
signoff/britia.toml logic reset flow --corner typ --samples 0` of 2026-12-20,
and `.ci/run` on a clean clone of 2026-12-20 15:28 UTC gave the same figures.

| row | limit | typ | worst (corner) | margin | source |
|---|---|---|---|---|---|
| OTA open-loop gain at 10 MHz, loaded (ol_gain) | >= 30 dB | 38.79 | 36.80 (slow_hot) | 6.80 dB | extracted |
| differential loop phase margin (loop_pm) | >= 55 deg | 67.0 | 64.9 (fast_cold) | 9.9 deg | extracted |
| common-mode loop phase margin, broken at cmc (cm_pm) | >= 55 deg | 66.6 | 63.2 (slow_cold) | 8.2 deg | extracted |
| HD3 at 600 mVpp differential, 1.9 MHz (hd3) | <= -50 dBc | -84.7 | -79.5 (slow_hot) | 29.5 dB | extracted |
| input noise current at 5 MHz, worst of codes 0, 32, 63 (noise) | <= 8 pA/rtHz | 4.32 | 4.83 (slow_hot) | 3.17 pA/rtHz | extracted, .noise estimate |
| supply power at 1.2 V, 27 C (power) | <= 3.6 mW | 2.11 | judged at typ only | 1.49 mW | extracted |
| whole channel, 1 MHz tone after trim (channel_zt) | 70.5 to 73.5 dBOhm | 71.96 | 71.01 (fast_cold), 72.84 (slow_hot) | 0.51 dB, 0.66 dB | extracted |
| start-up after a 1 us supply ramp (startup) | <= 3 us | 1.83 | 2.12 (slow_cold) | 0.88 us | extracted |
| residual offset after trim, 8 samples x 3 trims (resid_offset) | <= 20 mV | 3.62 | 4.30 (slow_cold, sample 1) | 15.70 mV | extracted, mismatch |
| trim time from reset release (trim_time) | <= 2.5 us | 1.3532 | 1.3535 (slow_hot, sample 1) | 1.15 us | extracted, mismatch |
| DAC reach at the output (dac_span) | >= 80 mV | 96.3 | 86.6 (fast_cold) | 6.6 mV | extracted |
| model against transistors, closed-loop Zt at 5 MHz (model_zt) | <= 0.5 dB | 0.0105 | 0.0183 (slow_hot) | 0.48 dB | model and extracted |
| failed cases of the logic's self-checking bench (logic_bench) | 0 | 0 of 15 | typ only | met | model and RTL |
| unknown outputs after reset, Icarus (logic_reset) | 0 | 0 of 8 | typ only | met | RTL |
| route DRC and antenna violations (flow_violations) | 0 | 0 | typ only | met | routed netlist |
| worst slack, slow Liberty, 5 % derate (flow_slack_slow) | >= 0 ns | 0.306 (hold) | typ only | 0.306 ns | routed netlist |
| worst slack, fast Liberty, 5 % derate (flow_slack_fast) | >= 0 ns | 0.093 (hold) | typ only | 0.093 ns | routed netlist |
| stretch: OTA gain at 10 MHz (ol_gain_stretch) | >= 36 dB | 38.79 | 36.80 (slow_hot) | 0.80 dB | extracted |
| stretch: offset sigma before trim, input-referred (offset_sigma_stretch) | <= 4 mV | 0.78 | 0.80 (slow_hot) | 3.20 mV | extracted, mismatch |

The drawn wiring adds about 170 fF to each stage-1 output and takes 1.2 dB
of the gain at 10 MHz (38.03 dB on the schematic at slow_hot, `signoff sim
signoff/britia.toml ota_ol --corner slow_hot --schematic`). The stretch gain
is met on the extracted core because ib1 runs at 24 uA. ngspice has no
periodic noise analysis, so the noise row is an estimate from .noise of the
channel at rest.

### 4.2 Margins, loops and start-up

The project adds rows for the margins and loops that the specification
names only by their purpose. Their figures come from the same run of `make
corners`, and the last column from `make crossed` of 2026-12-20 15:21 UTC
(the worst of the 13 crossings in section 4.3).

| row | limit | typ | worst (corner) | worst crossing |
|---|---|---|---|---|
| OTA signal-path Vds - Vdsat at the channel's point (ota_headroom) | >= 50 mV | 95 | 92 (slow_hot) | 58 (ff_hot_lv_wcs) |
| output devices' Vds - Vdsat at 600 mVpp (out_headroom) | >= 50 mV | 135 | 88 (slow_hot) | 80 (fs_hot_lv_bcs) |
| stage-1 local CMFB loop phase margin (s1_cm_pm) | >= 55 deg | 105 | 105 (fast_cold) | 99 (ss_hot_lv_bcs) |
| FF2 self-bias loop phase margin (ff2_pm) | >= 55 deg | 65.9 | 63.1 (fast_cold) | 62.3 (ss_cold_hv_bcs) |
| output CM error after starts from the rails and a ramp (railstart_cm) | <= 50 mV | 6.1 | 7.9 (slow_hot) | 11.1 (ff_hot_lv_wcs) |
| differential output after the same starts (railstart_diff) | <= 100 mV | 1.5 | 1.7 (slow_hot) | 1.7 (fs_hot_lv_wcs) |
| CM ripple while vdd passes 0.9 to 1.14 V, 1 ms ramp (railstart_cm_ripple) | <= 10 mV | < 0.001 | < 0.001 | < 0.001 |
| differential ripple, same window (railstart_diff_ripple) | <= 10 mV | < 0.001 | < 0.001 | < 0.001 |
| CM fall after vdd passes 0.9 V, 1 us ramp (railstart_fast_fall) | <= 50 mV | 0.0 | 3.6 (slow_cold) | 10.7 (ff_cold_hv_wcs) |
| bias mirror ratio error (bias_ratio) | <= 3 % | 0.44 | 0.65 (fast_cold) | 1.08 (ff_hot_lv_wcs) |
| DAC unit and switch Vds - Vdsat (dac_headroom) | >= 50 mV | 128 | 78 (slow_hot) | 55 (ff_hot_lv_wcs) |
| comparator delay, 1 mV of either sign (comp_delay) | <= 25 ns | 3.7 | 5.4 (slow_hot) | 5.3 (ss_hot_lv_bcs) |
| whole channel at typ (channel_typ) | 70.5 to 73.5 dBOhm | 71.96 | typ only | - |

With 8 fixed mismatch seeds at each corner (the mismatch run above), the
OTA's signal path keeps at least 84.6 mV (slow_hot, sample 4) and the output
devices 73.9 mV (slow_hot, sample 8). These runs are records, not rows.

### 4.3 Crossed corners

The crossed corners pair fs, sf, ff and ss devices with the other end of
supply or temperature and the passives at the opposite extreme
(`signoff/crossed/britia_crossed.toml`, 13 crossings). They were run once
by `make crossed` of 2026-12-20 15:21 UTC on the blocks' short benches, and every row
of those benches held. The margins that shrink most are listed below.

| figure | worst crossing | value |
|---|---|---|
| OTA open-loop gain at 10 MHz | sf_hot_lv_bcs | 36.02 dB |
| HD3 at 600 mVpp | ff_hot_lv_bcs | -71.9 dBc |
| OTA signal-path headroom | ff_hot_lv_wcs | 58 mV |
| DAC headroom | ff_hot_lv_wcs | 55 mV |

The channel and trim benches were not run at the crossings.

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
2026-12-20, nominal devices).

| trim | codes | residual |
|---|---|---|
| as drawn | 32, 16, 24, 28, 30, 31 | 1.53 mV |
| +40 mV planted | 32, 48, 40, 44, 46, 45, 44 | 1.30 mV |
| -40 mV planted | 32, 16, 24, 20, 18, 19, 18 | 1.75 mV |

On the model with the logic's fixed typical parameters, `make trimsweep` of
2026-12-20 14:13 UTC (`runs/trim_sweep.md`) trimmed 1041 offsets from -130
to +130 mV in 0.25 mV steps with no failure. The largest residual inside the
reach was 3.04 mV, and two offsets exactly on a code boundary (+-38.50 mV)
took the neighbouring code, which is listed there as a tie.

## 6. Verilog-A model

`model/britia_ana.va` is a behavioural model of britia_ana with the same
pins, compiled by OpenVAF (`make model`). It is continuous in time, so it
runs in any ngspice transient beside the transistors. The OTA is a
differential gain a0 with poles fp1 and fp2 and the feedforward zero fz,
followed by a tanh whose cubic term is a3, driving the outputs at vcm
through ro. An input-referred offset gives the output offset vos with the
source rsrc. Rf and Cf are inside the model as in the subcircuit, and the
DAC sinks Iu (63 - code) from inp and Iu code from inn. The comparator is a
continuous sign: q = vdd (1 + tanh((v(outp, outn) - vcos) / vtc)) / 2, with
clkc ignored. The supply draws idd.

The model bench (`benches/model.tcl`) takes every parameter from the
corner's block runs on the transistors. A weighted least-squares fit of the
OTA's loaded open-loop response gives a0, fp1, fp2 and fz. The closed
channel at the reset code gives vos and vcm, codes 0 and 63 give Iu, and
separate runs give Rf and Cf as drawn. a3 is set by one model run so that
the model's HD3 at 600 mVpp equals the transistors'. The bench then runs
the model and the transistors in the same closed channel and prints the
error on transimpedance at 5 MHz. The fitted parameters are listed below
(`make corners` of 2026-12-20 15:06 UTC, `runs/model.md`).

| parameter | unit | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| a0 | V/V | 231.3 | 332.6 | 198.2 | 271.0 |
| fp1 | MHz | 4.256 | 3.526 | 4.069 | 4.564 |
| fp2 | MHz | 25.83 | 22.82 | 20.97 | 33.21 |
| fz | MHz | 261.7 | 262.6 | 221.6 | 325.5 |
| a3 | 1/V^2 | 0.1276 | 0.1105 | 0.1881 | 0.0965 |
| vos | uV | -0.021 | -0.017 | -0.058 | -0.008 |
| vcm | V | 0.7260 | 0.6865 | 0.6918 | 0.7603 |
| cin | pF | 0.936 | 0.950 | 0.914 | 0.975 |
| rf | Ohm | 1999.2 | 2177.2 | 2217.9 | 1788.1 |
| cf | pF | 8.005 | 8.803 | 8.806 | 7.204 |
| iu | uA | 0.7747 | 0.7708 | 0.7723 | 0.7769 |
| idd | mA | 1.767 | 1.621 | 1.689 | 1.823 |
| Zt at 5 MHz, transistors | Ohm | 3556.4 | 3717.0 | 3759.6 | 3303.9 |
| Zt at 5 MHz, model | Ohm | 3560.7 | 3722.9 | 3767.5 | 3305.0 |
| zt_err_db | dB | 0.0105 | 0.0139 | 0.0183 | 0.0030 |
| HD3 at 600 mVpp, transistors | dBc | -84.66 | -87.75 | -79.46 | -89.17 |
| HD3 at 600 mVpp, model | dBc | -84.61 | -87.74 | -79.30 | -89.18 |

vos is near zero because the runs use nominal devices, and the reset code's
own -1.5 mV is carried by the DAC term. cin is read at 1 GHz, above the
OTA's unity gain, because below it the input admittance carries the Miller
image of the couplings to the outputs.

The model carries the two-tone in-band IIP3 record (`make iip3` of
2026-12-20 15:23 UTC, `runs/iip3.md`). Two equal tones at 1.8 and 2.0 MHz
drive the closed channel with the bench's source and load, and the
intercept is extrapolated from the lowest step whose slopes are 1 and 3
within 0.2. The dBm-equivalent is the power of one tone's differential
current in the source's 2 kOhm differential resistance.

| corner | IIP3, uA peak per tone | dBm-equivalent |
|---|---|---|
| typ | 6880 | 16.8 |
| slow_cold | 7785 | 17.8 |
| slow_hot | 4614 | 13.3 |
| fast_cold | 9889 | 19.9 |

Note that these intercepts lie about 45 dB above the largest step and far
beyond the channel's swing. They extrapolate the model's cubic only.
`make hd3sweep` of 2026-12-20 15:24 UTC (`runs/hd3_sweep.md`) records the
model's HD3 against output amplitude at typ, from -116 dBc at 0.1 Vpp to
-72 dBc at 1.2 Vpp, with -84.62 dBc at 600 mVpp against the transistors'
-84.66 dBc.

## 7. Trim logic and its flow

The trim logic `rtl/britia_sar.sv` is synthesisable SystemVerilog. It runs in
every transistor bench through d_cosim and Verilator, and is signed off by
three benches, each run once because no transistor corner bears on them. The
self-checking bench runs the logic around the Verilog-A model with fixed
typical parameters in 15 cases: 11 offsets from -150 to +150 mV across and
beyond the DAC's reach, a comparator threshold of either sign, a reset in
mid-trim and a reset after done. Each case is checked against the code that
the model's own step predicts and against done's edge. The reset test runs in
Icarus with every input unknown before reset and checks each output bit on
its own. The flow script `scripts/flow.tcl` takes the logic through the
kit's stock OpenROAD flow at a 10 MHz clock with the slow and fast Liberty
corners, then times the final database one corner at a time with a 5 %
derate. The strobe clkc is timed as a generated clock on its port.

The figures below come from `signoff sim signoff/britia.toml logic reset
flow --corner typ --samples 0` of 2026-12-20.

| figure | value |
|---|---|
| failed cases of the logic bench | 0 of 15 |
| unknown outputs after reset | 0 of 8 |
| route DRC and antenna violations | 0 |
| worst slack, slow Liberty, 5 % derate | 0.306 ns (hold, reset synchroniser) |
| worst slack, fast Liberty, 5 % derate | 0.093 ns (hold, strobe gate's enable) |
| worst setup slack, slow and fast | 9.0 ns and 9.6 ns |
| cells, fillers excluded | 79 |
| cell area | 1317 um^2 (35 % utilisation) |

## 8. Layout

The OTA core is drawn by `layout/britia_ota.tcl` in Magic from the kit's
device generators. Each matched group (input pair, cascodes, loads, gm2, cmc
devices, FF1 and FF2) sits in a row of its own in common centroid with
dummies at the ends. The coupling and level-shift capacitors and every rppd
chain are mirrored about the axis, each row has a guard ring, and only vss
taps the substrate. The core measures 63.4 um x 331.8 um (21037 um^2) and is
clean in DRC and LVS (`signoff run signoff/britia_ota.toml` of 2026-12-20).
The channel's benches simulate its extraction (capacitance only, equal
fingers merged into copies by `layout/reduce.tcl`). The other four cells are
not drawn yet, and the trim logic's routed layout is made by the flow.

![The OTA core as drawn](britia_ota_layout.png)

The views of the design are listed below.

| view | where | made by |
|---|---|---|
| SPICE | spice/*.spice | hand-written |
| extracted OTA core | build/britia_ota_reduced.spice | `make extracted` |
| GDS of the OTA core | build/britia_ota.gds | `make layout` |
| Verilog-A model | model/britia_ana.va, build/britia_ana.osdi | `make model` |
| RTL | rtl/britia_sar.sv | hand-written |
| logic netlist and routed layout | build/flow/results/ihp-sg13g2/britia_sar/base/ | `tclsh scripts/flow.tcl` (ORFS) |

## 9. Typical curves

The curves are made by `make plots` of 2026-12-20 from the benches' own
output, with the OTA core extracted.

![OTA open-loop gain and phase at the four corners](ota_gain.png)

At 10 MHz the OTA's loaded gain is 38.79, 40.35, 36.80 and 40.93 dB at typ,
slow_cold, slow_hot and fast_cold.

![Closed-loop transimpedance at the four corners](channel_zt.png)

The channel's transimpedance at 5 MHz is 71.02, 71.40, 71.50 and 70.38 dBOhm
at the same corners, and its -3 dB edge lies at 9.91, 8.26, 8.12 and
12.31 MHz.

![Offset trim at typ](trim.png)

The trim at typ runs three times, as drawn and with +40 mV and -40 mV
planted, and done rises 1.3532 us after each release.

![Two-tone IIP3 of the model](iip3.png)

The model's fundamental and third-order product at each corner rise with
slopes of 1 and 3 towards the intercepts of section 6.
