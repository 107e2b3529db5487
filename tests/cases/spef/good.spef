// met1 line of two sections between two clkinv_1, names through the name map
*SPEF "IEEE 1481-1998"
*DESIGN "m1_line_100"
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

*NAME_MAP
*1 m1_line_100
*2 x0
*3 sky130_fd_sc_hd__clkinv_1

*D_NET *1 0.4475

*CONN
*I *2:Y O *D *3
*I x1:A I

*CAP
1 x0:Y 0.0123
2 *1:1 0.4201
3 x1:A 0.0151

*RES
1 *2:Y *1:1 0.00446
2 *1:1 x1:A 0.00446 // far half
*END
