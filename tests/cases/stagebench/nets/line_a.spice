* line_a: a wire of two sections for tests/stagebench.test, 4 fF in all
.subckt line_a x0_Y x1_A
R1 x0_Y n1 8.9
R2 n1 x1_A 8.9
C1 x0_Y 0 1f
C2 n1 0 2.0e-15
C3 x1_A 0 1f
.ends line_a
