* ----------------------------------------------------------------------------
* britia_bias.spice: cascode bias mirrors and the vcm divider
* ----------------------------------------------------------------------------
*
* iref enters a low-voltage cascode NMOS diode (MN1, MN1C), whose cascode gate
* sits I*RN above MN1's gate. MN2/MN2C copy it 1:1 into the PMOS diode
* MP1/MP1C, built the same way with RP, and the outputs are cascoded copies of
* MP1. Everything follows the bench's iref, so there is no self-biased loop
* and no zero-current state.
*
* The two diode cascodes MN1C and MP1C leave saturation at the hot corners
* (MN1C by up to 108 mV, MP1C by up to 70 mV at ff, 1.14 V, 85 C). That is
* harmless for the diodes themselves but lowers MN1's Vds below MN2's, so
* the outputs run high: at most 1.1 % over their ratio at the crossings and
* 0.65 % at the locked corners. MN1 is kept in moderate inversion (8u/4u)
* because its current then depends little on that Vds step (design notes).
* A smaller RN would saturate MN1C but starve MN1 or MN2C, since at 1.14 V
* the NMOS copy stack shares what the PMOS diode leaves.
.subckt britia_bias vdd vss iref ib1 ib2 ibff ibc ibd vcm

* ---- NMOS input diode --------------------------------------------------------
* MN1 8u/4u: moderate inversion, Vgs - Vdsat wide enough for MN1C's Vdsat
* MN1C 32u/0.5u: weak inversion, low Vdsat
* RN 62 squares, 16.1 kOhm: 0.16 V at 10 uA
XMN1   xn1  nb   vss vss sg13_lv_nmos w=8u  l=4u   ng=2
XMN1C  nb   iref xn1 vss sg13_lv_nmos w=32u l=0.5u ng=4
XRN    iref nb   vss rppd w=1u l=62u b=0

* copy into the PMOS diode, 1:1
XMN2   xn2  nb   vss vss sg13_lv_nmos w=8u  l=4u   ng=2
XMN2C  pa   iref xn2 vss sg13_lv_nmos w=32u l=0.5u ng=4

* ---- PMOS diode ------------------------------------------------------------
* MP1 64u/2u: low Vsg, so pa stays high enough for MN2C
* MP1C 64u/0.2u: short and wide, low Vsg, which lifts pa further
* RP 80 squares, 20.8 kOhm: 0.21 V at 10 uA
XMP1   xp1  pb   vdd vdd sg13_lv_pmos w=64u l=2u   ng=8
XMP1C  pb   pa   xp1 vdd sg13_lv_pmos w=64u l=0.2u ng=8
XRP    pb   pa   vss rppd w=1u l=80u b=0

* ---- PMOS outputs ----------------------------------------------------------
* Copies of MP1 and MP1C, so each output device sits at MP1's Vsd and the
* cascode takes the pin's swing (0.25 to 0.65 V).
* ib1, 24 uA: two copies at 1.2 times MP1's width, so at its density; the
* extra 20 % over 20 uA lifts the OTA's gain at 10 MHz by 1.5 dB (35.33 to
* 36.80 dB at slow_hot, make corners of 2026-12-20 08:16 and 15:06 UTC)
* ib2, 20 uA: m=2 copies summed into one pin, one mismatch draw is right
XMO1   xo1  pb   vdd vdd sg13_lv_pmos w=76.8u l=2u   ng=8 m=2
XMO1C  ib1  pa   xo1 vdd sg13_lv_pmos w=76.8u l=0.2u ng=8 m=2
XMO2   xo2  pb   vdd vdd sg13_lv_pmos w=64u l=2u   ng=8 m=2
XMO2C  ib2  pa   xo2 vdd sg13_lv_pmos w=64u l=0.2u ng=8 m=2

* ibff, ibc, 10 uA
XMO3   xo3  pb   vdd vdd sg13_lv_pmos w=64u l=2u   ng=8
XMO3C  ibff pa   xo3 vdd sg13_lv_pmos w=64u l=0.2u ng=8
XMO4   xo4  pb   vdd vdd sg13_lv_pmos w=64u l=2u   ng=8
XMO4C  ibc  pa   xo4 vdd sg13_lv_pmos w=64u l=0.2u ng=8

* ibd, 10 uA into the DAC's 13-unit diode
XMO5   xo5  pb   vdd vdd sg13_lv_pmos w=64u l=2u   ng=8
XMO5C  ibd  pa   xo5 vdd sg13_lv_pmos w=64u l=0.2u ng=8

* ---- vcm = fcm x vdd -------------------------------------------------------
* Two rppd strips of one width, 920 squares in all (239 kOhm, 5.0 uA at
* 1.2 V); their lengths set the ratio. Change fcm here only.
.param fcm=0.6 ltot=920
XRT    vdd  vcm  vss rppd w=1u l={(1-fcm)*ltot*1u} b=0
XRB    vcm  vss  vss rppd w=1u l={fcm*ltot*1u} b=0
* 2 pF: pole at 1.4 MHz with the divider's 57 kOhm, tau 0.11 us for start-up
XCV    vcm  vss  cap_cmim w=36.5u l=36.5u

* ---- wire estimates ----------------------------------------------------------
* Stated parasitics of the schematic, to go when the cell is drawn: the
* output lines to their consumers, Metal2 at minimum width, 0.1 fF/um (the
* kit's extraction rules: 18 aF/um2 area and 35 aF/um fringe a side to
* substrate, 41 aF/um to a neighbour at minimum space).
Cwire_ib1   ib1   vss  20f
*   200 um: along the OTA to its ib1 diode
Cwire_ib2   ib2   vss  20f
*   200 um: along the OTA to its ib2 diode (FF1 bias)
Cwire_ibff  ibff  vss  20f
*   200 um: along the OTA to its ibff diode (FF2 bias)
Cwire_ibc   ibc   vss  10f
*   100 um: to the CMFB's diode
Cwire_ibd   ibd   vss  15f
*   150 um: to the DAC's diode
Cwire_vcm   vcm   vss  10f
*   100 um: to the CMFB's reference gate

.ends britia_bias
