# Wire delay: the planted fault, m2 with the wrong sign

Measured by tests/test_wire_fault.py in the test run (`make report`): a deliberate test bug (tests/faults/wire_m2_wrong_sign.patch) applied to a copy of agwire/wire, whose moment recursion then gives every node's m2, and so m3, the wrong sign.

Random tree (seed 3, 12 nodes, 300 ohm): correct worst |err|/bound 0.37; faulty formulas worst +25.936 % (+5.58 ps, |err|/bound 2.79).
Stage net: faulty formulas worst |err|/bound 0.21 (+5.926 %): the 50 % check alone cannot see this fault on a driver-dominated net; the sign screen in `node_delay` (moments must alternate in sign) refused it in 12 of 12 cases (sinks x drivers x inputs).
