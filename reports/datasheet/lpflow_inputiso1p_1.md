# lpflow_inputiso1p_1

Written by `python -m agwire.liberty.datasheet` from the Liberty files in `lib/` alone; corners: tt_025C_1v80, tt_085C_1v60.

**Function:** X = (A|SLEEP); isolation cell (data A, enable SLEEP)
  
**Footprint:** sky130_fd_sc_hd__inputiso1p, area 6.256 um2

## Pins

| pin | direction | corner | rise cap (fF) | fall cap (fF) | max_transition (ps) | max_capacitance (fF) |
|---|---|---|---|---|---|---|
| A | input | tt_025C_1v80 | 1.307 | 1.313 | 1500.000 | - |
| A | input | tt_085C_1v60 | 1.289 | 1.305 | 1500.000 | - |
| SLEEP | input | tt_025C_1v80 | 1.305 | 1.287 | 1500.000 | - |
| SLEEP | input | tt_085C_1v60 | 1.289 | 1.280 | 1500.000 | - |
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
| SLEEP->X | positive_unate | tt_025C_1v80 | 50 | 5 | 112.6 | 263.5 | 64.9 | 64.0 |
| SLEEP->X | positive_unate | tt_025C_1v80 | 50 | 20 | 214.1 | 337.8 | 207.6 | 128.1 |
| SLEEP->X | positive_unate | tt_025C_1v80 | 300 | 5 | 166.9 | 353.6 | 66.7 | 66.3 |
| SLEEP->X | positive_unate | tt_025C_1v80 | 300 | 20 | 268.6 | 429.2 | 208.2 | 130.0 |
| SLEEP->X | positive_unate | tt_085C_1v60 | 50 | 5 | 134.1 | 328.5 | 75.5 | 80.2 |
| SLEEP->X | positive_unate | tt_085C_1v60 | 50 | 20 | 249.9 | 421.1 | 239.2 | 161.7 |
| SLEEP->X | positive_unate | tt_085C_1v60 | 300 | 5 | 204.8 | 422.7 | 77.7 | 82.4 |
| SLEEP->X | positive_unate | tt_085C_1v60 | 300 | 20 | 321.0 | 516.4 | 239.8 | 163.5 |

## Leakage (nW)

| state | tt_025C_1v80 | tt_085C_1v60 |
|---|---|---|
| !A&!SLEEP | 0.0028 | 0.0141 |
| !A&SLEEP | 0.0003 | 0.0054 |
| A&!SLEEP | 0.0042 | 0.0067 |
| A&SLEEP | 0.0042 | 0.0054 |
| cell_leakage_power | 0.0029 | 0.0079 |

## Internal energy (fJ per edge)

The output's rise_power and fall_power of each arc at the stated points, by the output's edge: the supplies' energy less 1/2 C V^2 of the load (which a tool counts as switching power), so a falling output's entry is near -1/2 C V^2 (agwire/char/power.py).  Input pins: their edges in the state `when` names, which holds the output, at the stated slews.

| arc or pin | corner | slew (ps) | load (fF) | rise_power | fall_power |
|---|---|---|---|---|---|
| A->X | tt_025C_1v80 | 50 | 5 | 15.406 | 4.128 |
| A->X | tt_025C_1v80 | 50 | 20 | 40.066 | -19.764 |
| A->X | tt_025C_1v80 | 300 | 5 | 14.883 | 3.894 |
| A->X | tt_025C_1v80 | 300 | 20 | 39.534 | -20.050 |
| A->X | tt_085C_1v60 | 50 | 5 | 12.316 | 3.391 |
| A->X | tt_085C_1v60 | 50 | 20 | 31.771 | -15.478 |
| A->X | tt_085C_1v60 | 300 | 5 | 11.901 | 3.172 |
| A->X | tt_085C_1v60 | 300 | 20 | 31.374 | -15.734 |
| SLEEP->X | tt_025C_1v80 | 50 | 5 | 15.940 | 5.198 |
| SLEEP->X | tt_025C_1v80 | 50 | 20 | 40.609 | -18.690 |
| SLEEP->X | tt_025C_1v80 | 300 | 5 | 15.488 | 4.908 |
| SLEEP->X | tt_025C_1v80 | 300 | 20 | 40.139 | -19.012 |
| SLEEP->X | tt_085C_1v60 | 50 | 5 | 12.775 | 4.258 |
| SLEEP->X | tt_085C_1v60 | 50 | 20 | 32.245 | -14.607 |
| SLEEP->X | tt_085C_1v60 | 300 | 5 | 12.421 | 4.008 |
| SLEEP->X | tt_085C_1v60 | 300 | 20 | 31.897 | -14.881 |
| SLEEP when A | tt_025C_1v80 | 50 | - | -1.509 | 1.566 |
| SLEEP when A | tt_025C_1v80 | 300 | - | -1.536 | 1.566 |
| SLEEP when A | tt_085C_1v60 | 50 | - | -1.179 | 1.246 |
| SLEEP when A | tt_085C_1v60 | 300 | - | -1.212 | 1.246 |
