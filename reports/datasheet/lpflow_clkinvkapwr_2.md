# lpflow_clkinvkapwr_2

Written by `python -m agwire.liberty.datasheet` from the Liberty files in `lib/` alone; corners: tt_025C_1v80, tt_085C_1v60.

**Function:** Y = (!A)
  
**Footprint:** sky130_fd_sc_hd__clkinvkapwr, area 5.0048 um2

## Pins

| pin | direction | corner | rise cap (fF) | fall cap (fF) | max_transition (ps) | max_capacitance (fF) |
|---|---|---|---|---|---|---|
| A | input | tt_025C_1v80 | 5.199 | 4.023 | 1500.000 | - |
| A | input | tt_085C_1v60 | 5.107 | 4.074 | 1500.000 | - |
| Y | output | tt_025C_1v80 | - | - | 1500.000 | 376.200 |
| Y | output | tt_085C_1v60 | - | - | 1500.000 | 300.600 |

## Timing (ps)

Each arc's delay and output transition at stated input slews (20-80 %) and loads, looked up in its tables as a timing tool does.

| arc | sense | corner | slew (ps) | load (fF) | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|---|---|
| A->Y | negative_unate | tt_025C_1v80 | 50 | 5 | 47.7 | 48.7 | 32.5 | 32.9 |
| A->Y | negative_unate | tt_025C_1v80 | 50 | 20 | 87.7 | 94.4 | 80.0 | 83.0 |
| A->Y | negative_unate | tt_025C_1v80 | 300 | 5 | 110.9 | 92.3 | 73.3 | 71.8 |
| A->Y | negative_unate | tt_025C_1v80 | 300 | 20 | 182.2 | 170.2 | 123.6 | 129.5 |
| A->Y | negative_unate | tt_085C_1v60 | 50 | 5 | 53.2 | 59.5 | 37.8 | 39.7 |
| A->Y | negative_unate | tt_085C_1v60 | 50 | 20 | 98.9 | 114.5 | 91.9 | 102.4 |
| A->Y | negative_unate | tt_085C_1v60 | 300 | 5 | 117.6 | 119.4 | 82.2 | 79.6 |
| A->Y | negative_unate | tt_085C_1v60 | 300 | 20 | 196.4 | 206.1 | 138.6 | 147.2 |

## Leakage (nW)

| state | tt_025C_1v80 | tt_085C_1v60 |
|---|---|---|
| !A | 0.0001 | 0.0029 |
| A | 0.0082 | 0.0195 |
| cell_leakage_power | 0.0041 | 0.0112 |

## Internal energy (fJ per edge)

The output's rise_power and fall_power of each arc at the stated points, by the output's edge: the supplies' energy less 1/2 C V^2 of the load (which a tool counts as switching power), so a falling output's entry is near -1/2 C V^2 (agwire/char/power.py).  Input pins: their edges in the state `when` names, which holds the output, at the stated slews.

| arc or pin | corner | slew (ps) | load (fF) | rise_power | fall_power |
|---|---|---|---|---|---|
| A->Y | tt_025C_1v80 | 50 | 5 | 23.333 | -11.923 |
| A->Y | tt_025C_1v80 | 50 | 20 | 48.260 | -35.211 |
| A->Y | tt_025C_1v80 | 300 | 5 | 23.205 | -12.705 |
| A->Y | tt_025C_1v80 | 300 | 20 | 47.610 | -36.574 |
| A->Y | tt_085C_1v60 | 50 | 5 | 18.691 | -9.211 |
| A->Y | tt_085C_1v60 | 50 | 20 | 38.350 | -27.632 |
| A->Y | tt_085C_1v60 | 300 | 5 | 18.471 | -9.984 |
| A->Y | tt_085C_1v60 | 300 | 20 | 37.816 | -28.759 |
