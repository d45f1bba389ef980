* ----------------------------------------------------------------------------
* tian_loop.spice: a two-pole loop of known return ratio
* ----------------------------------------------------------------------------
* T = gm1 R1 gm2 (R2 || Rc) / ((1 + s R1 C1)(1 + s (R2 || Rc) C2)), negative
* feedback; Rc loads node b from the far side of the wire that a test breaks.
.subckt loopcell port
Rport port 0 1k
G1 a 0 b 0 1m
R1 a 0 10k
C1 a 0 15.915p
G2 0 b a 0 1m
R2 b 0 10k
C2 b 0 0.15915p
Rc b 0 50k
.ends loopcell
