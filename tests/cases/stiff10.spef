*SPEF "IEEE 1481-1998"
*DESIGN "stiff10"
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

// Stiff 10-capacitor RC tree in the style of Figure 1 of "An Explicit RC-Circuit
// Delay Approximation Based on the First Three Moments of the Impulse Response"
// (Tutuianu, Dartu and Pileggi, Section 3.2): time constants from ~50 fs to
// ~4.5 ns.  Each capacitor sits on a sink pin lK:A (K = capacitor number) so
// that every node is reported; the paper looks at C4 = l4:A (Section 3.2,
// Figure 2).  Drive it with an ideal source (rdrv = 0), the paper's worst case
// for a two-pole model (Section 6).
// Topology: drv:Y -10- l1 -1k- l2 -100- l3 -5k- l4 -50- l5;  l2 -20k- l6 -100- l7;
//           l1 -200- l8 -10k- l9;  l4 -500- l10.

*D_NET stiff 1.888
*CONN
*I drv:Y O
*I l1:A I
*I l2:A I
*I l3:A I
*I l4:A I
*I l5:A I
*I l6:A I
*I l7:A I
*I l8:A I
*I l9:A I
*I l10:A I
*CAP
1 l1:A 1
2 l2:A 0.01
3 l3:A 0.1
4 l4:A 0.05
5 l5:A 0.001
6 l6:A 0.2
7 l7:A 0.005
8 l8:A 0.02
9 l9:A 0.002
10 l10:A 0.5
*RES
1 drv:Y l1:A 10
2 l1:A l2:A 1000
3 l2:A l3:A 100
4 l3:A l4:A 5000
5 l4:A l5:A 50
6 l2:A l6:A 20000
7 l6:A l7:A 100
8 l1:A l8:A 200
9 l8:A l9:A 10000
10 l4:A l10:A 500
*END
