* ----------------------------------------------------------------------------
* britia_ana.spice: one channel, the five leaves with Rf and Cf
* ----------------------------------------------------------------------------
*
* Included by the benches and never listed as a cell in the sign-off
* configuration, because a listed parent would hide its children.
*
* Mixer current enters the summing nodes inp and inn. Rf || Cf from each
* summing node to its own side's output closes the loop (inp is the
* inverting input for outp): 2 Rf = 4 kOhm differential (72.0 dBohm), pole
* 1 / (2 pi Rf Cf) = 9.9 MHz. Raising the DAC's code lowers
* v(outp) - v(outn), and the comparator's q = 1 when v(outp) > v(outn).
*
* Rf and Cf were sized from the passives bench at typ, 27 C (signoff sim
* signoff/britia.toml passives --corner typ, 2026-12-20): rppd w=2u l=15.2u
* measured 1999 Ohm, cap_cmim 73u x 73u measured 8.005 pF.
.subckt britia_ana vdd vss iref inp inn outp outn d5 d4 d3 d2 d1 d0 clkc q qb
Xota  vdd vss inp inn outp outn cmc ib1 ib2 ibff  britia_ota
Xcmfb vdd vss outp outn vcm cmc ibc               britia_cmfb
Xbias vdd vss iref ib1 ib2 ibff ibc ibd vcm       britia_bias
Xdac  vdd vss d5 d4 d3 d2 d1 d0 inp inn ibd       britia_dac
Xcomp vdd vss outp outn clkc q qb                 britia_comp
* Rf: 2 kOhm of rppd per side; w = 2 um keeps the 77 uA peak signal current
* far below the density limit and the end-resistance share small;
* 7.6 squares at 260 Ohm/sq plus the heads.
XRfp inp outp vss rppd w=2u l=15.2u b=0
XRfn inn outn vss rppd w=2u l=15.2u b=0
* Cf: 8 pF of cap_cmim per side sets the pole near 10 MHz with Rf;
* 73 um x 73 um at 1.5 fF/um2. Top plate on the output side, so the
* bottom plate's parasitic (added by extraction) loads the summing node,
* where the loop holds the voltage still.
XCfp outp inp cap_cmim w=73u l=73u
XCfn outn inn cap_cmim w=73u l=73u
.ends britia_ana
