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

Not carried yet: internal power (UNMET.md).
