// one 1 kohm section into a clkinv_1 input, written for the hand check of otter reduce
*SPEF "IEEE 1481-1998"
*DESIGN "single_rc"
*DATE "Sun Dec 20 2026"
*VENDOR "otter-ceff"
*PROGRAM "hand"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET single_rc 2

*CONN
*I x0:Y O *D sky130_fd_sc_hd__clkinv_1
*I x1:A I

*CAP
1 x1:A 2

*RES
1 x0:Y x1:A 1
*END
