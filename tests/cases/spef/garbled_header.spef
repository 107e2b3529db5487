*SPEF "IEEE 1481-1998"
*DESIGN case
*DATE "Sun Dec 20 2026"
*VENDOR "otter-ceff"
*PROGRAM "otter wire"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET n 0.4475

*CONN
*I x0:Y O *D sky130_fd_sc_hd__clkinv_1
*I x1:A I

*CAP
1 x0:Y 0.0123
2 n:1 0.4201
3 x1:A 0.0151

*RES
1 x0:Y n:1 0.00446
2 n:1 x1:A 0.00446
*END
