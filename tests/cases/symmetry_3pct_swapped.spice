* symmetry case: n 3 % above p
.subckt three vss p n
C0 p vss 100f
C1 n vss 100f
C2 n vss 3f
.ends three
