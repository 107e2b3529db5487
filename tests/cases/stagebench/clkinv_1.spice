* subcircuit shell for tests/stagebench.test: the stand-in ngspice simulates nothing
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB
+ VPWR Y
.ends
