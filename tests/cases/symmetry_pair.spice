* symmetry case: a pair 1.5 % apart (a 10.5 fF, b 10.6575 fF) and two rppd
* chains of three segments from a and from b to m
.subckt pair vdd vss a b m
X0 a g vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X1 b g vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X2 a net_n1_0_5 vss rppd l=10u w=0.5u
X3 net_n1_0_5 net_n2_0_5 vss rppd l=10u w=0.5u
X4 net_n2_0_5 m vss rppd l=10u w=0.5u
X5 m net_2_0_5 vss rppd l=10u w=0.5u
X6 net_2_0_5 net_1_0_5 vss rppd l=10u w=0.5u
X7 net_1_0_5 b vss rppd l=10u w=0.5u
X8 vdd m vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
Rfloat0 net_9_9 0 1e15
C0 a vss 1.0e-14
C1 a b 5e-16
C2 b vss 10.1575f
C3 net_n1_0_5 vss 0.4f
C4 net_n2_0_5 vss 0.3f
C5 net_1_0_5 vss 0.4f
C6 net_2_0_5 vss 0.31f
.ends pair
