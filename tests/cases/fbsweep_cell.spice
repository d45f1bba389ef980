* switch and capacitor lines of a feedback network, P/N ratio 2
.subckt britia_fb vdd vss inp inn outp outn bw1 bw0
XC1P  outp  inp              cap_cmim      w=36.5u l=36.5u
XC2P  outp  x2p              cap_cmim      w=36.5u l=36.5u
XC4P  outp  x4p              cap_cmim      w=51.6u l=51.6u
XS2PN inp   en2   x2p   vss  sg13_lv_nmos  w=40u   l=0.13u  ng=8
XS2PP inp   en2b  x2p   vdd  sg13_lv_pmos  w=80u   l=0.13u  ng=16
XS4PN inp   en4   x4p   vss  sg13_lv_nmos  w=80u   l=0.13u  ng=16
XS4PP inp   en4b  x4p   vdd  sg13_lv_pmos  w=160u  l=0.13u  ng=32
XH4PN x4p   en4b  outp  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XC1N  outn  inn              cap_cmim      w=36.5u l=36.5u
XC2N  outn  x2n              cap_cmim      w=36.5u l=36.5u
XC4N  outn  x4n              cap_cmim      w=51.6u l=51.6u
XS2NN inn   en2   x2n   vss  sg13_lv_nmos  w=40u   l=0.13u  ng=8
XS2NP inn   en2b  x2n   vdd  sg13_lv_pmos  w=80u   l=0.13u  ng=16
XS4NN inn   en4   x4n   vss  sg13_lv_nmos  w=80u   l=0.13u  ng=16
XS4NP inn   en4b  x4n   vdd  sg13_lv_pmos  w=160u  l=0.13u  ng=32
.ends britia_fb
