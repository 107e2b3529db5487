*SPEF "IEEE 1481-1998"
*DESIGN "units"
*DATE "Sun Dec 20 2026"
*VENDOR "otter-ceff"
*PROGRAM "otter wire"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 100 US
*C_UNIT 1 PF
*R_UNIT 10 KOHM
*L_UNIT 10 MH

*D_NET u 0.003

*CONN
*I x0:Y O
*I x1:A I

*CAP
1 x1:A 0.003

*RES
1 x0:Y x1:A 0.02
*END
