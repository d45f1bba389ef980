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
* 0.65 % at the locked corners. MN1 is kept in moderate inversion (W/L 2)
* because its current then depends little on that Vds step (design notes).
* A smaller RN would saturate MN1C but starve MN1 or MN2C, since at 1.14 V
* the NMOS copy stack shares what the PMOS diode leaves.
*
* The cell is drawn (layout/britia_bias.tcl). MN1 and MN2 share one row in
* ABBA order, and MP1 shares one with the five outputs, each output placed
* beside one of MP1's fingers and every device centred on the row's axis.
* The cascodes repeat that order in rows of their own. The divider's
* segments lie in alternate strips, and XCV lies over the rows.
.subckt britia_bias vdd vss iref ib1 ib2 ibff ibc ibd vcm

* ---- NMOS input diode --------------------------------------------------------
* MN1 16u/8u: moderate inversion, Vgs - Vdsat wide enough for MN1C's Vdsat;
*   four times the area of 8u/4u, whose MN1:MN2 mismatch moved every output
*   together by up to 2.5 % (bias_alone_ratio 3.41 % at slow_cold, signoff
*   sim of the drawn cell, 2026-12-21 06:13 UTC)
* MN1C 32u/0.5u: weak inversion, low Vdsat
* RN 62 squares, 16.1 kOhm: 0.16 V at 10 uA
XMN1   xn1  nb   vss vss sg13_lv_nmos w=16u l=8u   ng=4
XMN1C  nb   iref xn1 vss sg13_lv_nmos w=32u l=0.5u ng=4
XRN    iref nb   vss rppd w=1u l=62u b=0

* copy into the PMOS diode, 1:1
XMN2   xn2  nb   vss vss sg13_lv_nmos w=16u l=8u   ng=4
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

* ---- vcm = 0.6 vdd ---------------------------------------------------------
* Five equal rppd segments of 184 squares, 920 in all (239 kOhm, 5.0 uA at
* 1.2 V): two above vcm and three below, so vcm/vdd = 3/5 by count. The
* drawn strips interleave bottom and top segments. Segments in place of two
* strips set by a parameter, so that every strip is drawn alike and the
* ratio holds to the match of like strips.
XRT1   vdd  rt1  vss rppd w=1u l=184u b=0
XRT2   rt1  vcm  vss rppd w=1u l=184u b=0
XRB1   vcm  rb1  vss rppd w=1u l=184u b=0
XRB2   rb1  rb2  vss rppd w=1u l=184u b=0
XRB3   rb2  vss  vss rppd w=1u l=184u b=0
* 2 pF: pole at 1.4 MHz with the divider's 57 kOhm, tau 0.11 us for start-up
* cap_cmim at most 30 um a side; m=2 units in parallel on vcm
XCV    vcm  vss  cap_cmim w=25.8u l=25.8u m=2

.ends britia_bias
