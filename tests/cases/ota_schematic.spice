* ----------------------------------------------------------------------------
* ota_schematic.spice: part of an OTA written as a schematic
* ----------------------------------------------------------------------------
.subckt other a b
XMX b a vss vss sg13_lv_nmos w=1u l=1u ng=1
.ends other
.subckt britia_ota vdd vss inp inn outp outn cmc ib1 ib2 ibff
* tail and pair
XMT  tail ib1 vss vss sg13_lv_nmos w=60u l=0.5u ng=15
XM1P c1p  inp tail vss sg13_lv_nmos w=120u l=0.5u ng=12
XM1N c1n  inn tail vss sg13_lv_nmos
+ w = 120u l = 0.5u ng=12   ; inline comment
XML1P s1p s1cm vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10
XML1N s1n s1cm vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10
XRCP_1 g2n rcp_1 vss rppd w=0.5u l=48u b=0
XRCP_2 rcp_1 s1cm vss rppd w=0.5u l=48u b=0
XM2P outp g2p vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20
XMF2PP f2p gpp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=4
XRPP_1 f2p rpp_1 vss rppd w=0.5u l=48u b=0
XRPP_2 rpp_1 gpp vss rppd w=0.5u l=48u b=0
XCAPP inp gpp cap_cmim w=25.8u l=25.8u
Cw_gpp gpp vss 10f
.ends britia_ota
