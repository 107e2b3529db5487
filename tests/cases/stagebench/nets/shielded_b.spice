* shielded_b: a wire of three sections for tests/stagebench.test, 20 fF in all
.subckt shielded_b x0_Y x1_A
+ x2_A
R1 x0_Y n1 400
R2 n1 x1_A 400
R3 n1 x2_A 5
C1 x0_Y 0 5f
C2 n1 0 0.01p
C3 x1_A 0 4f
C4 x2_A 0 1F
.ends shielded_b
