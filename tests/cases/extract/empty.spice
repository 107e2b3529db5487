* extracted subcircuit without devices

.subckt sky130_fd_sc_hd__case_inv VPB VNB VGND VPWR A Y
C0 A Y 0.15401f
.ends
