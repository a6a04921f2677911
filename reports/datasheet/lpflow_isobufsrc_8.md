# lpflow_isobufsrc_8

Written by `python -m agwire.liberty.datasheet` from the Liberty files in `lib/` alone; corners: tt_025C_1v80, tt_085C_1v60.

**Function:** X = (A&!SLEEP); isolation cell (data A, enable SLEEP)
  
**Footprint:** sky130_fd_sc_hd__isobufsrc, area 23.7728 um2

## Pins

| pin | direction | corner | rise cap (fF) | fall cap (fF) | max_transition (ps) | max_capacitance (fF) |
|---|---|---|---|---|---|---|
| A | input | tt_025C_1v80 | 4.320 | 3.854 | 1500.000 | - |
| A | input | tt_085C_1v60 | 4.269 | 3.878 | 1500.000 | - |
| SLEEP | input | tt_025C_1v80 | 14.882 | 14.058 | 1500.000 | - |
| SLEEP | input | tt_085C_1v60 | 14.616 | 14.049 | 1500.000 | - |
| X | output | tt_025C_1v80 | - | - | 1500.000 | 393.800 |
| X | output | tt_085C_1v60 | - | - | 1500.000 | 339.600 |

## Timing (ps)

Each arc's delay and output transition at stated input slews (20-80 %) and loads, looked up in its tables as a timing tool does.

| arc | sense | corner | slew (ps) | load (fF) | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|---|---|
| A->X | positive_unate | tt_025C_1v80 | 50 | 5 | 157.4 | 158.4 | 67.1 | 34.4 |
| A->X | positive_unate | tt_025C_1v80 | 50 | 20 | 195.8 | 171.8 | 116.9 | 46.7 |
| A->X | positive_unate | tt_025C_1v80 | 300 | 5 | 223.8 | 263.8 | 68.4 | 38.5 |
| A->X | positive_unate | tt_025C_1v80 | 300 | 20 | 262.4 | 278.1 | 117.7 | 50.7 |
| A->X | positive_unate | tt_085C_1v60 | 50 | 5 | 189.8 | 186.5 | 78.0 | 41.1 |
| A->X | positive_unate | tt_085C_1v60 | 50 | 20 | 233.8 | 202.4 | 134.6 | 56.0 |
| A->X | positive_unate | tt_085C_1v60 | 300 | 5 | 273.1 | 296.5 | 79.4 | 45.3 |
| A->X | positive_unate | tt_085C_1v60 | 300 | 20 | 317.1 | 313.4 | 135.5 | 60.0 |
| SLEEP->X | negative_unate | tt_025C_1v80 | 50 | 5 | 77.2 | 29.8 | 68.3 | 17.6 |
| SLEEP->X | negative_unate | tt_025C_1v80 | 50 | 20 | 117.1 | 41.2 | 118.2 | 27.9 |
| SLEEP->X | negative_unate | tt_025C_1v80 | 300 | 5 | 157.5 | 45.0 | 101.8 | 48.6 |
| SLEEP->X | negative_unate | tt_025C_1v80 | 300 | 20 | 212.3 | 71.6 | 152.5 | 65.0 |
| SLEEP->X | negative_unate | tt_085C_1v60 | 50 | 5 | 87.6 | 36.4 | 78.8 | 20.3 |
| SLEEP->X | negative_unate | tt_085C_1v60 | 50 | 20 | 132.7 | 49.5 | 135.0 | 33.0 |
| SLEEP->X | negative_unate | tt_085C_1v60 | 300 | 5 | 166.5 | 67.1 | 114.4 | 53.3 |
| SLEEP->X | negative_unate | tt_085C_1v60 | 300 | 20 | 227.2 | 96.4 | 171.3 | 71.4 |

## Leakage (nW)

| state | tt_025C_1v80 | tt_085C_1v60 |
|---|---|---|
| !A&!SLEEP | 0.0013 | 0.0262 |
| !A&SLEEP | 0.0219 | 0.0193 |
| A&!SLEEP | 0.0089 | 0.1150 |
| A&SLEEP | 0.0271 | 0.0386 |
| cell_leakage_power | 0.0148 | 0.0498 |

## Internal energy (fJ per edge)

The output's rise_power and fall_power of each arc at the stated points, by the output's edge: the supplies' energy less 1/2 C V^2 of the load (which a tool counts as switching power), so a falling output's entry is near -1/2 C V^2 (agwire/char/power.py).  Input pins: their edges in the state `when` names, which holds the output, at the stated slews.

| arc or pin | corner | slew (ps) | load (fF) | rise_power | fall_power |
|---|---|---|---|---|---|
| A->X | tt_025C_1v80 | 50 | 5 | 86.656 | 63.912 |
| A->X | tt_025C_1v80 | 50 | 20 | 111.726 | 40.497 |
| A->X | tt_025C_1v80 | 300 | 5 | 85.353 | 62.955 |
| A->X | tt_025C_1v80 | 300 | 20 | 110.202 | 39.383 |
| A->X | tt_085C_1v60 | 50 | 5 | 70.181 | 51.555 |
| A->X | tt_085C_1v60 | 50 | 20 | 90.010 | 33.167 |
| A->X | tt_085C_1v60 | 300 | 5 | 69.119 | 50.844 |
| A->X | tt_085C_1v60 | 300 | 20 | 88.786 | 32.279 |
| SLEEP->X | tt_025C_1v80 | 50 | 5 | 66.387 | -18.574 |
| SLEEP->X | tt_025C_1v80 | 50 | 20 | 91.941 | -41.018 |
| SLEEP->X | tt_025C_1v80 | 300 | 5 | 66.335 | -21.396 |
| SLEEP->X | tt_025C_1v80 | 300 | 20 | 90.645 | -44.794 |
| SLEEP->X | tt_085C_1v60 | 50 | 5 | 53.417 | -14.318 |
| SLEEP->X | tt_085C_1v60 | 50 | 20 | 73.698 | -32.050 |
| SLEEP->X | tt_085C_1v60 | 300 | 5 | 53.009 | -16.864 |
| SLEEP->X | tt_085C_1v60 | 300 | 20 | 72.304 | -35.213 |
