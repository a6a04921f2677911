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

*D_NET n1 0.002
*CONN
*I u0:Y O
*I u1:A I
*CAP
1 n1:1 0.001
2 n1:2 0.001
*RES
1 u0:Y n1:1 10
2 n1:1 n1:2 10
3 n1:2 u0:Y 10
4 n1:2 u1:A 10
*END
