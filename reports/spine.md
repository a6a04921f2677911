# Spine: sky130_fd_sc_hd__lpflow_clkinvkapwr_2, A->Y

Figures measured by `make test` (written with AGWIRE_REPORT=reports).
Wire figures: [wire.md](wire.md); chain and OpenSTA: [chain.md](chain.md).
Figures not yet met are listed in [UNMET.md](../UNMET.md).

## Against the kit's tt_025C_1v80 tables (median |error|)

| table | extracted | plain |
|---|---|---|
| cell_rise | 4.7% | 4.3% |
| cell_fall | 6.6% | 13.5% |
| rise_transition | 3.6% | 3.3% |
| fall_transition | 6.5% | 8.4% |
| all four | 5.2% | 7.0% |

Bounds: every table <= 10 % (extracted), <= 25 % (plain).

![kit errors](kit_errors.png)

## Input capacitance of A at tt_025C_1v80

| | ours (extracted) | kit | error |
|---|---|---|---|
| rise_capacitance | 5.057 fF | 5.526 fF | -8.5% |
| fall_capacitance | 4.750 fF | 4.849 fF | -2.0% |

Bound: 15 % (test_tables.PIN_CAP_REL).

## Held-out points (table lookup vs direct ngspice)

| corner | worst error / bound | worst relative error |
|---|---|---|
| tt_085C_1v60 | 0.81 | 4.06% |
| tt_025C_1v80 | 0.56 | 3.02% |

Bound: max(5 %, 2 ps) per value; a ratio <= 1 passes.

![held-out errors](heldout_errors.png)

## Planted faults (each must fail)

| fault | measured | bound |
|---|---|---|
| rise/fall swapped: held-out worst error / bound | 7.5 | 1 |
| time unit off by 1000: held-out worst error / bound | 19.8 | 1 |
| wrong timing_sense: sense error (bound 0) | 2 | 0 |
| nfet length doubled: kit median cell_fall / fall_transition | 15.2% / 17.5% | 10 % |

