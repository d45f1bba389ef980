* britia_dac as an extraction writes it: a unit and a switch in two pieces,
* drains and sources either way round, a shorted dummy and a wire capacitor
.subckt britia_dac vdd vss d5 d4 d3 d2 d1 d0 ioutp ioutn ibd
X1 s5 vgf vss vss sg13_lv_nmos w=0.5u l=10u
X2 vss vgf s5 vss sg13_lv_nmos w=0.5u l=10u
X3 s4 vgf vss vss sg13_lv_nmos w=0.5u l=10u
X4 vss vgf s3 vss sg13_lv_nmos w=0.5u l=10u
X5 s2 vgf vss vss sg13_lv_nmos w=0.5u l=10u
X6 s1 vgf vss vss sg13_lv_nmos w=0.5u l=10u
X7 s0 vgf vss vss sg13_lv_nmos w=0.5u l=10u
X8 ioutp gp5 s5 vss sg13_lv_nmos w=0.5u l=0.13u
X9 s5 gp5 ioutp vss sg13_lv_nmos w=0.5u l=0.13u
X10 ioutn gn5 s5 vss sg13_lv_nmos w=0.5u l=0.13u
X11 ioutp gp4 s4 vss sg13_lv_nmos w=0.5u l=0.13u
X12 s4 gn4 ioutn vss sg13_lv_nmos w=0.5u l=0.13u
X13 ioutp gp3 s3 vss sg13_lv_nmos w=0.5u l=0.13u
X14 ioutn gn3 s3 vss sg13_lv_nmos w=0.5u l=0.13u
X15 ioutp gp2 s2 vss sg13_lv_nmos w=0.5u l=0.13u
X16 ioutn gn2 s2 vss sg13_lv_nmos w=0.5u l=0.13u
X17 ioutp gp1 s1 vss sg13_lv_nmos w=0.5u l=0.13u
X18 ioutn gn1 s1 vss sg13_lv_nmos w=0.5u l=0.13u
X19 ioutp gp0 s0 vss sg13_lv_nmos w=0.5u l=0.13u
X20 ioutn gn0 s0 vss sg13_lv_nmos w=0.5u l=0.13u
X21 yd vhi ibd vss sg13_lv_nmos w=0.5u l=0.13u
X22 vss vss vss vss sg13_lv_nmos w=0.5u l=10u
C1 s5 vss 1.2f
.ends
