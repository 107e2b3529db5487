*SPEF "IEEE 1481-1998"
*DESIGN "totals"
*DATE "Mon Dec 21 2026"
*VENDOR "otter-ceff"
*PROGRAM "otter tests"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET t 30.02

*CONN
*I x0:Y O
*I x1:A I

*CAP
1 t:1 10.005000
2 t:2 10.005001
3 x1:A 10.005001

*RES
1 x0:Y t:1 0.1
2 t:1 t:2 0.1
3 t:2 x1:A 0.1
*END
