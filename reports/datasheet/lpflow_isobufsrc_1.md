# lpflow_isobufsrc_1

Written by `python -m agwire.liberty.datasheet` from the Liberty files in `lib/` alone; corners: tt_025C_1v80, tt_085C_1v60.

**Function:** X = (A&!SLEEP); isolation cell (data A, enable SLEEP)
  
**Footprint:** sky130_fd_sc_hd__isobufsrc, area 6.256 um2

## Pins

| pin | direction | corner | rise cap (fF) | fall cap (fF) | max_transition (ps) | max_capacitance (fF) |
|---|---|---|---|---|---|---|
| A | input | tt_025C_1v80 | 1.333 | 1.322 | 1500.000 | - |
| A | input | tt_085C_1v60 | 1.315 | 1.316 | 1500.000 | - |
| SLEEP | input | tt_025C_1v80 | 2.226 | 1.977 | 1500.000 | - |
| SLEEP | input | tt_085C_1v60 | 2.198 | 1.986 | 1500.000 | - |
| X | output | tt_025C_1v80 | - | - | 1500.000 | 72.100 |
| X | output | tt_085C_1v60 | - | - | 1500.000 | 60.300 |

## Timing (ps)

Each arc's delay and output transition at stated input slews (20-80 %) and loads, looked up in its tables as a timing tool does.

| arc | sense | corner | slew (ps) | load (fF) | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|---|---|
| A->X | positive_unate | tt_025C_1v80 | 50 | 5 | 160.6 | 154.1 | 137.6 | 44.6 |
| A->X | positive_unate | tt_025C_1v80 | 50 | 20 | 371.9 | 212.1 | 426.1 | 105.8 |
| A->X | positive_unate | tt_025C_1v80 | 300 | 5 | 206.8 | 259.5 | 138.2 | 49.6 |
| A->X | positive_unate | tt_025C_1v80 | 300 | 20 | 418.2 | 320.0 | 426.4 | 108.9 |
| A->X | positive_unate | tt_085C_1v60 | 50 | 5 | 191.4 | 187.2 | 162.6 | 55.9 |
| A->X | positive_unate | tt_085C_1v60 | 50 | 20 | 438.1 | 259.3 | 501.1 | 134.4 |
| A->X | positive_unate | tt_085C_1v60 | 300 | 5 | 253.3 | 298.8 | 163.3 | 60.9 |
| A->X | positive_unate | tt_085C_1v60 | 300 | 20 | 500.4 | 373.5 | 501.4 | 137.5 |
| SLEEP->X | negative_unate | tt_025C_1v80 | 50 | 5 | 145.8 | 54.4 | 138.7 | 40.8 |
| SLEEP->X | negative_unate | tt_025C_1v80 | 50 | 20 | 356.5 | 108.5 | 426.2 | 102.7 |
| SLEEP->X | negative_unate | tt_025C_1v80 | 300 | 5 | 231.1 | 107.2 | 159.9 | 81.6 |
| SLEEP->X | negative_unate | tt_025C_1v80 | 300 | 20 | 453.5 | 194.0 | 435.8 | 149.6 |
| SLEEP->X | negative_unate | tt_085C_1v60 | 50 | 5 | 171.0 | 66.8 | 163.5 | 50.4 |
| SLEEP->X | negative_unate | tt_085C_1v60 | 50 | 20 | 416.9 | 133.3 | 501.2 | 129.6 |
| SLEEP->X | negative_unate | tt_085C_1v60 | 300 | 5 | 258.2 | 137.7 | 186.3 | 91.7 |
| SLEEP->X | negative_unate | tt_085C_1v60 | 300 | 20 | 516.3 | 235.8 | 511.2 | 174.0 |

## Leakage (nW)

| state | tt_025C_1v80 | tt_085C_1v60 |
|---|---|---|
| !A&!SLEEP | 0.0028 | 0.0110 |
| !A&SLEEP | 0.0027 | 0.0042 |
| A&!SLEEP | 0.0043 | 0.0109 |
| A&SLEEP | 0.0043 | 0.0089 |
| cell_leakage_power | 0.0035 | 0.0087 |

## Internal energy (fJ per edge)

The output's rise_power and fall_power of each arc at the stated points, by the output's edge: the supplies' energy less 1/2 C V^2 of the load (which a tool counts as switching power), so a falling output's entry is near -1/2 C V^2 (agwire/char/power.py).  Input pins: their edges in the state `when` names, which holds the output, at the stated slews.

| arc or pin | corner | slew (ps) | load (fF) | rise_power | fall_power |
|---|---|---|---|---|---|
| A->X | tt_025C_1v80 | 50 | 5 | 16.201 | 3.972 |
| A->X | tt_025C_1v80 | 50 | 20 | 40.841 | -19.976 |
| A->X | tt_025C_1v80 | 300 | 5 | 15.715 | 3.586 |
| A->X | tt_025C_1v80 | 300 | 20 | 40.364 | -20.260 |
| A->X | tt_085C_1v60 | 50 | 5 | 12.967 | 3.253 |
| A->X | tt_085C_1v60 | 50 | 20 | 32.400 | -15.669 |
| A->X | tt_085C_1v60 | 300 | 5 | 12.567 | 2.916 |
| A->X | tt_085C_1v60 | 300 | 20 | 32.032 | -15.927 |
| SLEEP->X | tt_025C_1v80 | 50 | 5 | 18.332 | -7.092 |
| SLEEP->X | tt_025C_1v80 | 50 | 20 | 42.893 | -31.264 |
| SLEEP->X | tt_025C_1v80 | 300 | 5 | 18.050 | -7.374 |
| SLEEP->X | tt_025C_1v80 | 300 | 20 | 42.512 | -31.462 |
| SLEEP->X | tt_085C_1v60 | 50 | 5 | 14.695 | -5.444 |
| SLEEP->X | tt_085C_1v60 | 50 | 20 | 34.071 | -24.543 |
| SLEEP->X | tt_085C_1v60 | 300 | 5 | 14.448 | -5.683 |
| SLEEP->X | tt_085C_1v60 | 300 | 20 | 33.791 | -24.700 |
| A when SLEEP | tt_025C_1v80 | 50 | - | 2.034 | 8.035 |
| A when SLEEP | tt_025C_1v80 | 300 | - | 1.844 | 7.960 |
| A when SLEEP | tt_085C_1v60 | 50 | - | 1.644 | 6.394 |
| A when SLEEP | tt_085C_1v60 | 300 | - | 1.473 | 6.290 |
