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

Not carried yet: internal power (UNMET.md).
