* CDL without sky130_fd_sc_hd__case_inv

.SUBCKT sky130_fd_sc_hd__case_buf A VGND VNB VPB VPWR X
MMIN0 X A VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS sky130_fd_sc_hd__case_buf
