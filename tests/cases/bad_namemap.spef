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

*NAME_MAP
*1 n1
*2 u0

*D_NET *1 0.001
*CONN
*I *2:Y O
*I *9:A I
*CAP
1 *1:1 0.001
*RES
1 *2:Y *1:1 10
2 *1:1 *9:A 10
*END
