# lpflow_inputiso1p_1

Written by `python -m agwire.liberty.datasheet` from the Liberty files in `lib/` alone; corners: tt_025C_1v80, tt_085C_1v60.

**Function:** X = (A|SLEEP); isolation cell (data A, enable SLEEP)
  
**Footprint:** sky130_fd_sc_hd__inputiso1p, area 6.256 um2

## Pins

| pin | direction | corner | rise cap (fF) | fall cap (fF) | max_transition (ps) | max_capacitance (fF) |
|---|---|---|---|---|---|---|
| A | input | tt_025C_1v80 | 1.307 | 1.313 | 1500.000 | - |
| A | input | tt_085C_1v60 | 1.289 | 1.305 | 1500.000 | - |
| SLEEP | input | tt_025C_1v80 | 1.305 | 1.288 | 1500.000 | - |
| SLEEP | input | tt_085C_1v60 | 1.289 | 1.281 | 1500.000 | - |
| X | output | tt_025C_1v80 | - | - | 1500.000 | 155.100 |
| X | output | tt_085C_1v60 | - | - | 1500.000 | 134.800 |

## Timing (ps)

Each arc's delay and output transition at stated input slews (20-80 %) and loads, looked up in its tables as a timing tool does.

| arc | sense | corner | slew (ps) | load (fF) | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|---|---|
| A->X | positive_unate | tt_025C_1v80 | 50 | 5 | 108.8 | 247.8 | 64.7 | 64.0 |
| A->X | positive_unate | tt_025C_1v80 | 50 | 20 | 210.2 | 322.1 | 207.5 | 128.1 |
| A->X | positive_unate | tt_025C_1v80 | 300 | 5 | 160.5 | 354.3 | 66.8 | 67.1 |
| A->X | positive_unate | tt_025C_1v80 | 300 | 20 | 262.0 | 429.9 | 208.0 | 130.5 |
| A->X | positive_unate | tt_085C_1v60 | 50 | 5 | 129.5 | 307.3 | 75.3 | 80.2 |
| A->X | positive_unate | tt_085C_1v60 | 50 | 20 | 245.2 | 399.9 | 239.0 | 161.7 |
| A->X | positive_unate | tt_085C_1v60 | 300 | 5 | 197.6 | 415.2 | 77.7 | 83.0 |
| A->X | positive_unate | tt_085C_1v60 | 300 | 20 | 313.6 | 509.0 | 239.6 | 163.9 |
| SLEEP->X | positive_unate | tt_025C_1v80 | 50 | 5 | 112.6 | 261.0 | 64.9 | 64.0 |
| SLEEP->X | positive_unate | tt_025C_1v80 | 50 | 20 | 214.1 | 335.8 | 207.6 | 128.1 |
| SLEEP->X | positive_unate | tt_025C_1v80 | 300 | 5 | 166.9 | 350.7 | 66.7 | 66.4 |
| SLEEP->X | positive_unate | tt_025C_1v80 | 300 | 20 | 268.6 | 426.7 | 208.2 | 130.1 |
| SLEEP->X | positive_unate | tt_085C_1v60 | 50 | 5 | 134.1 | 325.0 | 75.5 | 80.2 |
| SLEEP->X | positive_unate | tt_085C_1v60 | 50 | 20 | 249.9 | 418.4 | 239.2 | 161.7 |
| SLEEP->X | positive_unate | tt_085C_1v60 | 300 | 5 | 204.8 | 418.6 | 77.7 | 82.4 |
| SLEEP->X | positive_unate | tt_085C_1v60 | 300 | 20 | 321.0 | 513.0 | 239.8 | 163.5 |

## Leakage (nW)

| state | tt_025C_1v80 | tt_085C_1v60 |
|---|---|---|
| !A&!SLEEP | 0.0028 | 0.0141 |
| !A&SLEEP | 0.0003 | 0.0054 |
| A&!SLEEP | 0.0042 | 0.0067 |
| A&SLEEP | 0.0042 | 0.0054 |
| cell_leakage_power | 0.0029 | 0.0079 |

Not carried yet: internal power (UNMET.md).
