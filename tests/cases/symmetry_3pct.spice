* symmetry case: p 3 % above n
.subckt three vss p n
C0 p vss 100f
C1 n vss 100f
C2 p vss 3f
.ends three
