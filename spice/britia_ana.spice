* ----------------------------------------------------------------------------
* britia_ana.spice: one channel, its leaves and feedback network
* ----------------------------------------------------------------------------
*
* Included by the benches and never listed as a cell in the sign-off
* configuration, because a listed parent would hide its children.
*
* Mixer current enters the summing nodes inp and inn. britia_fb closes
* each side's loop from its summing node to its own output (inp is the
* inverting input for outp): 2 Rf = 4 kOhm differential (72.0 dBohm) in
* every mode, and the pole near 10, 20 or 40 MHz by bw1 bw0. Raising the
* DAC's code lowers v(outp) - v(outn), and the comparator's q = 1 when
* v(outp) > v(outn).
.subckt britia_ana vdd vss iref inp inn outp outn d5 d4 d3 d2 d1 d0 clkc q qb bw1 bw0
Xota  vdd vss inp inn outp outn cmc ib1 ib2 ibff  britia_ota
Xcmfb vdd vss outp outn vcm cmc ibc               britia_cmfb
Xbias vdd vss iref ib1 ib2 ibff ibc ibd vcm       britia_bias
Xdac  vdd vss d5 d4 d3 d2 d1 d0 inp inn ibd       britia_dac
Xcomp vdd vss outp outn clkc q qb                 britia_comp
Xfb   vdd vss inp inn outp outn bw1 bw0           britia_fb
.ends britia_ana
