* small CDL for the extraction tests

.SUBCKT sky130_fd_sc_hd__case_inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMIN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMIP0 Y A VPWR VPB pfet_01v8_hvt m=2 w=0.84 l=0.15 mult=3
.ENDS sky130_fd_sc_hd__case_inv

.SUBCKT sky130_fd_sc_hd__case_buf A VGND VNB VPB VPWR
+ X
MMIN0 n A VGND VNB nfet_01v8 w=0.65 l=0.15
MMIN1 X n VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS sky130_fd_sc_hd__case_buf
