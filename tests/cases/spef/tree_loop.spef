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

*D_NET l 0.4

*CONN
*I x0:Y O
*I x1:A I

*CAP
1 l:1 0.2
2 l:2 0.1
3 x1:A 0.1

*RES
1 x0:Y l:1 0.1
2 l:1 l:2 0.1
3 l:2 x1:A 0.1
4 x1:A l:1 0.1
*END
