* ----------------------------------------------------------------------------
* britia_fb.spice: feedback network with the bandwidth switches
* ----------------------------------------------------------------------------
* Per side, from the summing node to its own output: Rf, a fixed Cf, and two
* switched capacitors. bw1 bw0 = 0 0 gives 8 pF (10 MHz), 0 1 gives 4 pF
* (20 MHz), 1 x gives 2 pF (40 MHz). Each switch is a transmission gate on
* the summing-node side, where the loop holds the voltage still, so its
* on-resistance does not move with the signal. An off capacitor's
* switch-side plate is tied to its own output by a small gate, so the
* capacitor keeps no charge. Top plates face the outputs, so the bottom
* plates' parasitics load the switch nodes and the summing nodes.
.subckt britia_fb vdd vss inp inn outp outn bw1 bw0

* ---- mode decoding -----------------------------------------------------------
XI2N  en2   bw1   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XI2P  en2   bw1   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
*   en2 = not bw1: the 2 pF branch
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
XC1P  outp  inp              cap_cmim      w=36.5u l=36.5u
*   fixed 2 pF, the 40 MHz mode alone
XC2P  outp  x2p              cap_cmim      w=36.5u l=36.5u
*   switched 2 pF, on while bw1 = 0
XC4P  outp  x4p              cap_cmim      w=51.6u l=51.6u
*   switched 4 pF, on while bw1 = bw0 = 0
XS2PN inp   en2   x2p   vss  sg13_lv_nmos  w=40u   l=0.13u  ng=8
XS2PP inp   en2b  x2p   vdd  sg13_lv_pmos  w=40u   l=0.13u  ng=8
XS4PN inp   en4   x4p   vss  sg13_lv_nmos  w=80u   l=0.13u  ng=16
XS4PP inp   en4b  x4p   vdd  sg13_lv_pmos  w=80u   l=0.13u  ng=16
*   transmission gates: a tenth of the width for a 2 GHz branch zero, so
*   their capacitance on the summing node stays small (first cut)
XH2PN x2p   en2b  outp  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XH2PP x2p   en2   outp  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XH4PN x4p   en4b  outp  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XH4PP x4p   en4   outp  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
*   hold gates: an off capacitor's plates both at the output

* ---- N side ------------------------------------------------------------------
XRFN  inn   outn  vss        rppd          w=2u    l=15.2u  b=0
XC1N  outn  inn              cap_cmim      w=36.5u l=36.5u
XC2N  outn  x2n              cap_cmim      w=36.5u l=36.5u
XC4N  outn  x4n              cap_cmim      w=51.6u l=51.6u
XS2NN inn   en2   x2n   vss  sg13_lv_nmos  w=40u   l=0.13u  ng=8
XS2NP inn   en2b  x2n   vdd  sg13_lv_pmos  w=40u   l=0.13u  ng=8
XS4NN inn   en4   x4n   vss  sg13_lv_nmos  w=80u   l=0.13u  ng=16
XS4NP inn   en4b  x4n   vdd  sg13_lv_pmos  w=80u   l=0.13u  ng=16
XH2NN x2n   en2b  outn  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XH2NP x2n   en2   outn  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XH4NN x4n   en4b  outn  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XH4NP x4n   en4   outn  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
.ends britia_fb
