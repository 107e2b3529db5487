* subcircuit without its end

.SUBCKT sky130_fd_sc_hd__case_inv A VGND VNB VPB VPWR Y
MMIN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
