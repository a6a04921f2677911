*SPEF "IEEE 1481-1998"
*DESIGN "stage"
*DATE "fixture"
*VENDOR "agwire"
*PROGRAM "agwire test case: sky130-like stage net"
*VERSION "1"
*DESIGN_FLOW "EXTERNAL_LOADS" "EXTERNAL_SLEWS" "MISSING_NETS"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

// met1/met2 0.125 ohm/sq at 0.14 um (0.893 ohm/um), met1 0.15 fF/um, met2 0.13 fF/um,
// via1 4.5 ohm, mcon 9.3 ohm; 200 um of wire cut in ~10 um pi pieces; pin loads as *L
*NAME_MAP
*1 n_stage
*2 u0
*3 u1
*4 u2
*5 u3
*6 a

*PORTS
*6 I

*D_NET *1 27.4
*CONN
*I *2:Y O *L 0 *D INVX
*I *3:A I *L 2.3
*I *4:A I *L 2.3
*I *5:A I *L 2.3
*CAP
1 *1:1 0.75
2 *1:2 1.6875
3 *1:3 0.65
4 *1:4 1.3
5 *1:5 1.3
6 *1:6 1.3
7 *1:7 1.3
8 *1:8 1.3
9 *1:9 1.3
10 *1:10 1.30625
11 *1:11 1.875
12 *1:12 0.9375
13 *1:13 0.65
14 *1:14 1.3
15 *1:15 1.3
16 *1:16 1.3
17 *1:17 1.3
18 *1:18 1.3
19 *1:19 0.65
20 *1:21 1.3125
21 *1:22 1.3125
22 *1:23 1.3125
23 *1:24 0.65625
*RES
1 *2:Y *1:1 0.0093
2 *1:1 *1:2 0.00892857
3 *1:2 *1:3 0.0045
4 *1:3 *1:4 0.00892857
5 *1:4 *1:5 0.00892857
6 *1:5 *1:6 0.00892857
7 *1:6 *1:7 0.00892857
8 *1:7 *1:8 0.00892857
9 *1:8 *1:9 0.00892857
10 *1:9 *1:10 0.00892857
11 *1:2 *1:11 0.0111607
12 *1:11 *1:12 0.0111607
13 *1:12 *3:A 0.0093
14 *1:10 *1:13 0.0045
15 *1:13 *1:14 0.00892857
16 *1:14 *1:15 0.00892857
17 *1:15 *1:16 0.00892857
18 *1:16 *1:17 0.00892857
19 *1:17 *1:18 0.00892857
20 *1:18 *1:19 0.00892857
21 *1:19 *1:20 0.0045
22 *1:20 *4:A 0.0093
23 *1:10 *1:21 0.0078125
24 *1:21 *1:22 0.0078125
25 *1:22 *1:23 0.0078125
26 *1:23 *1:24 0.0078125
27 *1:24 *5:A 0.0093
*END

*D_NET *6 1.2
*CONN
*P *6 I
*I *2:A I *L 2.3
*CAP
1 *6:1 0.6
2 *6:2 0.6
*RES
1 *6 *6:1 0.0045
2 *6:1 *6:2 0.0089
3 *6:2 *2:A 0.0093
*END
