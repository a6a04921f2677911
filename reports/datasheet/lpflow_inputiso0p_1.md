# lpflow_inputiso0p_1

Written by `python -m agwire.liberty.datasheet` from the Liberty files in `lib/` alone; corners: tt_025C_1v80, tt_085C_1v60.

**Function:** X = (!SLEEP&A); isolation cell (data A, enable SLEEP)
  
**Footprint:** sky130_fd_sc_hd__inputiso0p, area 7.5072 um2

## Pins

| pin | direction | corner | rise cap (fF) | fall cap (fF) | max_transition (ps) | max_capacitance (fF) |
|---|---|---|---|---|---|---|
| A | input | tt_025C_1v80 | 1.507 | 1.504 | 1500.000 | - |
| A | input | tt_085C_1v60 | 1.486 | 1.496 | 1500.000 | - |
| SLEEP | input | tt_025C_1v80 | 1.384 | 1.396 | 1500.000 | - |
| SLEEP | input | tt_085C_1v60 | 1.363 | 1.385 | 1500.000 | - |
| X | output | tt_025C_1v80 | - | - | 1500.000 | 157.600 |
| X | output | tt_085C_1v60 | - | - | 1500.000 | 136.800 |

## Timing (ps)

Each arc's delay and output transition at stated input slews (20-80 %) and loads, looked up in its tables as a timing tool does.

| arc | sense | corner | slew (ps) | load (fF) | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|---|---|
| A->X | positive_unate | tt_025C_1v80 | 50 | 5 | 134.9 | 181.4 | 65.8 | 45.6 |
| A->X | positive_unate | tt_025C_1v80 | 50 | 20 | 235.9 | 242.3 | 203.9 | 106.7 |
| A->X | positive_unate | tt_025C_1v80 | 300 | 5 | 184.5 | 297.1 | 68.2 | 49.6 |
| A->X | positive_unate | tt_025C_1v80 | 300 | 20 | 286.3 | 359.9 | 204.9 | 109.2 |
| A->X | positive_unate | tt_085C_1v60 | 50 | 5 | 167.2 | 219.0 | 77.8 | 56.7 |
| A->X | positive_unate | tt_085C_1v60 | 50 | 20 | 283.1 | 294.8 | 235.7 | 135.3 |
| A->X | positive_unate | tt_085C_1v60 | 300 | 5 | 229.8 | 341.5 | 80.5 | 60.5 |
| A->X | positive_unate | tt_085C_1v60 | 300 | 20 | 346.7 | 419.3 | 236.8 | 137.8 |
| SLEEP->X | negative_unate | tt_025C_1v80 | 50 | 5 | 219.4 | 186.2 | 65.9 | 44.4 |
| SLEEP->X | negative_unate | tt_025C_1v80 | 50 | 20 | 320.5 | 246.5 | 204.0 | 105.8 |
| SLEEP->X | negative_unate | tt_025C_1v80 | 300 | 5 | 319.3 | 231.8 | 66.2 | 44.5 |
| SLEEP->X | negative_unate | tt_025C_1v80 | 300 | 20 | 420.5 | 292.1 | 204.1 | 105.9 |
| SLEEP->X | negative_unate | tt_085C_1v60 | 50 | 5 | 267.0 | 230.4 | 78.0 | 55.6 |
| SLEEP->X | negative_unate | tt_085C_1v60 | 50 | 20 | 383.0 | 305.6 | 235.7 | 134.3 |
| SLEEP->X | negative_unate | tt_085C_1v60 | 300 | 5 | 372.5 | 292.5 | 78.3 | 55.7 |
| SLEEP->X | negative_unate | tt_085C_1v60 | 300 | 20 | 488.6 | 367.7 | 235.8 | 134.4 |

## Leakage (nW)

| state | tt_025C_1v80 | tt_085C_1v60 |
|---|---|---|
| !A&!SLEEP | 0.0028 | 0.0164 |
| !A&SLEEP | 0.0068 | 0.0166 |
| A&!SLEEP | 0.0082 | 0.0086 |
| A&SLEEP | 0.0069 | 0.0176 |
| cell_leakage_power | 0.0062 | 0.0148 |

## Internal energy (fJ per edge)

The output's rise_power and fall_power of each arc at the stated points, by the output's edge: the supplies' energy less 1/2 C V^2 of the load (which a tool counts as switching power), so a falling output's entry is near -1/2 C V^2 (agwire/char/power.py).  Input pins: their edges in the state `when` names, which holds the output, at the stated slews.

| arc or pin | corner | slew (ps) | load (fF) | rise_power | fall_power |
|---|---|---|---|---|---|
| A->X | tt_025C_1v80 | 50 | 5 | 16.182 | 4.480 |
| A->X | tt_025C_1v80 | 50 | 20 | 40.853 | -19.431 |
| A->X | tt_025C_1v80 | 300 | 5 | 15.733 | 4.106 |
| A->X | tt_025C_1v80 | 300 | 20 | 40.372 | -19.816 |
| A->X | tt_085C_1v60 | 50 | 5 | 12.916 | 3.670 |
| A->X | tt_085C_1v60 | 50 | 20 | 32.389 | -15.210 |
| A->X | tt_085C_1v60 | 300 | 5 | 12.574 | 3.350 |
| A->X | tt_085C_1v60 | 300 | 20 | 32.039 | -15.536 |
| SLEEP->X | tt_025C_1v80 | 50 | 5 | 25.129 | 3.839 |
| SLEEP->X | tt_025C_1v80 | 50 | 20 | 49.813 | -20.088 |
| SLEEP->X | tt_025C_1v80 | 300 | 5 | 24.804 | 3.255 |
| SLEEP->X | tt_025C_1v80 | 300 | 20 | 49.473 | -20.670 |
| SLEEP->X | tt_085C_1v60 | 50 | 5 | 20.058 | 3.171 |
| SLEEP->X | tt_085C_1v60 | 50 | 20 | 39.546 | -15.727 |
| SLEEP->X | tt_085C_1v60 | 300 | 5 | 19.764 | 2.694 |
| SLEEP->X | tt_085C_1v60 | 300 | 20 | 39.244 | -16.202 |
| A when SLEEP | tt_025C_1v80 | 50 | - | -2.618 | 2.620 |
| A when SLEEP | tt_025C_1v80 | 300 | - | -2.619 | 2.620 |
| A when SLEEP | tt_085C_1v60 | 50 | - | -2.072 | 2.073 |
| A when SLEEP | tt_085C_1v60 | 300 | - | -2.072 | 2.073 |
| SLEEP when !A | tt_025C_1v80 | 50 | - | 2.180 | 6.421 |
| SLEEP when !A | tt_025C_1v80 | 300 | - | 1.936 | 6.300 |
| SLEEP when !A | tt_085C_1v60 | 50 | - | 1.773 | 5.150 |
| SLEEP when !A | tt_085C_1v60 | 300 | - | 1.545 | 5.012 |
