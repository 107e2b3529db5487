* subcircuit shell for tests/stagebench.test: the stand-in ngspice simulates nothing
.subckt sky130_fd_sc_hd__nand2_4 A B VGND VNB VPB VPWR Y
.ends
