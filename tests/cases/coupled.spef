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

// two nets with one coupling capacitor listed in both
*D_NET n1 0.003
*CONN
*I u0:Y O
*I u1:A I
*CAP
1 n1:1 0.002
2 n1:1 n2:1 0.001
*RES
1 u0:Y n1:1 100
2 n1:1 u1:A 10
*END

*D_NET n2 0.003
*CONN
*I u2:Y O
*I u3:A I
*CAP
1 n2:1 0.002
2 n2:1 n1:1 0.001
*RES
1 u2:Y n2:1 100
2 n2:1 u3:A 10
*END
