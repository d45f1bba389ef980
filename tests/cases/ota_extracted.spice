* ----------------------------------------------------------------------------
* ota_extracted.spice: the same part as a flat extracted netlist
* ----------------------------------------------------------------------------
.subckt britia_ota vdd vss inp inn outp outn cmc ib1 ib2 ibff
X0 vss ib1 tail vss sg13_lv_nmos w=30u l=0.5u ng=8 pre_layout=0
X1 tail ib1 vss vss sg13_lv_nmos w=30u l=0.5u ng=7 pre_layout=0
X2 tail inp c1p vss sg13_lv_nmos w=120u l=0.5u ng=12 pre_layout=0
X3 c1n inn tail vss sg13_lv_nmos w=120u l=0.5u ng=12 pre_layout=0
X4 vdd s1cm s1p vdd sg13_lv_pmos w=50u l=0.5u ng=5 pre_layout=0
X5 s1p s1cm vdd vdd sg13_lv_pmos w=50u l=0.5u ng=5 pre_layout=0
X6 s1n s1cm vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 pre_layout=0
X7 g2n rcp_1 vss rppd w=0.5u l=48u b=0
X8 rcp_1 s1cm vss rppd w=0.5u l=48u b=0
X9 outp g2p vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20 pre_layout=0
X10 vdd gpp f2p vdd sg13_lv_pmos w=40u l=0.3u ng=4 pre_layout=0
X11 f2p rpp_1 vss rppd w=0.5u l=48u b=0
X12 rpp_1 gpp vss rppd w=0.5u l=48u b=0
X13 inp gpp cap_cmim w=25.8u l=25.8u
Cw0 gpp vss 1.2e-14
Cw1 s1cm vss 3.1e-15
Rtie0 ib2 ib1 1m
.ends britia_ota
