# lpflow_isobufsrc_1

Written by `python -m agwire.liberty.datasheet` from the Liberty files in `lib/` alone; corners: tt_025C_1v80, tt_085C_1v60.

**Function:** X = (A&!SLEEP); isolation cell (data A, enable SLEEP)
  
**Footprint:** sky130_fd_sc_hd__isobufsrc, area 6.256 um2

## Pins

| pin | direction | corner | rise cap (fF) | fall cap (fF) | max_transition (ps) | max_capacitance (fF) |
|---|---|---|---|---|---|---|
| A | input | tt_025C_1v80 | 1.333 | 1.322 | 1500.000 | - |
| A | input | tt_085C_1v60 | 1.315 | 1.316 | 1500.000 | - |
| SLEEP | input | tt_025C_1v80 | 2.226 | 1.978 | 1500.000 | - |
| SLEEP | input | tt_085C_1v60 | 2.198 | 1.987 | 1500.000 | - |
| X | output | tt_025C_1v80 | - | - | 1500.000 | 72.100 |
| X | output | tt_085C_1v60 | - | - | 1500.000 | 60.200 |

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
| SLEEP->X | negative_unate | tt_025C_1v80 | 50 | 5 | 143.9 | 54.4 | 138.8 | 40.8 |
| SLEEP->X | negative_unate | tt_025C_1v80 | 50 | 20 | 355.0 | 108.5 | 426.2 | 102.7 |
| SLEEP->X | negative_unate | tt_025C_1v80 | 300 | 5 | 228.8 | 107.2 | 160.7 | 81.6 |
| SLEEP->X | negative_unate | tt_025C_1v80 | 300 | 20 | 451.9 | 194.0 | 436.0 | 149.6 |
| SLEEP->X | negative_unate | tt_085C_1v60 | 50 | 5 | 168.4 | 66.8 | 163.6 | 50.4 |
| SLEEP->X | negative_unate | tt_085C_1v60 | 50 | 20 | 414.9 | 133.3 | 501.2 | 129.6 |
| SLEEP->X | negative_unate | tt_085C_1v60 | 300 | 5 | 255.0 | 137.7 | 187.4 | 91.7 |
| SLEEP->X | negative_unate | tt_085C_1v60 | 300 | 20 | 514.1 | 235.8 | 511.4 | 174.0 |

## Leakage (nW)

| state | tt_025C_1v80 | tt_085C_1v60 |
|---|---|---|
| !A&!SLEEP | 0.0028 | 0.0110 |
| !A&SLEEP | 0.0027 | 0.0042 |
| A&!SLEEP | 0.0043 | 0.0109 |
| A&SLEEP | 0.0043 | 0.0089 |
| cell_leakage_power | 0.0035 | 0.0087 |

Not carried yet: internal power (UNMET.md).
