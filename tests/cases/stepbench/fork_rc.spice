* fork_rc: the wire of fork_rc.spef, written for the hand check of the step
* bench. The sinks are in the reverse order of its *CONN.
* ports: x0:Y O, x2:A I, x1:A I
.subckt fork_rc x0_Y x2_A x1_A
R1 x0_Y x1_A 1k
R2 x0_Y x2_A 2k
C1 x1_A 0 1f
C2 x2_A 0 2f
.ends fork_rc
