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
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// *C_UNIT is missing
*D_NET n1 0.001
*CONN
*I u0:Y O
*I u1:A I
*CAP
1 n1:1 0.001
*RES
1 u0:Y n1:1 10
2 n1:1 u1:A 10
*END
