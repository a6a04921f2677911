# lpflow_clkbufkapwr_4

Written by `python -m agwire.liberty.datasheet` from the Liberty files in `lib/` alone; corners: tt_025C_1v80, tt_085C_1v60.

**Function:** X = (A)
  
**Footprint:** sky130_fd_sc_hd__clkbufkapwr, area 7.5072 um2

## Pins

| pin | direction | corner | rise cap (fF) | fall cap (fF) | max_transition (ps) | max_capacitance (fF) |
|---|---|---|---|---|---|---|
| A | input | tt_025C_1v80 | 2.055 | 1.710 | 1500.000 | - |
| A | input | tt_085C_1v60 | 2.029 | 1.726 | 1500.000 | - |
| X | output | tt_025C_1v80 | - | - | 1500.000 | 574.500 |
| X | output | tt_085C_1v60 | - | - | 1500.000 | 501.100 |

## Timing (ps)

Each arc's delay and output transition at stated input slews (20-80 %) and loads, looked up in its tables as a timing tool does.

| arc | sense | corner | slew (ps) | load (fF) | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|---|---|
| A->X | positive_unate | tt_025C_1v80 | 50 | 5 | 123.8 | 144.2 | 33.7 | 31.2 |
| A->X | positive_unate | tt_025C_1v80 | 50 | 20 | 156.8 | 173.5 | 69.3 | 55.4 |
| A->X | positive_unate | tt_025C_1v80 | 300 | 5 | 200.6 | 249.7 | 40.4 | 36.9 |
| A->X | positive_unate | tt_025C_1v80 | 300 | 20 | 235.8 | 281.1 | 73.6 | 60.1 |
| A->X | positive_unate | tt_085C_1v60 | 50 | 5 | 149.8 | 170.1 | 41.2 | 37.6 |
| A->X | positive_unate | tt_085C_1v60 | 50 | 20 | 188.7 | 205.6 | 82.0 | 68.0 |
| A->X | positive_unate | tt_085C_1v60 | 300 | 5 | 242.0 | 281.0 | 47.9 | 43.3 |
| A->X | positive_unate | tt_085C_1v60 | 300 | 20 | 283.2 | 318.6 | 86.5 | 72.9 |

## Leakage (nW)

| state | tt_025C_1v80 | tt_085C_1v60 |
|---|---|---|
| !A | 0.0109 | 0.0168 |
| A | 0.0029 | 0.0147 |
| cell_leakage_power | 0.0069 | 0.0157 |

## Internal energy (fJ per edge)

The output's rise_power and fall_power of each arc at the stated points, by the output's edge: the supplies' energy less 1/2 C V^2 of the load (which a tool counts as switching power), so a falling output's entry is near -1/2 C V^2 (agwire/char/power.py).  Input pins: their edges in the state `when` names, which holds the output, at the stated slews.

| arc or pin | corner | slew (ps) | load (fF) | rise_power | fall_power |
|---|---|---|---|---|---|
| A->X | tt_025C_1v80 | 50 | 5 | 28.746 | 18.282 |
| A->X | tt_025C_1v80 | 50 | 20 | 53.920 | -4.778 |
| A->X | tt_025C_1v80 | 300 | 5 | 28.081 | 17.666 |
| A->X | tt_025C_1v80 | 300 | 20 | 52.916 | -5.775 |
| A->X | tt_085C_1v60 | 50 | 5 | 23.043 | 14.685 |
| A->X | tt_085C_1v60 | 50 | 20 | 42.945 | -3.494 |
| A->X | tt_085C_1v60 | 300 | 5 | 22.499 | 14.170 |
| A->X | tt_085C_1v60 | 300 | 20 | 42.156 | -4.290 |
