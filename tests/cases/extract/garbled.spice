* extracted transistor without its length

.subckt sky130_fd_sc_hd__case_inv VPB VNB VGND VPWR A Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1134 pd=1.11 w=0.84
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
