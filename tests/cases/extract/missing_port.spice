* extracted subcircuit without its VPB port

.subckt sky130_fd_sc_hd__case_inv VNB VGND VPWR A Y
X0 Y A VPWR VNB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 A Y 0.15401f
.ends
