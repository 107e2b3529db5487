* subcircuit shells for tests/wavebench.test: the stand-in ngspice simulates nothing
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB
+ VPWR Y
.ends
.include "nand2_4.spice"
