* ----------------------------------------------------------------------------
* britia_dac.spice: 6-bit sinking current-steering offset DAC
* ----------------------------------------------------------------------------
*
* The DAC sinks from both summing nodes and all 63 units always flow. A clear
* bit steers its units to ioutp (inp), a set bit to ioutn (inn). Current drawn
* from inp raises outp through Rf, so v(outp) - v(outn) = Rf Iu (63 - 2 code)
* and raising the code lowers it. At reset code (100000) each side draws
* 31.5 Iu on average, which puts vin_cm about 49 mV below vcm.
*
* Iu = ibd / 13 by ratio. Each on-switch cascodes its units. Its gate swings
* from 0 to vhi, not to vdd, and vhi = Vgs(XMV) + Vgs(switch) puts the units'
* drains at Vgs(XMV), clear of the summing node.
*
* The diode's drain replica XMSD is in triode at most corners, because its
* drain is the diode's gate, only about 0.1 V above its source. The diode's
* drain yd then sits up to 20 mV below the units' drains, and the units run
* up to 0.27 % above ibd / 13. The error is common to every bit, so it moves
* the span and not the linearity, and it is left as it is.
*
* The cell is drawn (layout/britia_dac.tcl). The 63 units, the diode's 13
* and XMC's four share one 9 x 9 array inside a ring of dummies, each bit's
* units placed about the centre unit, which is bit 0. The steering pairs and
* XMSD have a row of their own below it, and XCH and XCF lie over the rows.
.subckt britia_dac vdd vss d5 d4 d3 d2 d1 d0 ioutp ioutn ibd

* ---- gate line -------------------------------------------------------------
* 13-unit diode. XMSD, an on-switch at the switches' density, puts the
* diode's drain yd near the units' drain level.
* m=13: one replica carrying the sum of the diode's units, one draw is right
XMSD  ibd vhi yd  vss sg13_lv_nmos w=0.5u l=0.13u m=13
XMD1  yd  ibd vss vss sg13_lv_nmos w=0.5u l=10u
XMD2  yd  ibd vss vss sg13_lv_nmos w=0.5u l=10u
XMD3  yd  ibd vss vss sg13_lv_nmos w=0.5u l=10u
XMD4  yd  ibd vss vss sg13_lv_nmos w=0.5u l=10u
XMD5  yd  ibd vss vss sg13_lv_nmos w=0.5u l=10u
XMD6  yd  ibd vss vss sg13_lv_nmos w=0.5u l=10u
XMD7  yd  ibd vss vss sg13_lv_nmos w=0.5u l=10u
XMD8  yd  ibd vss vss sg13_lv_nmos w=0.5u l=10u
XMD9  yd  ibd vss vss sg13_lv_nmos w=0.5u l=10u
XMD10 yd  ibd vss vss sg13_lv_nmos w=0.5u l=10u
XMD11 yd  ibd vss vss sg13_lv_nmos w=0.5u l=10u
XMD12 yd  ibd vss vss sg13_lv_nmos w=0.5u l=10u
XMD13 yd  ibd vss vss sg13_lv_nmos w=0.5u l=10u

* filter against the diode's and britia_bias's noise at the extreme codes:
* 40 kOhm (154 squares) into 1.5 pF and the 63 unit gates
* m=2: two 22.35 um squares in parallel, since the kit's generator draws
* cap_cmim at most 30 um a side
XRF   ibd vgf vss rppd w=0.5u l=77u b=0
XCF   vgf vss cap_cmim w=22.35u l=22.35u m=2

* ---- vhi, the switch gates' high level ------------------------------------
* XMC on the unfiltered line, so the generator is up while the gate line
* still charges.
* m=4: four unit copies summed into one node, one draw is right
XMC   xc  ibd vss vss sg13_lv_nmos w=0.5u l=10u m=4
* PMOS 1:1 mirror, l=4u. XMPO leaves saturation at the slow corners (vhi
* 1.03 V at 1.14 V), which only trims the generator's current. The dac
* bench's headroom figures include it.
XMPD  xc  xc  vdd vdd sg13_lv_pmos w=8u l=4u
XMPO  vhi xc  vdd vdd sg13_lv_pmos w=8u l=4u
* m=4: the switches' current density; copies summed, one draw is right
XMSR  vhi vhi vsr vss sg13_lv_nmos w=0.5u l=0.13u m=4
XMV   vsr vsr vss vss sg13_lv_nmos w=3u l=8u
* 4 pF to vdd supplies the switch gates' charge on a full-scale flip. Tied
* to vdd, not vss, so that vhi rises with vdd at power-up and XMSD conducts
* from the start. Otherwise ibd flies up and overcharges the gate line.
* m=4: four 25.8 um squares in parallel (the generator's 30 um limit)
XCH   vhi vdd cap_cmim w=25.8u l=25.8u m=4

* ---- unit sources ----------------------------------------------------------
* w=0.5u l=10u: 5 um2 a unit for matching and a low gm for noise. Separate
* instances, never m=, because each unit needs its own mismatch draw.

* bit 5: 32 units into node s5
XU5_0  s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_1  s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_2  s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_3  s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_4  s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_5  s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_6  s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_7  s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_8  s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_9  s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_10 s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_11 s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_12 s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_13 s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_14 s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_15 s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_16 s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_17 s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_18 s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_19 s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_20 s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_21 s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_22 s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_23 s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_24 s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_25 s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_26 s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_27 s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_28 s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_29 s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_30 s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU5_31 s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
* bit 4: 16 units into node s4
XU4_0  s4 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU4_1  s4 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU4_2  s4 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU4_3  s4 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU4_4  s4 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU4_5  s4 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU4_6  s4 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU4_7  s4 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU4_8  s4 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU4_9  s4 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU4_10 s4 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU4_11 s4 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU4_12 s4 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU4_13 s4 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU4_14 s4 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU4_15 s4 vgf vss vss sg13_lv_nmos w=0.5u l=10u
* bit 3: 8 units into node s3
XU3_0  s3 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU3_1  s3 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU3_2  s3 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU3_3  s3 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU3_4  s3 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU3_5  s3 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU3_6  s3 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU3_7  s3 vgf vss vss sg13_lv_nmos w=0.5u l=10u
* bit 2: 4 units into node s2
XU2_0  s2 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU2_1  s2 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU2_2  s2 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU2_3  s2 vgf vss vss sg13_lv_nmos w=0.5u l=10u
* bit 1: 2 units into node s1
XU1_0  s1 vgf vss vss sg13_lv_nmos w=0.5u l=10u
XU1_1  s1 vgf vss vss sg13_lv_nmos w=0.5u l=10u
* bit 0: 1 unit into node s0
XU0_0  s0 vgf vss vss sg13_lv_nmos w=0.5u l=10u

* ---- switches and their drivers ------------------------------------------
* Drivers are inverters on vhi with no static current. Switches w=0.5u
* l=0.13u a unit, in weak inversion, so they stay saturated at the summing
* node. m=2^k: one switch carries the sum of its bit's units from one node,
* so one mismatch draw is right. The two sides of a pair are separate
* instances.

* bit 5: gp5 = not d5 steers to ioutp, gn5 = d5 to ioutn (both 0 or vhi)
XI1P5 gp5 d5  vhi vhi sg13_lv_pmos w=0.6u l=0.13u
XI1N5 gp5 d5  vss vss sg13_lv_nmos w=0.3u l=0.13u
XI2P5 gn5 gp5 vhi vhi sg13_lv_pmos w=0.6u l=0.13u
XI2N5 gn5 gp5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XSP5  ioutp gp5 s5 vss sg13_lv_nmos w=0.5u l=0.13u m=32
XSN5  ioutn gn5 s5 vss sg13_lv_nmos w=0.5u l=0.13u m=32
* bit 4: gp4 = not d4 steers to ioutp, gn4 = d4 to ioutn (both 0 or vhi)
XI1P4 gp4 d4  vhi vhi sg13_lv_pmos w=0.6u l=0.13u
XI1N4 gp4 d4  vss vss sg13_lv_nmos w=0.3u l=0.13u
XI2P4 gn4 gp4 vhi vhi sg13_lv_pmos w=0.6u l=0.13u
XI2N4 gn4 gp4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XSP4  ioutp gp4 s4 vss sg13_lv_nmos w=0.5u l=0.13u m=16
XSN4  ioutn gn4 s4 vss sg13_lv_nmos w=0.5u l=0.13u m=16
* bit 3: gp3 = not d3 steers to ioutp, gn3 = d3 to ioutn (both 0 or vhi)
XI1P3 gp3 d3  vhi vhi sg13_lv_pmos w=0.6u l=0.13u
XI1N3 gp3 d3  vss vss sg13_lv_nmos w=0.3u l=0.13u
XI2P3 gn3 gp3 vhi vhi sg13_lv_pmos w=0.6u l=0.13u
XI2N3 gn3 gp3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XSP3  ioutp gp3 s3 vss sg13_lv_nmos w=0.5u l=0.13u m=8
XSN3  ioutn gn3 s3 vss sg13_lv_nmos w=0.5u l=0.13u m=8
* bit 2: gp2 = not d2 steers to ioutp, gn2 = d2 to ioutn (both 0 or vhi)
XI1P2 gp2 d2  vhi vhi sg13_lv_pmos w=0.6u l=0.13u
XI1N2 gp2 d2  vss vss sg13_lv_nmos w=0.3u l=0.13u
XI2P2 gn2 gp2 vhi vhi sg13_lv_pmos w=0.6u l=0.13u
XI2N2 gn2 gp2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XSP2  ioutp gp2 s2 vss sg13_lv_nmos w=0.5u l=0.13u m=4
XSN2  ioutn gn2 s2 vss sg13_lv_nmos w=0.5u l=0.13u m=4
* bit 1: gp1 = not d1 steers to ioutp, gn1 = d1 to ioutn (both 0 or vhi)
XI1P1 gp1 d1  vhi vhi sg13_lv_pmos w=0.6u l=0.13u
XI1N1 gp1 d1  vss vss sg13_lv_nmos w=0.3u l=0.13u
XI2P1 gn1 gp1 vhi vhi sg13_lv_pmos w=0.6u l=0.13u
XI2N1 gn1 gp1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XSP1  ioutp gp1 s1 vss sg13_lv_nmos w=0.5u l=0.13u m=2
XSN1  ioutn gn1 s1 vss sg13_lv_nmos w=0.5u l=0.13u m=2
* bit 0: gp0 = not d0 steers to ioutp, gn0 = d0 to ioutn (both 0 or vhi)
XI1P0 gp0 d0  vhi vhi sg13_lv_pmos w=0.6u l=0.13u
XI1N0 gp0 d0  vss vss sg13_lv_nmos w=0.3u l=0.13u
XI2P0 gn0 gp0 vhi vhi sg13_lv_pmos w=0.6u l=0.13u
XI2N0 gn0 gp0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XSP0  ioutp gp0 s0 vss sg13_lv_nmos w=0.5u l=0.13u m=1
XSN0  ioutn gn0 s0 vss sg13_lv_nmos w=0.5u l=0.13u m=1

.ends britia_dac
