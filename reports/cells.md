# The six lpflow cells

Figures measured by `make report` (the test run, written with AGWIRE_REPORT=reports).
Wire figures: [wire.md](wire.md); chain and OpenSTA: [chain.md](chain.md); internal power: [power.md](power.md).
Figures not yet met are listed in [UNMET.md](../UNMET.md).

## Timing arcs

Kit medians: median |error| per table against the kit's tt_025C_1v80 tables (cell_rise / cell_fall / rise_transition / fall_transition, %).  Gated, like for like: the tables made with the linear ramp the kit's header declares (lib/ramp), extracted netlist with sa/sb from the layout; gate 10.0 % per table, 14.0 % for the rise tables of cells whose output pull-up sits on a diffusion strip of one or two gates (marked *; the control cells below give the reason).  Beside it: the same without sa/sb (`python -m agwire.char.lod_effect`), the library the project ships (driver-waveform edges) and its difference from the ramp's (points), and the plain netlist (driver edges; gate 25.0 %).  Held-out and dense: worst |table lookup - reference deck| / max(5 %, 2 ps), per corner (tt_085C_1v60 / tt_025C_1v80), the reference driven by the waveform read from the file under test; at most 1 passes.

| cell | arc | ramp, sa/sb (gated) | ramp, no sa/sb | driver (shipped) | driver - ramp | plain | held-out worst / bound | dense-sweep worst / bound |
|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso0p_1 * | A->X | 4.0 / 3.4 / 7.3 / 1.1 | 9.6 / 1.6 / 19.1 / 3.8 | 4.2 / 4.8 / 7.4 / 1.2 | +0.2 / +1.4 / +0.0 / +0.1 | 11.2 / 11.9 / 16.1 / 12.3 | 0.10 / 0.11 | 0.18 / 0.21 |
| lpflow_inputiso0p_1 * | SLEEP->X | 6.7 / 1.0 / 7.6 / 1.0 | 13.4 / 4.3 / 19.3 / 3.7 | 6.7 / 1.1 / 7.6 / 1.0 | -0.0 / +0.1 / +0.0 / +0.0 | 11.5 / 30.0 / 16.2 / 12.8 | 0.10 / 0.11 | 0.13 / 0.14 |
| lpflow_inputiso1p_1 * | A->X | 2.4 / 7.7 / 6.0 / 2.4 | 7.7 / 9.4 / 16.2 / 3.3 | 3.2 / 8.8 / 6.0 / 3.6 | +0.8 / +1.1 / -0.0 / +1.1 | 10.9 / 7.3 / 13.3 / 12.5 | 0.13 / 0.14 | 0.21 / 0.24 |
| lpflow_inputiso1p_1 * | SLEEP->X | 3.6 / 5.1 / 6.2 / 2.8 | 9.1 / 5.6 / 16.5 / 3.2 | 4.2 / 6.0 / 6.3 / 3.6 | +0.6 / +0.9 / +0.0 / +0.8 | 10.3 / 11.5 / 13.5 / 12.3 | 0.12 / 0.14 | 0.21 / 0.24 |
| lpflow_isobufsrc_1 * | A->X | 5.8 / 5.1 / 10.3 / 1.4 | 10.8 / 7.6 / 18.8 / 2.1 | 6.3 / 5.8 / 10.2 / 2.4 | +0.4 / +0.6 / -0.0 / +1.0 | 10.4 / 8.1 / 12.3 / 13.5 | 0.09 / 0.11 | 0.15 / 0.17 |
| lpflow_isobufsrc_1 * | SLEEP->X | 4.9 / 8.1 / 9.4 / 3.4 | 13.3 / 3.6 / 17.5 / 2.0 | 6.7 / 10.7 / 10.6 / 5.3 | +1.7 / +2.6 / +1.2 / +1.9 | 8.9 / 4.0 / 12.0 / 4.5 | 0.22 / 0.29 | 0.31 / 0.38 |
| lpflow_isobufsrc_8 | A->X | 3.2 / 5.3 / 1.3 / 2.6 | 2.2 / 12.5 / 2.3 / 3.1 | 4.5 / 6.3 / 1.2 / 3.3 | +1.2 / +0.9 / -0.1 / +0.7 | 21.4 / 2.4 / 29.7 / 29.5 | 0.07 / 0.09 | 0.12 / 0.14 |
| lpflow_isobufsrc_8 | SLEEP->X | 1.5 / 10.0 / 1.9 / 4.2 | 2.3 / 10.2 / 2.6 / 4.1 | 2.3 / 10.3 / 3.8 / 4.3 | +0.8 / +0.3 / +1.9 / +0.2 | 21.2 / 10.4 / 24.5 / 13.6 | 0.31 / 0.37 | 0.47 / 0.68 |
| lpflow_clkbufkapwr_4 | A->X | 4.0 / 1.6 / 8.8 / 5.0 | 5.2 / 5.2 / 7.7 / 5.5 | 3.2 / 1.8 / 8.5 / 5.5 | -0.7 / +0.2 / -0.3 / +0.5 | 16.8 / 5.2 / 14.1 / 11.8 | 0.11 / 0.14 | 0.18 / 0.21 |
| lpflow_clkinvkapwr_2 | A->Y | 2.3 / 2.5 / 2.0 / 4.5 | 4.7 / 5.7 / 2.3 / 6.6 | 3.9 / 2.3 / 2.1 / 3.8 | +1.7 / -0.2 / +0.0 / -0.7 | 6.8 / 6.2 / 4.7 / 8.1 | 0.32 / 0.36 | 0.44 / 0.48 |

Dense sweep: the reference deck at the centre of every grid cell (100 points per arc and corner).  Worst bilinear error over every arc: 0.68 of max(5 %, 2 ps), lpflow_isobufsrc_8 SLEEP->X at tt_025C_1v80.

## Control cells: length of diffusion by structure

Ordinary hd cells outside the product, extracted with sa/sb from their layouts as the product cells are, simulated at every point of the kit's own tables with its declared ramp (tt_025C_1v80) and compared there (tests/test_lod_class.py). Median |error| per table, %.  Class *: output pull-up pfets on a diffusion strip of one or two gates.

| cell | arc | class | with sa/sb | without sa/sb |
|---|---|---|---|---|
| inv_1 | A->Y | * | 9.2 / 2.7 / 12.9 / 1.8 | 25.8 / 3.9 / 29.6 / 3.2 |
| nor2_1 | A->Y | * | 7.0 / 4.4 / 13.9 / 2.7 | 18.9 / 1.6 / 24.5 / 0.3 |
| nor2_1 | B->Y | * | 10.7 / 4.4 / 13.5 / 3.3 | 23.0 / 0.5 / 24.4 / 1.0 |
| nand2_1 | A->Y | * | 7.8 / 11.0 / 9.7 / 10.6 | 18.0 / 5.8 / 19.4 / 7.0 |
| nand2_1 | B->Y | * | 7.4 / 9.5 / 10.6 / 10.6 | 17.6 / 3.5 / 20.7 / 6.6 |
| and2_1 | A->X |  | 1.7 / 2.9 / 4.3 / 0.9 | 4.7 / 4.4 / 11.4 / 2.9 |
| and2_1 | B->X |  | 1.1 / 2.5 / 4.3 / 1.2 | 3.5 / 2.4 / 11.4 / 3.2 |
| clkinv_2 | A->Y |  | 2.6 / 2.7 / 2.8 / 4.0 | 3.5 / 6.3 / 2.5 / 4.0 |
| buf_4 | A->X |  | 2.1 / 1.8 / 2.8 / 3.4 | 1.5 / 6.1 / 1.2 / 4.7 |

## Input pin capacitance

Ours (Liberty): the charge into the pin up to the input threshold, over the swing to it, with the driver edge at 50 ps and 4 fF (what its driver's delay sees), against the reference deck's .meas charge integral at both corners (gate +-0.2 %).  Against the kit at tt_025C_1v80, like for like: the whole-edge charge over VDD with the kit's declared ramp (gate +-15.0 %).

| cell | pin | rise: Liberty / whole edge / kit [fF] | fall: Liberty / whole edge / kit [fF] | whole edge vs kit (rise, fall) | Liberty vs reference, worst |
|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | A | 1.507 / 1.663 / 1.710 | 1.504 / 1.533 / 1.572 | -2.7%, -2.5% | 0.070 % |
| lpflow_inputiso0p_1 | SLEEP | 1.384 / 1.644 / 1.620 | 1.396 / 1.448 / 1.496 | +1.5%, -3.2% | 0.070 % |
| lpflow_inputiso1p_1 | A | 1.307 / 1.462 / 1.547 | 1.313 / 1.269 / 1.372 | -5.5%, -7.5% | 0.071 % |
| lpflow_inputiso1p_1 | SLEEP | 1.305 / 1.438 / 1.543 | 1.288 / 1.309 / 1.399 | -6.8%, -6.5% | 0.078 % |
| lpflow_isobufsrc_1 | A | 1.333 / 1.467 / 1.546 | 1.322 / 1.347 / 1.434 | -5.1%, -6.0% | 0.114 % |
| lpflow_isobufsrc_1 | SLEEP | 2.226 / 2.206 / 2.461 | 1.978 / 2.113 / 2.273 | -10.4%, -7.0% | 0.101 % |
| lpflow_isobufsrc_8 | A | 4.320 / 4.315 / 4.835 | 3.854 / 4.078 / 4.401 | -10.8%, -7.3% | 0.008 % |
| lpflow_isobufsrc_8 | SLEEP | 14.882 / 17.602 / 17.977 | 14.058 / 14.257 / 15.617 | -2.1%, -8.7% | 0.006 % |
| lpflow_clkbufkapwr_4 | A | 2.055 / 1.993 / 2.236 | 1.710 / 1.875 / 1.993 | -10.8%, -5.9% | 0.044 % |
| lpflow_clkinvkapwr_2 | A | 5.199 / 5.086 / 5.526 | 4.023 / 4.811 / 4.849 | -8.0%, -0.8% | 0.047 % |

## Leakage

cell_leakage_power (mean over the input states) against the kit at tt_025C_1v80: ratio ours / kit, gate [0.85, 2.0]; per state, ours / kit.  Against the second deck (a DC sweep's first point, read by ngspice's meas) at both corners, every state, gate +-1e-04.

| cell | ours / kit [nW] | ratio | per state: ours / kit | vs second deck, worst |
|---|---|---|---|---|
| lpflow_inputiso0p_1 | 0.00619 / 0.00530 | 1.17 | !A&!SLEEP 0.44, !A&SLEEP 1.03, A&!SLEEP 7.03, A&SLEEP 0.99 | 2.2e-07 |
| lpflow_inputiso1p_1 | 0.00287 / 0.00185 | 1.55 | !A&!SLEEP 0.54, !A&SLEEP 0.46, A&!SLEEP 3.64, A&SLEEP 11.98 | 3.1e-07 |
| lpflow_isobufsrc_1 | 0.00353 / 0.00218 | 1.62 | !A&!SLEEP 0.70, !A&SLEEP 5.02, A&!SLEEP 2.81, A&SLEEP 1.61 | 3.8e-07 |
| lpflow_isobufsrc_8 | 0.01485 / 0.00968 | 1.53 | !A&!SLEEP 0.32, !A&SLEEP 4.46, A&!SLEEP 0.53, A&SLEEP 2.14 | 3.6e-07 |
| lpflow_clkbufkapwr_4 | 0.00692 / 0.00460 | 1.50 | !A 2.23, A 0.68 | 2.1e-07 |
| lpflow_clkinvkapwr_2 | 0.00413 / 0.00391 | 1.06 | !A 0.12, A 1.14 | 6.2e-07 |

## Planted faults (each must fail)

| fault | measured | gate |
|---|---|---|
| clkinvkapwr_2 A->Y rise/fall swapped: held-out worst / bound | 4.88 | 1 |
| time unit off by 1000: held-out worst / bound | 19.8 | 1 |
| clkinvkapwr_2 wrong timing_sense: sense error | 2 | 0 |
| isobufsrc_1 SLEEP->X rise/fall swapped: held-out worst / bound | 59.8 | 1 |
| isobufsrc_1 SLEEP->X wrong timing_sense: sense error | 2 | 0 |
| isobufsrc_8 output pull-down nfet length doubled: A->X held-out worst / bound | 6.87 | 1 |
| isobufsrc_1 leakage states A&!SLEEP and !A&SLEEP swapped: worst relative error vs second deck | 1.57 | 0.0001 |
| isobufsrc_1 max_capacitance / max_transition at the grid's first index: error vs the last | -0.992, -0.993 | 1e-06 |
| clkinvkapwr_2 A->Y driver-waveform tables labelled with the ramp: held-out worst / bound | 2.96 | 1 |
| clkinvkapwr_2 A->Y ramp tables labelled with the driver waveform: held-out worst / bound | 2.32 | 1 |
| isobufsrc_1 sa/sb dropped: kit median rise_transition (A, SLEEP), ramp | 18.8 % / 17.5 % | 14.0 % |
| clkinvkapwr_2 nfet length doubled: kit median cell_fall / fall_transition, ramp | 18.5 % / 17.3 % | 10.0 % |

## Held-out errors, all arcs

![held-out errors](heldout_errors.png)

## Errors against the kit, all arcs

![kit errors](kit_errors.png)

