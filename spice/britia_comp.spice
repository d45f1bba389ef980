* ----------------------------------------------------------------------------
* britia_comp.spice: StrongARM comparator with a NAND SR latch
* ----------------------------------------------------------------------------
*
* q = 1 when v(inp) > v(inn) at the rising edge of clkc. While clkc is low
* the tail is off and sn, rn, xa, xb are precharged to vdd, so no static
* current flows, sb = rb = vdd and the SR latch holds. When clkc rises the
* side with the higher input discharges first: sn falls when v(inp) > v(inn),
* sb follows it down and sets q.
*
* A DC operating point can leave the NAND latch at its metastable point.
* The first strobe writes a defined state, and britia_sar holds clkc low in
* reset and reads q only after a strobe it issued itself.
*
* Offset: the kit's mismatch model gives sigma(Vth) = 3.9 mV um / sqrt(WL)
* for sg13_lv_nmos and 2.2 mV um / sqrt(WL) for sg13_lv_pmos. The input
* pair sets the main share. The latch pairs' shares reach the input divided
* by the pair's integration gain, which the weak tail raises.
*
* The cell is drawn (layout/britia_comp.tcl), its two halves mirrored about
* one axis, and the benches simulate Magic's extraction of it, so it
* carries no wire estimates. Because a fraction of a femtofarad more on sn
* than on rn moves the threshold by millivolts, the wiring of the two halves
* is kept alike: sn and rn within 0.03 %, inp and inn within 1.1 %.
.subckt britia_comp vdd vss inp inn clkc q qb

* ---- tail ------------------------------------------------------------------
* Weak (1u/2u in two fingers, the strength of 0.5u/1u): the tail node stays
* up, the pair starts at a small overdrive and integrates longer, and the
* latch devices' mismatch is divided by a larger gain. It costs only speed.
* Two fingers put the tail's drain on both sides of the axis, so xa and xb
* see it alike.
XM0  tail clkc vss  vss  sg13_lv_nmos w=1u   l=2u    ng=2

* ---- input pair ------------------------------------------------------------
* 12u/1u each: 1.6 mV of pair sigma from Vth (3.9 x sqrt(2) / sqrt(12)), and
* l = 1u keeps the absolute dW and dL terms small. NMOS, for the outputs'
* common mode at 0.6 vdd. Separate instances, never m=.
XM1  xa   inp  tail vss  sg13_lv_nmos w=12u  l=1u    ng=6
XM2  xb   inn  tail vss  sg13_lv_nmos w=12u  l=1u    ng=6

* ---- latch -----------------------------------------------------------------
* cross-coupled NMOS 2u/1.5u: 3.2 mV pair sigma, divided by the pair's gain
XM3  sn   rn   xa   vss  sg13_lv_nmos w=2u   l=1.5u  ng=1
XM4  rn   sn   xb   vss  sg13_lv_nmos w=2u   l=1.5u  ng=1

* cross-coupled PMOS 2u/0.5u: 3.1 mV pair sigma; they act only once the
* outputs have fallen a Vtp
XM5  sn   rn   vdd  vdd  sg13_lv_pmos w=2u   l=0.5u  ng=1
XM6  rn   sn   vdd  vdd  sg13_lv_pmos w=2u   l=0.5u  ng=1

* ---- precharge -------------------------------------------------------------
* latch outputs and pair drains to vdd while clkc is low, so every decision
* starts from the same state
XM7  sn   clkc vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XM8  rn   clkc vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XM9  xa   clkc vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XM10 xb   clkc vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1

* ---- buffers ---------------------------------------------------------------
* Two inverters on each latch output, so sn and rn see the same load
* whatever the SR latch holds. A latch straight on sn and rn, or behind one
* inverter, loaded them by its state and gave the comparator a memory (design
* notes). The first inverter is skewed low, so it switches only once the
* regeneration has separated sn and rn. The weak devices are 0.6u/0.26u,
* the strength of 0.3u/0.13u: the kit's generator draws a one-finger device
* narrower than 0.6u with Metal1 and Metal2 under their minimum area and
* space.
XM11 sp   sn   vdd  vdd  sg13_lv_pmos w=0.6u l=0.26u ng=1
XM12 sp   sn   vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1
XM13 rp   rn   vdd  vdd  sg13_lv_pmos w=0.6u l=0.26u ng=1
XM14 rp   rn   vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1
XM15 sb   sp   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
XM16 sb   sp   vss  vss  sg13_lv_nmos w=0.6u l=0.26u ng=1
XM17 rb   rp   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
XM18 rb   rp   vss  vss  sg13_lv_nmos w=0.6u l=0.26u ng=1

* ---- SR latch --------------------------------------------------------------
* q = nand(sb, qb), qb = nand(rb, q). Small devices, since they drive only
* the logic's input.
XM19 q    sb   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
XM20 q    qb   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
XM21 q    sb   n1   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
XM22 n1   qb   vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
XM23 qb   rb   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
XM24 qb   q    vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
XM25 qb   rb   n2   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
XM26 n2   q    vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1

.ends britia_comp
