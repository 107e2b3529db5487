* subcircuit shell for tests/wavebench.test of a cell that has no tables
.subckt sky130_fd_sc_hd__nocell_1 A VGND VNB VPB VPWR Y
.ends
