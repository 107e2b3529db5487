*SPEF "IEEE 1481-1998"
*DESIGN "case"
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
*1 n
