* symmetry case: a netlist cut short before its .ends
.subckt three vss p n
C0 p vss 100f
C1 n vss 100f
