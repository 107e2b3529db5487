*SPEF "IEEE 1481-1998"
*DESIGN "tree"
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

*D_NET b 1.0

*CONN
*I x0:Y O *D sky130_fd_sc_hd__nand2_4
*I x1:A I *D sky130_fd_sc_hd__clkinv_1
*I x2:B I

*CAP
1 x0:Y 0.1
2 b:1 0.4
3 x1:A 0.2
4 x2:B 0.3

*RES
1 x2:B b:1 0.3
2 b:1 x0:Y 0.1
3 x1:A b:1 0.2
*END
