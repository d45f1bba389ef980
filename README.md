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
| britia_ota | spice/britia_ota.spice | dual-feedforward two-stage OTA, no Miller capacitor: cascoded NMOS stage 1 with a local CMFB, PMOS stage 2 whose NMOS load is feedforward path 1, and a current-reuse inverter behind cap_cmim as feedforward path 2 (Yun et al., "A 2.4/5 GHz dual-band low-noise and highly linear receiver with a new power-efficient feedforward OPAMP for WiFi-6", section II, Version 4) |
| britia_cmfb | spice/britia_cmfb.spice | global CMFB of the outputs, driving the OTA's PMOS cmc devices |
| britia_bias | spice/britia_bias.spice | cascode mirrors from the bench's 10 uA reference, and vcm = 0.6 vdd |
| britia_dac | spice/britia_dac.spice | 6-bit binary-weighted sinking current-steering DAC on the summing nodes, Iu = 0.77 uA |
| britia_comp | spice/britia_comp.spice | StrongARM comparator with an SR latch |
| britia_ana | spice/britia_ana.spice | the channel: the five blocks, Rf and Cf |
| britia_sar | rtl/britia_sar.sv | the trim logic, run in ngspice through d_cosim and Verilator (wrapper rtl/britia_sar_cosim.v) |

## Results

Every figure here is the schematic's (no block is drawn yet; no Verilog-A
model yet). Corner figures are from `make corners` of 2026-12-19, rerun after the CMFB's
tails and mirror were resized for matching (tables in `runs/`, one for each
bench, nominal devices); the mismatch figures are from
the sign-off run `signoff run signoff/britia.toml` of 2026-12-19 (8 fixed
seeds at each of the four corners). Corners: typ (tt, 1.2 V, 27 C), slow_cold
(ss, 1.14 V, -40 C, rppd and cap_cmim +10 %), slow_hot (ss, 1.14 V, 85 C,
+10 %), fast_cold (ff, 1.26 V, -40 C, -10 %).

| row | limit | typ | slow_cold | slow_hot | fast_cold | run |
|---|---|---|---|---|---|---|
| OTA open-loop gain at 10 MHz (ol_gain) | >= 30 dB (stretch 36) | 38.6 | 39.7 | 35.8 | 41.2 | runs/ota_ol.md |
| loop phase margin (loop_pm) | >= 55 deg | 63.1 | 64.4 | 65.0 | 60.8 | runs/loop.md |
| CM loop phase margin, broken at cmc (cm_pm) | >= 55 deg | 73.6 | 71.3 | 72.5 | 74.2 | runs/cmloop.md |
| HD3, 600 mVpp diff., 1.9 MHz (hd3) | <= -50 dBc | -87.1 | -88.9 | -77.7 | -92.5 | runs/hd3.md |
| input noise current at 5 MHz, worst of codes 0/32/63 (noise) | <= 8 pA/rtHz | 4.81 | 4.01 | 5.54 | 4.07 | runs/noise.md |
| supply power (power, judged at typ) | <= 3.6 mW at typ | 2.02 | 1.78 | 1.85 | 2.21 | runs/channel.md |
| whole channel, 1 MHz tone after trim (channel_zt) | 70.5 to 73.5 dBOhm | 71.97 | 72.70 | 72.84 | 71.02 | runs/channel.md |
| start-up after a 1 us ramp (startup) | <= 3 us | 1.81 | 2.14 | 1.99 | 1.65 | runs/channel.md |
| DAC reach (dac_span) | >= 80 mV | 97.3 | 105.0 | 107.5 | 87.3 | runs/span.md |
| output headroom (out_headroom, project row) | >= 50 mV | 117 | 121 | 67 | 172 | runs/hd3.md |
| trim, residual offset, nominal devices | <= 20 mV | 2.08 | 1.79 | 2.24 | 1.93 | runs/trim.md |
| trim time, nominal devices | <= 2.5 us | 1.35 | 1.35 | 1.35 | 1.35 | runs/trim.md |

With mismatch (the sign-off run of 2026-12-19 with the CMFB as now sized, 8 fixed seeds at each corner,
each sample trimmed three times: as drawn, +40 mV and -40 mV planted):

| row | limit | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| residual offset after trim, worst of 8 samples x 3 trims (resid_offset) | <= 20 mV | 3.78 | 3.99 | 3.97 | 4.15 |
| trim time, worst (trim_time) | <= 2.5 us | 1.353 | 1.354 | 1.353 | 1.353 |
| output offset before trim, the 8 samples (printed beside resid_offset) | - | -4.68 to +1.97 mV | -5.27 to +1.81 | -4.76 to +2.34 | -4.60 to +1.61 |
| input-referred offset sigma before trim (offset_sigma_stretch, stretch) | <= 4 mV | 0.65 | - | - | - |

`make test` leaves the whole sign-off table in
build/signoff/britia/spec/table.md; see "Open items" below for what is not
met or not built.

## Commands

    make channel    # the whole channel at typical: ramp, reset, trim, tone; prints its figures
    make test       # tcltest, then signoff run on every configuration in signoff/, then signoff/pending

`make` builds the trim logic's d_cosim library (build/britia_sar_cosim.so,
Verilator through ngspice's vlnggen); `make corners` runs every transistor
bench at the four corners into `runs/`; `make sweep` the channel and trim
benches only.

## Sign-off

The project needs the machine's `signoff` command; it is the project's
sign-off, run whole by `make test` (and so by `.ci/run`). Its last line is the
verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that
failed is listed in `signoff/pending`, which `make test` prints.

## Open items

`signoff/pending` lists every row that is not met or whose part is not built
yet: the Verilog-A model, the logic's self-checking bench, its reset test and
OpenROAD flow, the OTA core's layout, three of the four planted faults (a
second circuit fault that moves a figure of the model, the layout fault and
the logic fault), and the datasheet. One planted circuit fault is in place
(the DAC's MSB pair with its drains exchanged, caught by dac_span).

## Layout of the project

`spice/` cells, `benches/` ngspice decks (and their fixtures tb_lib.spice and
tb_sar.spice), `rtl/` SystemVerilog, `scripts/` Tcl sweeps, `tests/` tcltest
(`tests/cases/` the project's own inputs, `tests/faults/` planted patches),
`signoff/` the configuration, the locked limits and the pending list
(`signoff/crossed/` the crossed corners, run outside CI), `doc/` the design
review record and the design notes, `runs/` recorded corner tables.
