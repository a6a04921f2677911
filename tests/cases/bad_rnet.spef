*SPEF "IEEE 1481-1998"
*DESIGN "bad"
*DATE "fixture"
*VENDOR "agwire"
*PROGRAM "agwire test case"
*VERSION "1"
*DESIGN_FLOW "EXTERNAL_LOADS"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*R_NET n1 0.001
*END
