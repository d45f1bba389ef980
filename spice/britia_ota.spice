* ----------------------------------------------------------------------------
* britia_ota.spice: dual-feedforward two-stage OTA, no Miller capacitor
* ----------------------------------------------------------------------------
* Yun et al., "A 2.4/5 GHz dual-band low-noise and highly linear receiver with
* a new power-efficient feedforward OPAMP for WiFi-6", section II, Version 4,
* eq. 14-17. outp = -A (v(inp) - v(inn)).
*
* Stage 1 is an NMOS pair M1 with NMOS cascodes MC1 and PMOS loads ML1. Each
* stage-1 output reaches its gm2 gate (g2p, g2n) through a level shift: rppd
* RB with cap_cmim CB across it, and a degenerated sink MS that pulls the gate
* 0.12 to 0.17 V below the output. The loads' gates sit on s1cm, the midpoint of
* rppd between the two gm2 gates (local CMFB: a diode for the common mode, a
* current source for the difference). Loads and gm2 see the same Vsg, so the
* gm2 current stays a ratio of the tail, while the stage-1 outputs sit high
* enough for the NMOS stack below them.
* Stage 2 (Version 3, FF1 merged) is PMOS gm2 M2 against NMOS MF1, whose gate
* is driven from the input through CAC1 (gmFF1) and biased from ib2 (DR-1).
* PMOS MC at each output, gate cmc, is the DC-coupled device of the global CM
* loop. FF2 is a current-reuse inverter MF2N/MF2P behind CAC2, its NMOS gate
* biased from ibff and its PMOS gate tied to its own output through rppd.
*
* Headroom (DR-5, R-1). The pair sits at vin_cm, below the outputs' common
* mode by the DAC's sunk current over Rf, so the tail node is vin_cm - Vgs1.
* Between it and vdd the pair, cascode and load each need Vdsat + 50 mV; the
* loads' Vsd is their Vsg less
* the shift. Where the stack is tightest (1.14 V, 85 C, fast NMOS) the tail
* node is highest, so the shift is set by a Vgs difference over rppd (the
* ratio RB/RS holds it against the rppd corners), and the pair's Vds by the
* replica MK at five times the pair's density plus 6 uA in one rppd segment.
* Node voltages, branch currents, margins and loop figures at every corner
* are the headroom, s1loop, ff2loop, ota_ol, loop and cmloop benches' own
* (tables in runs/ and in the datasheet).
.subckt britia_ota vdd vss inp inn outp outn cmc ib1 ib2 ibff

* ---- bias diodes ------------------------------------------------------------
XMB1   ib1   ib1   vss   vss  sg13_lv_nmos  w=4u    l=0.5u  ng=1
*   24 uA: tail (x15), cascode string (x0.5), shift sinks
XMB2   ib2   ib2   vss   vss  sg13_lv_nmos  w=4u    l=0.5u  ng=1
*   20 uA: FF1 loads (x20), reached through XRF1P/N
XMBF   ibff  ibff  vss   vss  sg13_lv_nmos  w=2u    l=0.3u  ng=1
*   10 uA: FF2 NMOS (x10); l=0.3u like MF2N so the ratio holds

* ---- stage 1 ----------------------------------------------------------------
XMT    tail  ib1   vss   vss  sg13_lv_nmos  w=60u   l=0.5u  ng=15
*   360 uA tail: 15 fingers of 4u, the diode's finger (narrow-width effect)
XM1P   c1p   inp   tail  vss  sg13_lv_nmos  w=120u  l=0.5u  ng=12
XM1N   c1n   inn   tail  vss  sg13_lv_nmos  w=120u  l=0.5u  ng=12
*   input pair, separate instances for matching; moderate inversion at
*   about 175 uA; l=0.5u for lower Vdsat and higher gm/Id than l=1u, since the
*   cascode makes up the output resistance
XMC1P  s1p   vcasc c1p   vss  sg13_lv_nmos  w=240u  l=0.5u  ng=24
XMC1N  s1n   vcasc c1n   vss  sg13_lv_nmos  w=240u  l=0.5u  ng=24
*   cascodes: NMOS gm/gds is only 20 to 30 here, so stage 1 needs them for
*   the 10 MHz gain; wide for low Vdsat (their drains add little to s1)

* ---- cascode bias -----------------------------------------------------------
XMBP1  pb    ib1   vss   vss  sg13_lv_nmos  w=2u    l=0.5u  ng=1
*   12 uA from ib1 into the PMOS diode
XMBP2  pb    pb    vdd   vdd  sg13_lv_pmos  w=8u    l=0.5u  ng=2
XMBP3  vcasc pb    vdd   vdd  sg13_lv_pmos  w=4u    l=0.5u  ng=1
*   6 uA into the string: one finger of the diode's two
XRK    vcasc kk    vss        rppd          w=0.5u  l=40u   b=0
*   20.8 kOhm, 125 mV at 6 uA: only part of the pair's Vds, so the rppd
*   corners move it by 12 mV; 40 um, not 48, so the drop stayed at 125 mV
*   when ib1 rose to 24 uA and the cascode keeps its share at fs, 85 C
XMK    kk    kk    tail  vss  sg13_lv_nmos  w=1.5u  l=0.5u  ng=1
*   pair replica at five times the pair's density: vcasc follows vin_cm, and
*   its Vgs excess over the cascode's sets the rest of the pair's Vds

* ---- stage-1 loads and local CMFB -------------------------------------------
XML1P  s1p   s1cm  vdd   vdd  sg13_lv_pmos  w=100u  l=0.5u  ng=10
XML1N  s1n   s1cm  vdd   vdd  sg13_lv_pmos  w=100u  l=0.5u  ng=10
*   loads, separate instances for matching; half of M2 at the same Vsg and l
XRCP_1  g2n     rcp_1   vss rppd  w=0.5u l=48u b=0
XRCP_2  rcp_1   rcp_2   vss rppd  w=0.5u l=48u b=0
XRCP_3  rcp_2   rcp_3   vss rppd  w=0.5u l=48u b=0
XRCP_4  rcp_3   rcp_4   vss rppd  w=0.5u l=48u b=0
XRCP_5  rcp_4   rcp_5   vss rppd  w=0.5u l=48u b=0
XRCP_6  rcp_5   rcp_6   vss rppd  w=0.5u l=48u b=0
XRCP_7  rcp_6   rcp_7   vss rppd  w=0.5u l=48u b=0
XRCP_8  rcp_7   s1cm    vss rppd  w=0.5u l=48u b=0
XRCN_1  g2p     rcn_1   vss rppd  w=0.5u l=48u b=0
XRCN_2  rcn_1   rcn_2   vss rppd  w=0.5u l=48u b=0
XRCN_3  rcn_2   rcn_3   vss rppd  w=0.5u l=48u b=0
XRCN_4  rcn_3   rcn_4   vss rppd  w=0.5u l=48u b=0
XRCN_5  rcn_4   rcn_5   vss rppd  w=0.5u l=48u b=0
XRCN_6  rcn_5   rcn_6   vss rppd  w=0.5u l=48u b=0
XRCN_7  rcn_6   rcn_7   vss rppd  w=0.5u l=48u b=0
XRCN_8  rcn_7   s1cm    vss rppd  w=0.5u l=48u b=0
*   CMFB sense, 200 kOhm a side, large beside ro of the loads; from the gm2
*   gates, so the loads' Vsg is gm2's
XCZP   g2n   s1cm             cap_cmim      w=7u    l=7u
XCZN   g2p   s1cm             cap_cmim      w=7u    l=7u
*   74 fF across each sense resistor: a zero near 11 MHz gives the local
*   CMFB loop its phase margin (R-2). Without it the outputs' common mode
*   rang at about 10 MHz on a 1 us supply ramp (R-5; railstart's fast start)

* ---- level shift to stage 2 -------------------------------------------------
XRBP   s1n   g2p   vss        rppd          w=0.5u  l=48u   b=0
XRBN   s1p   g2n   vss        rppd          w=0.5u  l=48u   b=0
*   25 kOhm DC path of the gm2 gate
XCBP   s1n   g2p              cap_cmim      w=28.5u l=28.5u m=4
XCBN   s1p   g2n              cap_cmim      w=28.5u l=28.5u m=4
*   4.9 pF: about five times the gm2 gate, so little of the stage-1 swing is
*   lost across it at 10 MHz; tau with RB 0.12 us; four 28.5 um units, as
*   the kit's Magic generator draws at most 30 um a side (likewise CAC1, CAC2)
XMSP   g2p   ib1   xsp   vss  sg13_lv_nmos  w=28u   l=0.5u  ng=7
XMSN   g2n   ib1   xsn   vss  sg13_lv_nmos  w=28u   l=0.5u  ng=7
XRSP   xsp   vss   vss        rppd          w=0.5u  l=48u   b=0
XRSN   xsn   vss   vss        rppd          w=0.5u  l=48u   b=0
*   shift sinks: 5 to 7 uA, set by Vgs(ib1 diode) - Vgs(sink, weak
*   inversion) over RS; the shift is that difference times RB/RS, so the rppd
*   corners cancel

* ---- stage 2 with FF1 merged (Version 3) ------------------------------------
XM2P   outp  g2p   vdd   vdd  sg13_lv_pmos  w=200u  l=0.5u  ng=20
XM2N   outn  g2n   vdd   vdd  sg13_lv_pmos  w=200u  l=0.5u  ng=20
*   gm2: twice the load at the same Vsg and l, so its current (about 290 uA)
*   is a ratio of the tail, below MF1's at every corner
XMCP   outp  cmc   vdd   vdd  sg13_lv_pmos  w=60u   l=0.5u  ng=6
XMCN   outn  cmc   vdd   vdd  sg13_lv_pmos  w=60u   l=0.5u  ng=6
*   cmc devices carry MF1 - M2; wide for headroom at the 150 mV peak and for
*   mA of pull-up at start-up when the CMFB drives cmc low
XMF1P  outp  gf1p  vss   vss  sg13_lv_nmos  w=80u   l=0.5u  ng=20
XMF1N  outn  gf1n  vss   vss  sg13_lv_nmos  w=80u   l=0.5u  ng=20
*   FF1 = stage-2 load, 20 x ib2; inp drives the load of outp (inverting,
*   like the two-stage path)
XCA1P  inp   gf1p             cap_cmim      w=25.8u l=25.8u m=2
XCA1N  inn   gf1n             cap_cmim      w=25.8u l=25.8u m=2
*   CAC1 of FF1, 2 pF: about 6 x MF1's gate
XRF1P_1 ib2    rf1p_1  vss rppd  w=0.5u l=48u b=0
XRF1P_2 rf1p_1 gf1p    vss rppd  w=0.5u l=48u b=0
XRF1N_1 ib2    rf1n_1  vss rppd  w=0.5u l=48u b=0
XRF1N_2 rf1n_1 gf1n    vss rppd  w=0.5u l=48u b=0
*   50 kOhm from the ib2 diode: tau about 0.12 us (1.4 MHz)

* ---- FF2: current-reuse inverter behind CAC2 --------------------------------
XMF2NP f2p   gnp   vss   vss  sg13_lv_nmos  w=20u   l=0.3u  ng=10
XMF2NN f2n   gnn   vss   vss  sg13_lv_nmos  w=20u   l=0.3u  ng=10
XMF2PP f2p   gpp   vdd   vdd  sg13_lv_pmos  w=40u   l=0.3u  ng=4
XMF2PN f2n   gpn   vdd   vdd  sg13_lv_pmos  w=40u   l=0.3u  ng=4
*   10 x ibff; l=0.3u for less capacitance on the self-bias loop's nodes,
*   which keeps it more phase (R-3)
XCANP  inp   gnp              cap_cmim      w=25.8u l=25.8u
XCANN  inn   gnn              cap_cmim      w=25.8u l=25.8u
XCAPP  inp   gpp              cap_cmim      w=25.8u l=25.8u
XCAPN  inn   gpn              cap_cmim      w=25.8u l=25.8u
*   CAC1 of FF2, 1 pF each: 5 x the gates
XRNP_1 ibff  rnp_1   vss rppd  w=0.5u l=48u b=0
XRNP_2 rnp_1 gnp     vss rppd  w=0.5u l=48u b=0
XRNN_1 ibff  rnn_1   vss rppd  w=0.5u l=48u b=0
XRNN_2 rnn_1 gnn     vss rppd  w=0.5u l=48u b=0
*   50 kOhm NMOS gate bias from the ibff diode: tau about 0.06 us
XRPP_1  f2p     rpp_1   vss rppd  w=0.5u l=48u b=0
XRPP_2  rpp_1   rpp_2   vss rppd  w=0.5u l=48u b=0
XRPP_3  rpp_2   rpp_3   vss rppd  w=0.5u l=48u b=0
XRPP_4  rpp_3   rpp_4   vss rppd  w=0.5u l=48u b=0
XRPP_5  rpp_4   rpp_5   vss rppd  w=0.5u l=48u b=0
XRPP_6  rpp_5   rpp_6   vss rppd  w=0.5u l=48u b=0
XRPP_7  rpp_6   rpp_7   vss rppd  w=0.5u l=48u b=0
XRPP_8  rpp_7   rpp_8   vss rppd  w=0.5u l=48u b=0
XRPP_9  rpp_8   rpp_9   vss rppd  w=0.5u l=48u b=0
XRPP_10 rpp_9   rpp_10  vss rppd  w=0.5u l=48u b=0
XRPP_11 rpp_10  rpp_11  vss rppd  w=0.5u l=48u b=0
XRPP_12 rpp_11  rpp_12  vss rppd  w=0.5u l=48u b=0
XRPP_13 rpp_12  rpp_13  vss rppd  w=0.5u l=48u b=0
XRPP_14 rpp_13  rpp_14  vss rppd  w=0.5u l=48u b=0
XRPP_15 rpp_14  rpp_15  vss rppd  w=0.5u l=48u b=0
XRPP_16 rpp_15  rpp_16  vss rppd  w=0.5u l=48u b=0
XRPP_17 rpp_16  rpp_17  vss rppd  w=0.5u l=48u b=0
XRPP_18 rpp_17  rpp_18  vss rppd  w=0.5u l=48u b=0
XRPP_19 rpp_18  rpp_19  vss rppd  w=0.5u l=48u b=0
XRPP_20 rpp_19  rpp_20  vss rppd  w=0.5u l=48u b=0
XRPP_21 rpp_20  rpp_21  vss rppd  w=0.5u l=48u b=0
XRPP_22 rpp_21  rpp_22  vss rppd  w=0.5u l=48u b=0
XRPP_23 rpp_22  rpp_23  vss rppd  w=0.5u l=48u b=0
XRPP_24 rpp_23  gpp     vss rppd  w=0.5u l=48u b=0
XRPN_1  f2n     rpn_1   vss rppd  w=0.5u l=48u b=0
XRPN_2  rpn_1   rpn_2   vss rppd  w=0.5u l=48u b=0
XRPN_3  rpn_2   rpn_3   vss rppd  w=0.5u l=48u b=0
XRPN_4  rpn_3   rpn_4   vss rppd  w=0.5u l=48u b=0
XRPN_5  rpn_4   rpn_5   vss rppd  w=0.5u l=48u b=0
XRPN_6  rpn_5   rpn_6   vss rppd  w=0.5u l=48u b=0
XRPN_7  rpn_6   rpn_7   vss rppd  w=0.5u l=48u b=0
XRPN_8  rpn_7   rpn_8   vss rppd  w=0.5u l=48u b=0
XRPN_9  rpn_8   rpn_9   vss rppd  w=0.5u l=48u b=0
XRPN_10 rpn_9   rpn_10  vss rppd  w=0.5u l=48u b=0
XRPN_11 rpn_10  rpn_11  vss rppd  w=0.5u l=48u b=0
XRPN_12 rpn_11  rpn_12  vss rppd  w=0.5u l=48u b=0
XRPN_13 rpn_12  rpn_13  vss rppd  w=0.5u l=48u b=0
XRPN_14 rpn_13  rpn_14  vss rppd  w=0.5u l=48u b=0
XRPN_15 rpn_14  rpn_15  vss rppd  w=0.5u l=48u b=0
XRPN_16 rpn_15  rpn_16  vss rppd  w=0.5u l=48u b=0
XRPN_17 rpn_16  rpn_17  vss rppd  w=0.5u l=48u b=0
XRPN_18 rpn_17  rpn_18  vss rppd  w=0.5u l=48u b=0
XRPN_19 rpn_18  rpn_19  vss rppd  w=0.5u l=48u b=0
XRPN_20 rpn_19  rpn_20  vss rppd  w=0.5u l=48u b=0
XRPN_21 rpn_20  rpn_21  vss rppd  w=0.5u l=48u b=0
XRPN_22 rpn_21  rpn_22  vss rppd  w=0.5u l=48u b=0
XRPN_23 rpn_22  rpn_23  vss rppd  w=0.5u l=48u b=0
XRPN_24 rpn_23  gpn     vss rppd  w=0.5u l=48u b=0
*   600 kOhm DC path of each inverter output to its PMOS gate: the self-bias
*   loop crosses over at 2 to 3 MHz, below the output pole; 50 kOhm put the
*   crossover inside the band with about 40 deg, and it rang at power-up
*   (R-3, R-5). Its closed-loop settling, not the open RC, sets the start-up.
XCA2P  f2p   outp             cap_cmim      w=25.8u l=25.8u m=2
XCA2N  f2n   outn             cap_cmim      w=25.8u l=25.8u m=2
*   CAC2, 2 pF: keeps FF2 off the output at DC (A0 = gm1 Ro1 gm2 Ro2)

.ends britia_ota
