* symmetry case: a capacitor's value garbled
.subckt three vss p n
C0 p vss 100f
C1 n vss 1OOf
.ends three
