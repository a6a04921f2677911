# The six lpflow cells

Figures measured by `make report` (the test run, written with AGWIRE_REPORT=reports).
Wire figures: [wire.md](wire.md); chain and OpenSTA: [chain.md](chain.md).
Figures not yet met are listed in [UNMET.md](../UNMET.md).

## Timing arcs

Kit medians: median |error| per table against the kit's tt_025C_1v80 tables (cell_rise / cell_fall / rise_transition / fall_transition, %), extracted netlist (gate 10.0 %) and plain netlist (gate 25.0 %).  Held-out and dense: worst |table lookup - reference deck| / max(5 %, 2 ps), per corner (tt_085C_1v60 / tt_025C_1v80); at most 1 passes.

| cell | arc | kit medians, extracted | kit medians, plain | held-out worst / bound | dense-sweep worst / bound |
|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | A->X | 9.3 / 1.7 / 19.1 / 3.6 | 10.6 / 12.0 / 15.5 / 13.6 | 0.09 / 0.26 | 0.17 / 0.23 |
| lpflow_inputiso0p_1 | SLEEP->X | 13.1 / 4.3 / 19.3 / 3.6 | 11.2 / 31.0 / 15.6 / 13.9 | 0.11 / 0.12 | 0.16 / 0.16 |
| lpflow_inputiso1p_1 | A->X | 6.9 / 9.6 / 16.2 / 2.9 | 10.3 / 8.6 / 12.7 / 13.5 | 0.14 / 0.16 | 0.24 / 0.26 |
| lpflow_inputiso1p_1 | SLEEP->X | 8.5 / 5.7 / 16.5 / 2.9 | 9.3 / 11.7 / 13.0 / 13.5 | 0.14 / 0.16 | 0.23 / 0.26 |
| lpflow_isobufsrc_1 | A->X | 10.4 / 7.6 / 18.9 / 1.9 | 10.6 / 8.5 / 12.4 / 14.6 | 0.28 / 0.13 | 0.25 / 0.36 |
| lpflow_isobufsrc_1 | SLEEP->X | 13.0 / 3.8 / 16.9 / 2.0 | 8.1 / 3.5 / 9.2 / 3.2 | 0.34 / 0.37 | 0.36 / 0.43 |
| lpflow_isobufsrc_8 | A->X | 1.9 / 12.6 / 2.3 / 2.8 | 21.3 / 4.8 / 30.3 / 30.5 | 0.10 / 0.20 | 0.16 / 0.19 |
| lpflow_isobufsrc_8 | SLEEP->X | 2.2 / 11.3 / 2.6 / 4.1 | 22.1 / 14.7 / 25.7 / 13.6 | 0.38 / 0.43 | 0.58 / 0.79 |
| lpflow_clkbufkapwr_4 | A->X | 5.3 / 4.8 / 7.7 / 5.5 | 17.0 / 6.1 / 13.1 / 12.7 | 0.27 / 0.23 | 0.30 / 0.41 |
| lpflow_clkinvkapwr_2 | A->Y | 4.8 / 5.7 / 2.3 / 6.3 | 4.2 / 8.7 / 3.1 / 9.3 | 0.39 / 0.49 | 0.50 / 0.60 |

Dense sweep: the reference deck at the centre of every grid cell (100 points per arc and corner).  Worst bilinear error over every arc: 0.79 of max(5 %, 2 ps), lpflow_isobufsrc_8 SLEEP->X at tt_025C_1v80.

## Input pin capacitance

Ours against the kit at tt_025C_1v80 (gate +-15.0 %), and against the reference deck's .meas charge integral at both corners (gate +-0.2 %).

| cell | pin | rise ours / kit [fF] | fall ours / kit [fF] | vs kit (rise, fall) | vs reference, worst |
|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | A | 1.667 / 1.710 | 1.534 / 1.572 | -2.5%, -2.4% | 0.032 % |
| lpflow_inputiso0p_1 | SLEEP | 1.663 / 1.620 | 1.444 / 1.496 | +2.6%, -3.5% | 0.032 % |
| lpflow_inputiso1p_1 | A | 1.463 / 1.547 | 1.268 / 1.372 | -5.4%, -7.6% | 0.034 % |
| lpflow_inputiso1p_1 | SLEEP | 1.439 / 1.543 | 1.307 / 1.399 | -6.7%, -6.6% | 0.030 % |
| lpflow_isobufsrc_1 | A | 1.469 / 1.546 | 1.342 / 1.434 | -5.0%, -6.4% | 0.046 % |
| lpflow_isobufsrc_1 | SLEEP | 2.195 / 2.461 | 2.100 / 2.273 | -10.8%, -7.6% | 0.046 % |
| lpflow_isobufsrc_8 | A | 4.278 / 4.835 | 4.048 / 4.401 | -11.5%, -8.0% | 0.004 % |
| lpflow_isobufsrc_8 | SLEEP | 17.640 / 17.977 | 14.283 / 15.617 | -1.9%, -8.5% | 0.008 % |
| lpflow_clkbufkapwr_4 | A | 1.983 / 2.236 | 1.861 / 1.993 | -11.3%, -6.6% | 0.021 % |
| lpflow_clkinvkapwr_2 | A | 5.065 / 5.526 | 4.756 / 4.849 | -8.4%, -1.9% | 0.022 % |

## Leakage

cell_leakage_power (mean over the input states) against the kit at tt_025C_1v80: ratio ours / kit, gate [0.85, 2.0]; per state, ours / kit.  Against the second deck (a DC sweep's first point, read by ngspice's meas) at both corners, every state, gate +-1e-04.

| cell | ours / kit [nW] | ratio | per state: ours / kit | vs second deck, worst |
|---|---|---|---|---|
| lpflow_inputiso0p_1 | 0.00620 / 0.00530 | 1.17 | !A&!SLEEP 0.44, !A&SLEEP 1.02, A&!SLEEP 7.14, A&SLEEP 0.98 | 1.4e-07 |
| lpflow_inputiso1p_1 | 0.00293 / 0.00185 | 1.58 | !A&!SLEEP 0.54, !A&SLEEP 0.56, A&!SLEEP 3.72, A&SLEEP 12.27 | 1.8e-07 |
| lpflow_isobufsrc_1 | 0.00355 / 0.00218 | 1.63 | !A&!SLEEP 0.69, !A&SLEEP 5.05, A&!SLEEP 2.91, A&SLEEP 1.58 | 3.6e-07 |
| lpflow_isobufsrc_8 | 0.01483 / 0.00968 | 1.53 | !A&!SLEEP 0.35, !A&SLEEP 4.47, A&!SLEEP 0.52, A&SLEEP 2.13 | 2.9e-07 |
| lpflow_clkbufkapwr_4 | 0.00692 / 0.00460 | 1.50 | !A 2.24, A 0.68 | 3.6e-07 |
| lpflow_clkinvkapwr_2 | 0.00412 / 0.00391 | 1.05 | !A 0.18, A 1.13 | 1.7e-07 |

## Planted faults (each must fail)

| fault | measured | gate |
|---|---|---|
| clkinvkapwr_2 A->Y rise/fall swapped: held-out worst / bound | 7.56 | 1 |
| time unit off by 1000: held-out worst / bound | 19.8 | 1 |
| clkinvkapwr_2 wrong timing_sense: sense error | 2 | 0 |
| isobufsrc_1 SLEEP->X rise/fall swapped: held-out worst / bound | 68.6 | 1 |
| isobufsrc_1 SLEEP->X wrong timing_sense: sense error | 2 | 0 |
| isobufsrc_8 output pull-down nfet length doubled: A->X held-out worst / bound | 6.91 | 1 |
| isobufsrc_1 leakage states A&!SLEEP and !A&SLEEP swapped: worst relative error vs second deck | 2.32 | 0.0001 |
| isobufsrc_1 max_capacitance / max_transition at the grid's first index: error vs the last | -0.992, -0.993 | 1e-06 |
| clkinvkapwr_2 nfet length doubled: kit median cell_fall / fall_transition | 15.1 % / 15.8 % | 10.0 % |

## Held-out errors, all arcs

![held-out errors](heldout_errors.png)

## Errors against the kit, all arcs

![kit errors](kit_errors.png)

