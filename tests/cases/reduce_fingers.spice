* reduce_fingers: a small extraction for the reduction's tests
.subckt cell vdd vss a b y
X0 y a vss vss sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X1 vss a y vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X2 y a vss vss sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=4u l=0.5u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=0.5u pre_layout=0
X4 y b vdd vdd sg13_lv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X5 a b cap_cmim l=7u w=7u
X6 net_1 y vss rppd l=48u w=0.5u
Cw0 a b 0.05f
Cw1 a y 5e-17
Cw2 a vss 0.02f
Cw3 b y 2.5f
Rfloat0 net_1 0 1e15
.ends cell
