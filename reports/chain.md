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
| rise | in -> out | 401.11 | 373.53 | -6.87 | 414.24 | 411.87 | -0.57 |
| fall | in -> out | 400.12 | 375.60 | -6.13 | 413.01 | 410.62 | -0.58 |

ngspice at tmax/4 and reltol/10 moves no path, cell delay or slew by more than 0.002 %.

## Per stage: delay

| input | stage | ngspice, ramp in | OpenSTA, ramp lib | (%) | ngspice, driver in | OpenSTA, driver lib | (%) |
|---|---|---|---|---|---|---|---|
| rise | cell X1 | 121.36 | 121.15 | -0.17 | 131.90 | 131.21 | -0.52 |
| rise | wire X1/Y->X2/A | 1.03 | 0.97 | -5.91 | 1.03 | 0.97 | -5.88 |
| rise | cell X2 | 150.97 | 135.71 | -10.11 | 153.53 | 153.16 | -0.24 |
| rise | wire X2/Y->X3/A | 2.43 | 2.43 | -0.18 | 2.43 | 2.42 | -0.59 |
| rise | cell X3 | 124.89 | 112.84 | -9.65 | 124.92 | 123.68 | -1.00 |
| rise | wire X3/Y->out | 0.43 | 0.43 | +0.51 | 0.43 | 0.43 | +0.51 |
| fall | cell X1 | 111.58 | 111.01 | -0.51 | 121.60 | 120.61 | -0.82 |
| fall | wire X1/Y->X2/A | 1.06 | 1.06 | -0.36 | 1.06 | 1.06 | -0.30 |
| fall | cell X2 | 163.67 | 150.04 | -8.33 | 166.48 | 167.13 | +0.39 |
| fall | wire X2/Y->X3/A | 2.38 | 2.28 | -4.09 | 2.38 | 2.28 | -4.08 |
| fall | cell X3 | 121.00 | 110.78 | -8.44 | 121.06 | 119.11 | -1.61 |
| fall | wire X3/Y->out | 0.43 | 0.43 | +0.50 | 0.43 | 0.43 | +0.51 |

## Per stage: output slew (cell output pin, and the net's far end)

| input | pin | ngspice, ramp in | OpenSTA, ramp lib | (%) | ngspice, driver in | OpenSTA, driver lib | (%) |
|---|---|---|---|---|---|---|---|
| rise | X1/Y | 97.54 | 96.03 | -1.55 | 108.50 | 106.60 | -1.75 |
| rise | X2/A | 97.67 | 96.04 | -1.67 | 108.62 | 106.61 | -1.85 |
| rise | X2/Y | 135.91 | 126.99 | -6.56 | 136.30 | 139.11 | +2.06 |
| rise | X3/A | 135.89 | 127.03 | -6.52 | 136.29 | 139.15 | +2.10 |
| rise | X3/Y | 89.39 | 75.91 | -15.08 | 89.41 | 89.29 | -0.13 |
| rise | out | 89.39 | 75.91 | -15.08 | 89.41 | 89.29 | -0.13 |
| fall | X1/Y | 87.38 | 88.81 | +1.64 | 98.94 | 100.22 | +1.30 |
| fall | X2/A | 87.30 | 88.83 | +1.75 | 98.85 | 100.23 | +1.39 |
| fall | X2/Y | 150.35 | 140.93 | -6.26 | 150.84 | 150.81 | -0.02 |
| fall | X3/A | 150.68 | 140.97 | -6.45 | 151.17 | 150.85 | -0.21 |
| fall | X3/Y | 86.32 | 73.09 | -15.32 | 86.34 | 85.39 | -1.10 |
| fall | out | 86.32 | 73.09 | -15.33 | 86.34 | 85.39 | -1.10 |

## Where the per-stage error came from

With the ramp library, X1 (driven by the ramp the tables were made with) is within 0.5 % of ngspice, but X2 and X3, driven by real edges of nearly the same 20-80 % slew, are 8.3 to 10.1 % off.  X2 alone in ngspice (its RC load and X3 kept), driven at X2/A by a linear ramp and by the driver waveform, each at the slew ngspice measures at X2/A in that library's chain: the ramp gives the ramp library's delay, the driver waveform the real edge's.  A real edge's slow approach to the rail, outside the 20-80 % that the slew states, delays the cell; the driver library's tables hold it, and every cell is within 1.6 %.

| library | chain input | X2/A edge | X2/A slew | X2 in chain | X2 alone, ramp | X2 alone, driver waveform | OpenSTA X2 |
|---|---|---|---|---|---|---|---|
| ramp | rise | fall | 97.67 | 150.97 | 137.04 | 149.83 | 135.71 |
| ramp | fall | rise | 87.30 | 163.67 | 149.87 | 162.11 | 150.04 |
| driver | rise | fall | 108.62 | 153.53 | 142.05 | 155.07 | 153.16 |
| driver | fall | rise | 98.85 | 166.48 | 154.54 | 167.41 | 167.13 |

## Delay calculator

OpenSTA's calculators that time the RC nets, on both libraries (sta/chain.tcl `set_delay_calculator`; the choice, `arnoldi`, is DELAY_CALC in agwire/chain.py).  `prima`, `ccs_ceff` gave `dmp_ceff_elmore`'s figures to the last printed digit: they need CCS output-current tables, which ours (NLDM) do not have, and then fall back to it.

| library | calculator | path rise (%) | path fall (%) | worst cell delay (%) | worst slew (%) |
|---|---|---|---|---|---|
| ramp | dmp_ceff_elmore | -7.38 | -6.50 | -10.94 (X3, rise) | -19.16 (out, fall) |
| ramp | dmp_ceff_two_pole | -7.39 | -6.51 | -10.96 (X3, rise) | -19.17 (out, fall) |
| ramp | arnoldi | -6.87 | -6.13 | -10.11 (X2, rise) | -15.33 (out, fall) |
| driver | dmp_ceff_elmore | -1.14 | -1.12 | -2.64 (X3, fall) | -5.65 (out, fall) |
| driver | dmp_ceff_two_pole | -1.15 | -1.12 | -2.65 (X3, fall) | -5.66 (out, fall) |
| driver | arnoldi | -0.57 | -0.58 | -1.61 (X3, fall) | +2.10 (X3/A, rise) |

Driver library, per figure (%):

| input | figure | ngspice (ps) | dmp_ceff_elmore | dmp_ceff_two_pole | arnoldi |
|---|---|---|---|---|---|
| rise | path | 414.24 | -1.14 | -1.15 | -0.57 |
| rise | cell X1 | 131.90 | -0.41 | -0.41 | -0.52 |
| rise | cell X2 | 153.53 | -0.66 | -0.67 | -0.24 |
| rise | cell X3 | 124.92 | -2.44 | -2.45 | -1.00 |
| rise | slew X1/Y | 108.50 | -3.57 | -3.57 | -1.75 |
| rise | slew X2/A | 108.62 | -3.64 | -3.67 | -1.85 |
| rise | slew X2/Y | 136.30 | -1.80 | -1.81 | +2.06 |
| rise | slew X3/A | 136.29 | -1.74 | -1.80 | +2.10 |
| rise | slew X3/Y | 89.41 | -4.30 | -4.31 | -0.13 |
| rise | slew out | 89.41 | -4.30 | -4.32 | -0.13 |
| fall | path | 413.01 | -1.12 | -1.12 | -0.58 |
| fall | cell X1 | 121.60 | -0.73 | -0.73 | -0.82 |
| fall | cell X2 | 166.48 | -0.24 | -0.25 | +0.39 |
| fall | cell X3 | 121.06 | -2.64 | -2.65 | -1.61 |
| fall | slew X1/Y | 98.94 | -2.34 | -2.34 | +1.30 |
| fall | slew X2/A | 98.85 | -2.24 | -2.26 | +1.39 |
| fall | slew X2/Y | 150.84 | -2.30 | -2.30 | -0.02 |
| fall | slew X3/A | 151.17 | -2.48 | -2.52 | -0.21 |
| fall | slew X3/Y | 86.34 | -5.65 | -5.66 | -1.10 |
| fall | slew out | 86.34 | -5.65 | -5.66 | -1.10 |
