* ----------------------------------------------------------------------------
* tb_lib.spice: bench fixtures, never part of a cell
* ----------------------------------------------------------------------------
* tb_lib: bench fixtures shared by the britia benches. Bench parts only: they
* hold ideal elements on purpose and are never part of a cell.

* tb_mixer: the stand-in for the current-mode passive mixer and the LNTA,
* both sides of one channel. Per side the bench's ideal signal source, from
* cm to sigp (or sign), in series with 1 kOhm || 2 pF. The two sources meet
* at cm, which reaches ground only through Ccm, since a passive mixer carries
* no DC. The summing nodes' common mode therefore sets cm's level, and no DC
* current enters them. The differential DC level of the sources is 0 V, so
* the input-referred offset sees the noise gain 1 + Rf/Rs (design review
* DR-10). The source resistors are noiseless (the noise row counts the
* channel's own noise). Ammeters vip and vin read the current into each
* summing node. Every bench gives Ccm by name, one of the two values below.
*
* ccm_held, 1 F: the AC, loop and short transient benches hold the sources'
* common mode at its operating point, as a literal source does.
* ccm_mixer, 40 pF: the power-up and trim transients take a passive mixer's
* own common-mode path to ground, its LNTA coupling capacitors seen through
* the switches, about 20 pF a side and the two sides in parallel. Start-up is
* judged again at ten times this value.
.param ccm_held=1 ccm_mixer=40p
.subckt tb_mixer inp inn sigp sign cm ccm=1
Ccm cm 0 {ccm}
Rsp sigp ap 1k noisy=0
Csp sigp ap 2p
Vip ap inp 0
Rsn sign an 1k noisy=0
Csn sign an 2p
Vin an inn 0
.ends tb_mixer

* tb_ana_open: britia_ana's leaves and feedback network wired as in
* britia_ana, with two loops brought out so that a bench can break them: the
* OTA's output pins (otp, otn) apart from the channel outputs (outp, outn),
* and the OTA's cmc pin (cmco) apart from the CMFB's output (cmcc). A bench
* that joins each pair with a 0 V source has britia_ana exactly.
.subckt tb_ana_open vdd vss iref inp inn otp otn outp outn cmco cmcc d5 d4 d3 d2 d1 d0 clkc q qb bw1 bw0
Xota  vdd vss inp inn otp otn cmco ib1 ib2 ibff   britia_ota
Xcmfb vdd vss outp outn vcm cmcc ibc              britia_cmfb
Xbias vdd vss iref ib1 ib2 ibff ibc ibd vcm       britia_bias
Xdac  vdd vss d5 d4 d3 d2 d1 d0 inp inn ibd       britia_dac
Xcomp vdd vss outp outn clkc q qb                 britia_comp
Xfb   vdd vss inp inn outp outn bw1 bw0           britia_fb
.ends tb_ana_open

* tb_modereg: the chip's mode register driving bw1 and bw0. Each pin is
* driven by a buffer of two small CMOS inverters from vdd, so it sees a
* register's output impedance and edges and follows the supply. ctl1 and
* ctl0 are the bench's ideal 0/vdd levels ahead of the buffers.
.subckt tb_modereg ctl1 ctl0 bw1 bw0 vdd
XA1N a1  ctl1 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
XA1P a1  ctl1 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XB1N bw1 a1   0   0   sg13_lv_nmos w=1u   l=0.13u ng=1
XB1P bw1 a1   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XA0N a0  ctl0 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
XA0P a0  ctl0 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XB0N bw0 a0   0   0   sg13_lv_nmos w=1u   l=0.13u ng=1
XB0P bw0 a0   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
.ends tb_modereg
