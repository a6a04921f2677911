# Three-stage chain: OpenSTA against ngspice

Made by `python -m agwire.chain` (libraries: the committed lib/tt_085C_1v60/ and lib/ramp/tt_085C_1v60/, merged, unless given).  Cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2, corner tt_085C_1v60 (tt models, 85 C, 1.60 V on KAPWR/VPWR/VPB), extracted (Magic, C-only) netlist in ngspice; OpenSTA reads the library, `tests/cases/chain3.v` and `tests/cases/chain3.spef`, delay calculator `arnoldi` unless said.
Two libraries: *ramp* (tables made with a linear input ramp) and *driver* (made with a real inverter's edge, written as its normalized_driver_waveform).  Each is checked against ngspice driving the chain's input with that library's own waveform at 100 ps (20-80 %), the set_input_transition; load 5 fF on `out`.  Delays 50 %-50 %, slews 20-80 %, in ps; (%) is OpenSTA / ngspice - 1.  Bounds (agwire/gates.py): cell delay 3%, stage slew 5%, path 3%.

| net | route | R total (ohm) | C total (fF) |
|---|---|---|---|
| n1 | met1 12 um / via1 / met2 64 um / via1 / met1 8 um | 84.0 | 14.85 |
| n2 | met1 10 um / via1 / met2 118 um / via1 / met1 14 um | 135.8 | 25.15 |
| out | met1 6 um / via1 / met2 40 um | 45.6 | 8.16 |

## Path in -> out

| input | path | ngspice, ramp in | OpenSTA, ramp lib | (%) | ngspice, driver in | OpenSTA, driver lib | (%) |
|---|---|---|---|---|---|---|---|
| rise | in -> out | 400.77 | 374.16 | -6.64 | 413.73 | 411.49 | -0.54 |
| fall | in -> out | 405.90 | 379.83 | -6.42 | 419.20 | 416.88 | -0.55 |

ngspice at tmax/4 and reltol/10 moves no path, cell delay or slew by more than 0.002 %.

## Per stage: delay

| input | stage | ngspice, ramp in | OpenSTA, ramp lib | (%) | ngspice, driver in | OpenSTA, driver lib | (%) |
|---|---|---|---|---|---|---|---|
| rise | cell X1 | 117.63 | 117.43 | -0.17 | 127.79 | 127.09 | -0.55 |
| rise | wire X1/Y->X2/A | 1.03 | 0.97 | -5.42 | 1.03 | 0.97 | -5.38 |
| rise | cell X2 | 156.47 | 140.75 | -10.05 | 159.24 | 158.85 | -0.25 |
| rise | wire X2/Y->X3/A | 2.43 | 2.43 | -0.02 | 2.43 | 2.42 | -0.43 |
| rise | cell X3 | 122.78 | 112.15 | -8.66 | 122.81 | 121.73 | -0.88 |
| rise | wire X3/Y->out | 0.43 | 0.43 | +0.52 | 0.43 | 0.43 | +0.52 |
| fall | cell X1 | 116.48 | 115.85 | -0.54 | 127.15 | 126.14 | -0.79 |
| fall | wire X1/Y->X2/A | 1.06 | 1.05 | -0.84 | 1.06 | 1.05 | -0.79 |
| fall | cell X2 | 160.33 | 146.84 | -8.41 | 162.88 | 163.67 | +0.49 |
| fall | wire X2/Y->X3/A | 2.37 | 2.28 | -3.63 | 2.37 | 2.28 | -3.63 |
| fall | cell X3 | 125.25 | 113.39 | -9.47 | 125.32 | 123.31 | -1.61 |
| fall | wire X3/Y->out | 0.43 | 0.42 | -1.84 | 0.43 | 0.43 | +0.50 |

## Per stage: output slew (cell output pin, and the net's far end)

| input | pin | ngspice, ramp in | OpenSTA, ramp lib | (%) | ngspice, driver in | OpenSTA, driver lib | (%) |
|---|---|---|---|---|---|---|---|
| rise | X1/Y | 94.36 | 92.96 | -1.49 | 105.44 | 103.63 | -1.72 |
| rise | X2/A | 94.49 | 92.97 | -1.61 | 105.56 | 103.64 | -1.82 |
| rise | X2/Y | 141.65 | 133.59 | -5.69 | 142.01 | 144.83 | +1.98 |
| rise | X3/A | 141.65 | 133.63 | -5.66 | 142.01 | 144.87 | +2.02 |
| rise | X3/Y | 88.52 | 75.52 | -14.68 | 88.53 | 88.45 | -0.09 |
| rise | out | 88.52 | 75.52 | -14.68 | 88.54 | 88.45 | -0.10 |
| fall | X1/Y | 91.30 | 92.89 | +1.74 | 102.75 | 104.29 | +1.50 |
| fall | X2/A | 91.21 | 92.90 | +1.85 | 102.67 | 104.30 | +1.59 |
| fall | X2/Y | 146.11 | 136.22 | -6.77 | 146.62 | 147.06 | +0.30 |
| fall | X3/A | 146.43 | 136.26 | -6.95 | 146.94 | 147.10 | +0.11 |
| fall | X3/Y | 87.96 | 73.83 | -16.07 | 87.98 | 87.11 | -0.99 |
| fall | out | 87.97 | 73.83 | -16.07 | 87.99 | 87.11 | -1.00 |

## Where the per-stage error came from

With the ramp library, X1 (driven by the ramp the tables were made with) is within 0.5 % of ngspice, but X2 and X3, driven by real edges of nearly the same 20-80 % slew, are 8.4 to 10.0 % off.  X2 alone in ngspice (its RC load and X3 kept), driven at X2/A by a linear ramp and by the driver waveform, each at the slew ngspice measures at X2/A in that library's chain: the ramp gives the ramp library's delay, the driver waveform the real edge's.  A real edge's slow approach to the rail, outside the 20-80 % that the slew states, delays the cell; the driver library's tables hold it, and every cell is within 1.6 %.

| library | chain input | X2/A edge | X2/A slew | X2 in chain | X2 alone, ramp | X2 alone, driver waveform | OpenSTA X2 |
|---|---|---|---|---|---|---|---|
| ramp | rise | fall | 94.49 | 156.47 | 142.12 | 155.26 | 140.75 |
| ramp | fall | rise | 91.21 | 160.33 | 146.55 | 158.81 | 146.84 |
| driver | rise | fall | 105.56 | 159.24 | 147.29 | 160.80 | 158.85 |
| driver | fall | rise | 102.67 | 162.88 | 151.12 | 163.94 | 163.67 |

## Delay calculator

OpenSTA's calculators that time the RC nets, on both libraries (sta/chain.tcl `set_delay_calculator`; the choice, `arnoldi`, is DELAY_CALC in agwire/chain.py).  `prima`, `ccs_ceff` gave `dmp_ceff_elmore`'s figures to the last printed digit: they need CCS output-current tables, which ours (NLDM) do not have, and then fall back to it.

| library | calculator | path rise (%) | path fall (%) | worst cell delay (%) | worst slew (%) |
|---|---|---|---|---|---|
| ramp | dmp_ceff_elmore | -7.13 | -6.83 | -10.37 (X2, rise) | -19.79 (out, fall) |
| ramp | dmp_ceff_two_pole | -7.14 | -6.83 | -10.38 (X2, rise) | -19.80 (out, fall) |
| ramp | arnoldi | -6.64 | -6.42 | -10.05 (X2, rise) | -16.07 (out, fall) |
| driver | dmp_ceff_elmore | -1.10 | -1.10 | -2.67 (X3, fall) | -5.45 (out, fall) |
| driver | dmp_ceff_two_pole | -1.11 | -1.11 | -2.68 (X3, fall) | -5.46 (out, fall) |
| driver | arnoldi | -0.54 | -0.55 | -1.61 (X3, fall) | +2.02 (X3/A, rise) |

Driver library, per figure (%):

| input | figure | ngspice (ps) | dmp_ceff_elmore | dmp_ceff_two_pole | arnoldi |
|---|---|---|---|---|---|
| rise | path | 413.73 | -1.10 | -1.11 | -0.54 |
| rise | cell X1 | 127.79 | -0.44 | -0.44 | -0.55 |
| rise | cell X2 | 159.24 | -0.69 | -0.70 | -0.25 |
| rise | cell X3 | 122.81 | -2.26 | -2.28 | -0.88 |
| rise | slew X1/Y | 105.44 | -3.62 | -3.62 | -1.72 |
| rise | slew X2/A | 105.56 | -3.70 | -3.74 | -1.82 |
| rise | slew X2/Y | 142.01 | -1.67 | -1.68 | +1.98 |
| rise | slew X3/A | 142.01 | -1.62 | -1.67 | +2.02 |
| rise | slew X3/Y | 88.53 | -4.35 | -4.36 | -0.09 |
| rise | slew out | 88.54 | -4.36 | -4.37 | -0.10 |
| fall | path | 419.20 | -1.10 | -1.11 | -0.55 |
| fall | cell X1 | 127.15 | -0.71 | -0.71 | -0.79 |
| fall | cell X2 | 162.88 | -0.15 | -0.15 | +0.49 |
| fall | cell X3 | 125.32 | -2.67 | -2.68 | -1.61 |
| fall | slew X1/Y | 102.75 | -2.06 | -2.06 | +1.50 |
| fall | slew X2/A | 102.67 | -1.95 | -1.97 | +1.59 |
| fall | slew X2/Y | 146.62 | -2.07 | -2.07 | +0.30 |
| fall | slew X3/A | 146.94 | -2.25 | -2.29 | +0.11 |
| fall | slew X3/Y | 87.98 | -5.45 | -5.46 | -0.99 |
| fall | slew out | 87.99 | -5.45 | -5.46 | -1.00 |
