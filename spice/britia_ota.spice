* britia_ota: dual-feedforward-compensated two-stage OTA, no Miller capacitor
* (Yun et al., "A 2.4/5 GHz dual-band low-noise and highly linear receiver with a
* new power-efficient feedforward OPAMP for WiFi-6", section II, Version 4,
* eq. 14-17). outp = -A (v(inp) - v(inn)).
*
* Topology
*   Stage 1: NMOS pair M1 (L = 1u) with NMOS cascodes MC1, PMOS loads ML1 whose
*     gates sit on the rppd midpoint of the two stage-1 outputs (local CMFB: the
*     loads are diodes for the common mode, current sources for the difference).
*   Stage 2 (Version 3, FF1 merged): PMOS gm2 (M2, gate on stage 1) against the
*     NMOS load MF1, whose gate is driven from the input through CAC1 (gmFF1),
*     DC-biased from ib2 through 100 kOhm rppd (DR-1). PMOS MC (gate cmc) at
*     each output is the DC-coupled device of the global CM loop.
*   FF2: current-reuse inverter MF2N/MF2P, both gates from the input through
*     CAC1; NMOS biased from ibff through rppd, PMOS gate tied to the inverter's
*     own output through rppd (its DC path); output to the OTA output via CAC2.
*   Each FF gate bias RC: 50 kOhm x (CAC1 + gate), tau about 0.12 us (FF1) and
*     0.06 us (FF2) at typ, high-pass corner 1.4 and 2.8 MHz, near two decades
*     below the zero. 100 kOhm (tau 0.23 us) was tried first: on a 1 us supply
*     ramp the rising input CM lifts every FF gate through CAC1 and the supply
*     current then settled 2.8 us after the ramp began at slow_cold; 50 kOhm
*     settles in 1.9 us.
*
* vcm and input pair (DR-2, DR-5). vcm = 0.6 vdd as planned. The DAC sinks, so
*   vin_cm = vcm - 48 to 53 mV: 0.671 V typ, 0.628 V slow_cold (measured).
*   A PMOS pair cannot work there (Vsg 0.53 V at slow_cold: 0.63 + 0.53 > 1.14),
*   so the pair is NMOS. slow_cold: tail at 0.23 V (Vgs of the pair 0.40 V),
*   stage-1 output CM 0.60 V (vdd - Vsg of the PMOS loads), 0.37 V shared by
*   pair and cascode. Vds - Vdsat measured at the channel's DC point
*   (scratch deck dc.sp):
*              pair   tail   cascode  | output devices at the 150 mV peak
*                                     |   M2     MC     MF1
*   typ         57    187      56     |  171    121    414   mV
*   slow_cold   57    112      97     |  181    125    404   mV
*   slow_hot    39    116       3     |  127     73    354   mV
*   fast_cold   76    258     125     |  219    175    477   mV
*   (transient at 600 mVpp, scratch deck hd3.sp, M2/MC/MF1 at the peaks: slow_hot
*   126/72/355 mV, Vdsat taken from the operating point)
*   The DR-5 rows (pair/tail at slow_cold, outputs at slow_hot) hold >= 50 mV;
*   the cascode at slow_hot (3 mV) and the pair at slow_hot (39 mV) do not: open.
*
* Branch currents per side, uA (scratch deck dc.sp, ideal bias):
*              tail   M2 (gm2)  MC (cmc)  MF1 (FF1)  MF2 (FF2)  OTA+CMFB mA
*   typ         292     282       215       473        114        1.62
*   slow_cold   256     244       230       450        104        1.52
*   slow_hot    280     269       210       455        108        1.56
*   fast_cold   304     296       221       493        122        1.69
*   Stage 2 carries >= 450 uA per side at every corner (>= 4 x 77 uA).
*
* Transconductances, typ (mS): gm1 2.44, gm2 3.56, gmFF1 5.74,
*   gmFF2 = gmn + gmp = 2.48 (slow_hot: 1.99, 3.06, 4.74, 2.08).
*   Zero (eq. 17): wz = wp1 (1 + gm1 Ro1 gm2 / (gmFF1 + gmFF2)). From the
*   stage-1 response in the ota_ol bench (scratch deck zero.sp):
*   gm1 Ro1 = 36.7 dB, Ro1 = 28 kOhm, fp1 = 3.9 MHz (C1 = 1.46 pF), so
*   fz = 3.9 MHz x (1 + 68.5 x 3.56 / 8.22) = 120 MHz typ (105 MHz slow_hot),
*   below the loop's unity-gain frequency: 254 MHz typ, 217 MHz slow_hot.
*
* Measured with britia_cmfb and ideal bias (scratch decks:
* ol.sp, loop.sp, cmloop.sp, hd3.sp, noise.sp; Tian injection for the loops):
*               gain@10MHz  DC     loop UGF/PM     T@5.7MHz  HD3     noise    I
*   typ         38.6 dB    50.1   254 MHz/63.4    34.4 dB   -87.8   4.58 pA  1.62 mA
*   slow_cold   39.7       52.4   286 MHz/64.6    34.9      -89.6   3.75     1.52
*   slow_hot    35.8       48.5   217 MHz/65.3    31.8      -78.8   5.41     1.56
*   fast_cold   41.3       51.4   304 MHz/61.1    37.1      -93.0   3.73     1.69
*   (HD3 in dBc at 600 mVpp differential, 1.9 MHz; noise input-referred at
*   5 MHz with Rf, source resistors noiseless; I = OTA + CMFB incl. bias pins)
*
* Start-up (second design review, case 2): with inputs and outputs at 0 V the pair is
*   off and M2 off; the global CMFB then pulls cmc low and MC (60u/0.5u, mA at
*   full drive) overcomes MF1's 470 uA, lifting the outputs until the pair
*   turns on. At the high rail the CMFB turns MC off and MF1 > M2 pulls the
*   outputs down. Shown from both rails at all four corners and on 1 us and
*   100 us supply ramps (scratch decks su_lo.sp, su_hi.sp, su_1us.sp, su_ramp.sp).
*
* Scratch decks named in this header (*.sp) are the first cut's design runs
* with ideal stand-ins where said, run outside the project and not kept in it.
* The channel's own figures over the corners come from the project's benches
* (make corners, recorded in runs/), and the sign-off's from make test.
.subckt britia_ota vdd vss inp inn outp outn cmc ib1 ib2 ibff
* ---- bias: one NMOS diode on each bias pin (the pin sits at 0.3 to 0.4 V)
XMB1 ib1 ib1 vss vss sg13_lv_nmos w=4u l=0.5u ng=1
*   20 uA reference of the tail (x15) and of the cascode bias (x0.5)
XMB2 ib2 ib2 vss vss sg13_lv_nmos w=4u l=0.5u ng=1
*   20 uA reference of the FF1 loads (x20), reaches MF1 through XRF1P/N
XMBF ibff ibff vss vss sg13_lv_nmos w=2u l=0.5u ng=1
*   10 uA reference of the FF2 NMOS (x10), reaches MF2N through XRNP/N
* ---- stage 1
XMT tail ib1 vss vss sg13_lv_nmos w=60u l=0.5u ng=15
*   300 uA tail: 15 fingers of 4u, the diode's finger (narrow-width effect)
XM1P c1p inp tail vss sg13_lv_nmos w=120u l=1u ng=12
XM1N c1n inn tail vss sg13_lv_nmos w=120u l=1u ng=12
*   input pair, separate instances (matching): moderate inversion at 146 uA
*   (gm/Id 17) keeps Vgs at 0.33 V typ, 0.40 V slow_cold for headroom; L = 1u
*   for ro and offset (area 120 um2); Cgg about 0.7 pF, small beside Cf
XMC1P s1p vcasc c1p vss sg13_lv_nmos w=120u l=0.5u ng=12
XMC1N s1n vcasc c1n vss sg13_lv_nmos w=120u l=0.5u ng=12
*   cascodes: NMOS gm/gds is only 20 to 30 in this kit, so stage 1 needs them
*   to reach 10 MHz gain (without: 34.1 dB typ, with: 38.6 dB)
XMBP1 pb ib1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1
*   10 uA from ib1 into the PMOS diode
XMBP2 pb pb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XMBP3 vcasc pb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
*   10 uA into the cascode bias string
XRK vcasc kk vss rppd w=0.5u l=42.3u b=0
*   22 kOhm: about 0.2 V above the replica, the pair's Vds
XMK kk kk tail vss sg13_lv_nmos w=8u l=1u ng=1
*   replica of the pair at 10 uA (120u x 10/146): vcasc tracks vin_cm
XML1P s1p s1cm vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10
XML1N s1n s1cm vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10
*   stage-1 loads, separate instances (matching); wide so Vsg is low and the
*   stage-1 output CM (0.72 V typ, 0.60 V slow_cold) leaves room for the cascode
XRCP_1 s1p rcp_1 vss rppd w=0.5u l=48u b=0
XRCP_2 rcp_1 rcp_2 vss rppd w=0.5u l=48u b=0
XRCP_3 rcp_2 rcp_3 vss rppd w=0.5u l=48u b=0
XRCP_4 rcp_3 rcp_4 vss rppd w=0.5u l=48u b=0
XRCP_5 rcp_4 rcp_5 vss rppd w=0.5u l=48u b=0
XRCP_6 rcp_5 rcp_6 vss rppd w=0.5u l=48u b=0
XRCP_7 rcp_6 rcp_7 vss rppd w=0.5u l=48u b=0
XRCP_8 rcp_7 s1cm vss rppd w=0.5u l=48u b=0
XRCN_1 s1n rcn_1 vss rppd w=0.5u l=48u b=0
XRCN_2 rcn_1 rcn_2 vss rppd w=0.5u l=48u b=0
XRCN_3 rcn_2 rcn_3 vss rppd w=0.5u l=48u b=0
XRCN_4 rcn_3 rcn_4 vss rppd w=0.5u l=48u b=0
XRCN_5 rcn_4 rcn_5 vss rppd w=0.5u l=48u b=0
XRCN_6 rcn_5 rcn_6 vss rppd w=0.5u l=48u b=0
XRCN_7 rcn_6 rcn_7 vss rppd w=0.5u l=48u b=0
XRCN_8 rcn_7 s1cm vss rppd w=0.5u l=48u b=0
*   local CMFB sense, 200 kOhm each: large beside ro of the loads;
*   eight straight 48 um segments, as drawn
* ---- stage 2 with FF1 merged (Version 3)
XM2P outp s1n vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20
XM2N outn s1p vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20
*   gm2: twice the stage-1 load at the same Vsg and L, so its current (280 uA)
*   is a ratio of the tail, below MF1's at every corner; Vdsat 0.16 V
XMCP outp cmc vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6
XMCN outn cmc vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6
*   cmc devices: carry the difference MF1 - M2 (210 to 230 uA); wide enough for
*   Vds - Vdsat >= 70 mV at the 150 mV peak at slow_hot and for mA of start-up
*   pull-up when the CMFB drives cmc low
XMF1P outp gf1p vss vss sg13_lv_nmos w=80u l=0.5u ng=20
XMF1N outn gf1n vss vss sg13_lv_nmos w=80u l=0.5u ng=20
*   FF1 = stage-2 load, 20 x ib2 (470 uA typ), gmFF1 5.7 mS; inp drives the
*   load of outp (inverting, like the two-stage path)
XCA1P inp gf1p cap_cmim w=25.8u l=25.8u m=2
XCA1N inn gf1n cap_cmim w=25.8u l=25.8u m=2
*   CAC1 of FF1, 2 pF: about 6 x MF1's gate, so 85 % of the input reaches it
*   (two 25.8 um units: the kit's Magic generator draws at most 30 um a side)
XRF1P_1 ib2 rf1p_1 vss rppd w=0.5u l=48u b=0
XRF1P_2 rf1p_1 gf1p vss rppd w=0.5u l=48u b=0
XRF1N_1 ib2 rf1n_1 vss rppd w=0.5u l=48u b=0
XRF1N_2 rf1n_1 gf1n vss rppd w=0.5u l=48u b=0
*   50 kOhm DC bias from the ib2 diode: tau about 0.12 us (1.4 MHz);
*   two straight 48 um segments, as drawn (likewise XRNP/N and XRPP/N)
* ---- FF2: current-reuse inverter behind CAC2
XMF2NP f2p gnp vss vss sg13_lv_nmos w=20u l=0.5u ng=10
XMF2NN f2n gnn vss vss sg13_lv_nmos w=20u l=0.5u ng=10
*   10 x ibff = 100 uA (114 typ), 2u fingers like the diode
XMF2PP f2p gpp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4
XMF2PN f2n gpn vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4
*   PMOS half: diode at DC through XRPP/N, so the inverter output sits at
*   vdd - Vsg (0.65 V typ) and gmFF2 = gmn + gmp = 2.5 mS
XCANP inp gnp cap_cmim w=25.8u l=25.8u
XCANN inn gnn cap_cmim w=25.8u l=25.8u
XCAPP inp gpp cap_cmim w=25.8u l=25.8u
XCAPN inn gpn cap_cmim w=25.8u l=25.8u
*   CAC1 of FF2, 1 pF each: 5 x the gates
XRNP_1 ibff rnp_1 vss rppd w=0.5u l=48u b=0
XRNP_2 rnp_1 gnp vss rppd w=0.5u l=48u b=0
XRNN_1 ibff rnn_1 vss rppd w=0.5u l=48u b=0
XRNN_2 rnn_1 gnn vss rppd w=0.5u l=48u b=0
*   50 kOhm NMOS gate bias from the ibff diode: tau about 0.06 us
XRPP_1 f2p rpp_1 vss rppd w=0.5u l=48u b=0
XRPP_2 rpp_1 gpp vss rppd w=0.5u l=48u b=0
XRPN_1 f2n rpn_1 vss rppd w=0.5u l=48u b=0
XRPN_2 rpn_1 gpn vss rppd w=0.5u l=48u b=0
*   50 kOhm DC path of the inverter output to its PMOS gate
XCA2P f2p outp cap_cmim w=25.8u l=25.8u m=2
XCA2N f2n outn cap_cmim w=25.8u l=25.8u m=2
*   CAC2, 2 pF: keeps FF2 off the output at DC (A0 = gm1 Ro1 gm2 Ro2), small
*   impedance beside the output load above 10 MHz
.ends britia_ota
