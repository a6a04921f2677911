# The six lpflow cells

Figures measured by `make report` (the test run, written with AGWIRE_REPORT=reports).
Wire figures: [wire.md](wire.md); chain and OpenSTA: [chain.md](chain.md).
Figures not yet met are listed in [UNMET.md](../UNMET.md).

## Timing arcs

Kit medians: median |error| per table against the kit's tt_025C_1v80 tables (cell_rise / cell_fall / rise_transition / fall_transition, %): the library we ship (extracted netlist, driver-waveform input edges; gate 10.0 %), the same made with a linear ramp (lib/ramp, reported only), and the plain netlist (driver edges; gate 25.0 %).  The kit's header declares a linear "ramp" driver waveform; it does not say its tables were made with it.  Held-out and dense: worst |table lookup - reference deck| / max(5 %, 2 ps), per corner (tt_085C_1v60 / tt_025C_1v80), the reference driven by the waveform read from the file under test; at most 1 passes.

| cell | arc | kit medians, driver | kit medians, ramp | kit medians, plain | held-out worst / bound | dense-sweep worst / bound |
|---|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | A->X | 9.4 / 2.6 / 19.1 / 3.7 | 9.3 / 1.7 / 19.1 / 3.6 | 10.8 / 12.2 / 15.5 / 13.3 | 0.09 / 0.11 | 0.17 / 0.20 |
| lpflow_inputiso0p_1 | SLEEP->X | 13.7 / 4.6 / 19.3 / 3.6 | 13.1 / 4.3 / 19.3 / 3.6 | 11.9 / 30.9 / 15.6 / 13.9 | 0.09 / 0.11 | 0.13 / 0.15 |
| lpflow_inputiso1p_1 | A->X | 7.8 / 10.5 / 16.2 / 3.7 | 6.9 / 9.6 / 16.2 / 2.9 | 10.8 / 7.6 / 12.9 / 13.0 | 0.13 / 0.14 | 0.21 / 0.24 |
| lpflow_inputiso1p_1 | SLEEP->X | 9.9 / 6.2 / 16.5 / 3.4 | 8.5 / 5.7 / 16.5 / 2.9 | 9.7 / 11.8 / 13.1 / 12.8 | 0.12 / 0.14 | 0.20 / 0.23 |
| lpflow_isobufsrc_1 | A->X | 11.4 / 8.4 / 18.9 / 2.3 | 10.4 / 7.6 / 18.9 / 1.9 | 10.5 / 8.4 / 12.5 / 14.3 | 0.09 / 0.11 | 0.15 / 0.16 |
| lpflow_isobufsrc_1 | SLEEP->X | 14.1 / 5.6 / 18.9 / 3.2 | 13.0 / 3.8 / 16.9 / 2.0 | 8.4 / 4.2 / 11.4 / 4.6 | 0.24 / 0.31 | 0.32 / 0.41 |
| lpflow_isobufsrc_8 | A->X | 2.4 / 13.1 / 2.2 / 3.8 | 1.9 / 12.6 / 2.3 / 2.8 | 21.1 / 2.3 / 30.7 / 29.0 | 0.08 / 0.09 | 0.12 / 0.15 |
| lpflow_isobufsrc_8 | SLEEP->X | 2.2 / 11.7 / 2.6 / 3.9 | 2.2 / 11.3 / 2.6 / 4.1 | 21.8 / 10.3 / 25.0 / 13.2 | 0.33 / 0.38 | 0.50 / 0.74 |
| lpflow_clkbufkapwr_4 | A->X | 4.8 / 6.0 / 7.5 / 6.2 | 5.3 / 4.8 / 7.7 / 5.5 | 16.3 / 5.3 / 13.1 / 11.8 | 0.11 / 0.14 | 0.18 / 0.21 |
| lpflow_clkinvkapwr_2 | A->Y | 9.7 / 3.2 / 4.1 / 3.2 | 4.8 / 5.7 / 2.3 / 6.3 | 6.2 / 6.3 / 4.7 / 7.9 | 0.30 / 0.37 | 0.42 / 0.55 |

Dense sweep: the reference deck at the centre of every grid cell (100 points per arc and corner).  Worst bilinear error over every arc: 0.74 of max(5 %, 2 ps), lpflow_isobufsrc_8 SLEEP->X at tt_025C_1v80.

## Input pin capacitance

Ours (Liberty): the charge into the pin up to the input threshold, over the swing to it, with the driver edge at 50 ps and 4 fF (what its driver's delay sees), against the reference deck's .meas charge integral at both corners (gate +-0.2 %).  Against the kit at tt_025C_1v80, like for like: the whole-edge charge over VDD with the kit's declared ramp (gate +-15.0 %).

| cell | pin | rise: Liberty / whole edge / kit [fF] | fall: Liberty / whole edge / kit [fF] | whole edge vs kit (rise, fall) | Liberty vs reference, worst |
|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | A | 1.509 / 1.667 / 1.710 | 1.504 / 1.534 / 1.572 | -2.5%, -2.4% | 0.076 % |
| lpflow_inputiso0p_1 | SLEEP | 1.390 / 1.663 / 1.620 | 1.394 / 1.445 / 1.496 | +2.7%, -3.4% | 0.075 % |
| lpflow_inputiso1p_1 | A | 1.309 / 1.463 / 1.547 | 1.309 / 1.268 / 1.372 | -5.4%, -7.6% | 0.074 % |
| lpflow_inputiso1p_1 | SLEEP | 1.305 / 1.440 / 1.543 | 1.285 / 1.307 / 1.399 | -6.7%, -6.6% | 0.078 % |
| lpflow_isobufsrc_1 | A | 1.334 / 1.469 / 1.546 | 1.316 / 1.342 / 1.434 | -5.0%, -6.4% | 0.116 % |
| lpflow_isobufsrc_1 | SLEEP | 2.222 / 2.196 / 2.461 | 1.962 / 2.100 / 2.273 | -10.8%, -7.6% | 0.108 % |
| lpflow_isobufsrc_8 | A | 4.311 / 4.279 / 4.835 | 3.814 / 4.048 / 4.401 | -11.5%, -8.0% | 0.007 % |
| lpflow_isobufsrc_8 | SLEEP | 14.891 / 17.641 / 17.977 | 14.083 / 14.284 / 15.617 | -1.9%, -8.5% | 0.006 % |
| lpflow_clkbufkapwr_4 | A | 2.051 / 1.984 / 2.236 | 1.696 / 1.862 / 1.993 | -11.3%, -6.6% | 0.042 % |
| lpflow_clkinvkapwr_2 | A | 5.182 / 5.066 / 5.526 | 3.980 / 4.757 / 4.849 | -8.3%, -1.9% | 0.046 % |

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
| clkinvkapwr_2 A->Y rise/fall swapped: held-out worst / bound | 7.24 | 1 |
| time unit off by 1000: held-out worst / bound | 19.9 | 1 |
| clkinvkapwr_2 wrong timing_sense: sense error | 2 | 0 |
| isobufsrc_1 SLEEP->X rise/fall swapped: held-out worst / bound | 68.6 | 1 |
| isobufsrc_1 SLEEP->X wrong timing_sense: sense error | 2 | 0 |
| isobufsrc_8 output pull-down nfet length doubled: A->X held-out worst / bound | 6.91 | 1 |
| isobufsrc_1 leakage states A&!SLEEP and !A&SLEEP swapped: worst relative error vs second deck | 2.32 | 0.0001 |
| isobufsrc_1 max_capacitance / max_transition at the grid's first index: error vs the last | -0.992, -0.993 | 1e-06 |
| clkinvkapwr_2 A->Y driver-waveform tables labelled with the ramp: held-out worst / bound | 3 | 1 |
| clkinvkapwr_2 A->Y ramp tables labelled with the driver waveform: held-out worst / bound | 2.28 | 1 |
| clkinvkapwr_2 nfet length doubled: kit median cell_fall / fall_transition | 21.1 % / 22.3 % | 10.0 % |

## Held-out errors, all arcs

![held-out errors](heldout_errors.png)

## Errors against the kit, all arcs

![kit errors](kit_errors.png)

