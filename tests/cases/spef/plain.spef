*SPEF "IEEE 1481-1998"
*DESIGN "plain"
*DATE "Sun Dec 20 2026"
*VENDOR "otter-ceff"
*PROGRAM "otter wire"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 10 NS
*C_UNIT 10 FF
*R_UNIT 100 OHM
*L_UNIT 1 UH

*D_NET plain_net 2.0

*CONN
*I x0:Y O
*I x1:A I

*CAP
1 x0:Y 0
2 plain_net:1 0.5
3 plain_net:2 1.25
4 x1:A 0.25

*RES
1 x0:Y plain_net:1 2.5
2 plain_net:2 plain_net:1 2.5
3 plain_net:2 x1:A 0.5
*END
