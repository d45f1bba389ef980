* ----------------------------------------------------------------------------
* britia_fb.spice: feedback network with the bandwidth switches
* ----------------------------------------------------------------------------
* Per side, from the summing node to its own output: Rf, a fixed capacitor
* and two switched ones. bw1 bw0 = 0 0 closes both (10 MHz), 0 1 the smaller
* (20 MHz), 1 x neither (40 MHz). Each switch is a transmission gate on the
* summing-node side, where the loop holds the voltage still, so its
* on-resistance does not move with the signal. An off capacitor's
* switch-side plate is tied to its own output by a small gate, so the
* capacitor keeps no charge. Top plates face the outputs, so the bottom
* plates' parasitics load the switch nodes and the summing nodes. Drawn in
* layout/britia_fb.tcl; the extraction carries the wiring, so the cell holds
* devices only.
.subckt britia_fb vdd vss inp inn outp outn bw1 bw0

* ---- mode decoding -----------------------------------------------------------
XI2N  en2   bw1   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XI2P  en2   bw1   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
*   en2 = not bw1: the 2 pF branch. Minimum gates: static levels, each
*   driving only switch gates
XB2N  en2b  en2   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XB2P  en2b  en2   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XO4N1 en4   bw1   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XO4N0 en4   bw0   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XO4P1 o4m   bw1   vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XO4P0 en4   bw0   o4m   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
*   en4 = not (bw1 or bw0): the 4 pF branch; series PMOS twice as wide
XB4N  en4b  en4   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XB4P  en4b  en4   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ---- P side ------------------------------------------------------------------
XRFP  inp   outp  vss        rppd          w=2u    l=15.2u  b=0
*   2 kOhm: 7.6 squares at 260 Ohm/sq plus the heads; 2 um for the 77 uA peak
XC1P  outp  inp              cap_cmim      w=12.42u  l=12.42u   m=9
*   C1's units alone are smaller than the 12.6 um target, by the Cf that
*   the drawn cell adds in the 40 MHz mode (the off switches' coupling
*   across Cf through the hold gates, the MIM fringe, the wiring). The
*   schematic without its wiring reads that mode low by as much.
XC2P  outp  x2p              cap_cmim      w=12.6u   l=12.6u   m=8
XC4P  outp  x4p              cap_cmim      w=12.6u   l=12.6u   m=17
*   units of 0.240 pF (C1's 0.233 pF): 9, 17 and 34 in the 40, 20 and 10
*   MHz modes, so the two sides match by count. The counts put every mode's
*   edge where its spread over the corners and crossings is centred on the
*   +-25 % window: the 10 and 20 MHz edges just under nominal at typ, the
*   40 MHz edge near 0.95, because the OTA's small loop gain at 40 MHz lifts
*   that mode's edge most where the transistors are slow and the passives
*   fast.
XS2PN inp   en2   x2p   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XS2PP inp   en2b  x2p   vdd  sg13_lv_pmos  w=80u   l=0.13u  ng=16
XS4PN inp   en4   x4p   vss  sg13_lv_nmos  w=40u   l=0.13u  ng=8
XS4PP inp   en4b  x4p   vdd  sg13_lv_pmos  w=160u  l=0.13u  ng=32
*   The PMOS carries the gate. At the summing node's 0.63 V at slow_cold
*   the NMOS has 0.51 V of drive against a threshold raised by its body,
*   and a wider one only adds load. The 2 pF gate is half of the 4 pF one,
*   for the same branch zero. Widths from `tclsh scripts/fbsweep.tcl -ratio
*   1,4 20 40 60 80` (runs/fbsweep.md, 2026-12-20 18:42 UTC): the loop
*   keeps 57.9 to 59.5 deg at any width, narrower gates move the slow edges
*   toward the window (0.769 at 20/80 um), wider ones load the summing
*   node (1.18 pF at 80/320 um). At 40/160 um Ron is 207 Ohm at slow_cold,
*   the load 0.65 pF, the slow edges 0.780 of nominal, the margin 58.4 deg.
XH2PN x2p   en2b  outp  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XH2PP x2p   en2   outp  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XH4PN x4p   en4b  outp  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XH4PP x4p   en4   outp  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
*   hold gates: an off capacitor's plates both at the output. Minimum size:
*   they carry only leakage, and their off capacitance loads the switch node

* ---- N side ------------------------------------------------------------------
XRFN  inn   outn  vss        rppd          w=2u    l=15.2u  b=0
XC1N  outn  inn              cap_cmim      w=12.42u  l=12.42u   m=9
XC2N  outn  x2n              cap_cmim      w=12.6u   l=12.6u   m=8
XC4N  outn  x4n              cap_cmim      w=12.6u   l=12.6u   m=17
XS2NN inn   en2   x2n   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XS2NP inn   en2b  x2n   vdd  sg13_lv_pmos  w=80u   l=0.13u  ng=16
XS4NN inn   en4   x4n   vss  sg13_lv_nmos  w=40u   l=0.13u  ng=8
XS4NP inn   en4b  x4n   vdd  sg13_lv_pmos  w=160u  l=0.13u  ng=32
XH2NN x2n   en2b  outn  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XH2NP x2n   en2   outn  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XH4NN x4n   en4b  outn  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XH4NP x4n   en4   outn  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

.ends britia_fb
