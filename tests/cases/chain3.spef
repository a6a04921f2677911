*SPEF "IEEE 1481-1998"
*DESIGN "chain3"
*DATE "0"
*VENDOR "agwire"
*PROGRAM "agwire.spef"
*VERSION "0.1"
*DESIGN_FLOW "EXTERNAL_LOADS" "EXTERNAL_SLEWS" "MISSING_NETS"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
in I
out O

*D_NET n1 0.014845064
*CONN
*I X1:Y O
*I X2:A I
*CAP
1 X1:Y 0.0003454984
2 n1:1 0.0006909968
3 n1:2 0.0006909968
4 n1:3 0.0003454984
5 n1:4 0.00043808
6 n1:5 0.00087616
7 n1:6 0.00087616
8 n1:7 0.00087616
9 n1:8 0.00087616
10 n1:9 0.00087616
11 n1:10 0.00087616
12 n1:11 0.00087616
13 n1:12 0.00087616
14 n1:13 0.00087616
15 n1:14 0.00087616
16 n1:15 0.00087616
17 n1:16 0.00087616
18 n1:17 0.00043808
19 n1:18 0.0003454984
20 n1:19 0.0006909968
21 X2:A 0.0003454984
*RES
1 X1:Y n1:1 3.57142857
2 n1:1 n1:2 3.57142857
3 n1:2 n1:3 3.57142857
4 n1:3 n1:4 4.5
5 n1:4 n1:5 4.3956044
6 n1:5 n1:6 4.3956044
7 n1:6 n1:7 4.3956044
8 n1:7 n1:8 4.3956044
9 n1:8 n1:9 4.3956044
10 n1:9 n1:10 4.3956044
11 n1:10 n1:11 4.3956044
12 n1:11 n1:12 4.3956044
13 n1:12 n1:13 4.3956044
14 n1:13 n1:14 4.3956044
15 n1:14 n1:15 4.3956044
16 n1:15 n1:16 4.3956044
17 n1:16 n1:17 4.3956044
18 n1:17 n1:18 4.5
19 n1:18 n1:19 3.57142857
20 n1:19 X2:A 3.57142857
*END

*D_NET n2 0.0251464408
*CONN
*I X2:Y O
*I X3:A I
*CAP
1 X2:Y 0.000431873
2 n2:1 0.000863746
3 n2:2 0.000431873
4 n2:3 0.000437509583
5 n2:4 0.000875019167
6 n2:5 0.000875019167
7 n2:6 0.000875019167
8 n2:7 0.000875019167
9 n2:8 0.000875019167
10 n2:9 0.000875019167
11 n2:10 0.000875019167
12 n2:11 0.000875019167
13 n2:12 0.000875019167
14 n2:13 0.000875019167
15 n2:14 0.000875019167
16 n2:15 0.000875019167
17 n2:16 0.000875019167
18 n2:17 0.000875019167
19 n2:18 0.000875019167
20 n2:19 0.000875019167
21 n2:20 0.000875019167
22 n2:21 0.000875019167
23 n2:22 0.000875019167
24 n2:23 0.000875019167
25 n2:24 0.000875019167
26 n2:25 0.000875019167
27 n2:26 0.000875019167
28 n2:27 0.000437509583
29 n2:28 0.000403081467
30 n2:29 0.000806162933
31 n2:30 0.000806162933
32 X3:A 0.000403081467
*RES
1 X2:Y n2:1 4.46428571
2 n2:1 n2:2 4.46428571
3 n2:2 n2:3 4.5
4 n2:3 n2:4 4.38988095
5 n2:4 n2:5 4.38988095
6 n2:5 n2:6 4.38988095
7 n2:6 n2:7 4.38988095
8 n2:7 n2:8 4.38988095
9 n2:8 n2:9 4.38988095
10 n2:9 n2:10 4.38988095
11 n2:10 n2:11 4.38988095
12 n2:11 n2:12 4.38988095
13 n2:12 n2:13 4.38988095
14 n2:13 n2:14 4.38988095
15 n2:14 n2:15 4.38988095
16 n2:15 n2:16 4.38988095
17 n2:16 n2:17 4.38988095
18 n2:17 n2:18 4.38988095
19 n2:18 n2:19 4.38988095
20 n2:19 n2:20 4.38988095
21 n2:20 n2:21 4.38988095
22 n2:21 n2:22 4.38988095
23 n2:22 n2:23 4.38988095
24 n2:23 n2:24 4.38988095
25 n2:24 n2:25 4.38988095
26 n2:25 n2:26 4.38988095
27 n2:26 n2:27 4.38988095
28 n2:27 n2:28 4.5
29 n2:28 n2:29 4.16666667
30 n2:29 n2:30 4.16666667
31 n2:30 X3:A 4.16666667
*END

*D_NET out 0.0081552952
*CONN
*I X3:Y O
*P out O
*CAP
1 X3:Y 0.0002591238
2 out:1 0.0005182476
3 out:2 0.0002591238
4 out:3 0.000444925
5 out:4 0.00088985
6 out:5 0.00088985
7 out:6 0.00088985
8 out:7 0.00088985
9 out:8 0.00088985
10 out:9 0.00088985
11 out:10 0.00088985
12 out 0.000444925
*RES
1 X3:Y out:1 2.67857143
2 out:1 out:2 2.67857143
3 out:2 out:3 4.5
4 out:3 out:4 4.46428571
5 out:4 out:5 4.46428571
6 out:5 out:6 4.46428571
7 out:6 out:7 4.46428571
8 out:7 out:8 4.46428571
9 out:8 out:9 4.46428571
10 out:9 out:10 4.46428571
11 out:10 out 4.46428571
*END
