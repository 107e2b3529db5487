* width that is not a number

.SUBCKT sky130_fd_sc_hd__case_inv A VGND VNB VPB VPWR Y
MMIN0 Y A VGND VNB nfet_01v8 m=1 w=0.4.2 l=0.15 mult=1
MMIP0 Y A VPWR VPB pfet_01v8_hvt m=2 w=0.84 l=0.15 mult=1
.ENDS sky130_fd_sc_hd__case_inv
