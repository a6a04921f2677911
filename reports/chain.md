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
| rise | in -> out | 401.11 | 373.55 | -6.87 | 414.24 | 411.76 | -0.60 |
| fall | in -> out | 400.12 | 375.67 | -6.11 | 413.01 | 410.51 | -0.60 |

ngspice at tmax/4 and reltol/10 moves no path, cell delay or slew by more than 0.002 %.

## Per stage: delay

| input | stage | ngspice, ramp in | OpenSTA, ramp lib | (%) | ngspice, driver in | OpenSTA, driver lib | (%) |
|---|---|---|---|---|---|---|---|
| rise | cell X1 | 121.36 | 121.16 | -0.16 | 131.90 | 131.29 | -0.46 |
| rise | wire X1/Y->X2/A | 1.03 | 0.97 | -5.91 | 1.03 | 0.97 | -5.88 |
| rise | cell X2 | 150.97 | 135.68 | -10.13 | 153.53 | 153.03 | -0.32 |
| rise | wire X2/Y->X3/A | 2.43 | 2.43 | -0.18 | 2.43 | 2.42 | -0.59 |
| rise | cell X3 | 124.89 | 112.88 | -9.61 | 124.92 | 123.62 | -1.04 |
| rise | wire X3/Y->out | 0.43 | 0.43 | +0.51 | 0.43 | 0.43 | +0.51 |
| fall | cell X1 | 111.58 | 111.02 | -0.50 | 121.60 | 120.52 | -0.89 |
| fall | wire X1/Y->X2/A | 1.06 | 1.06 | -0.36 | 1.06 | 1.06 | -0.30 |
| fall | cell X2 | 163.67 | 150.04 | -8.33 | 166.48 | 167.21 | +0.44 |
| fall | wire X2/Y->X3/A | 2.38 | 2.28 | -4.09 | 2.38 | 2.28 | -4.08 |
| fall | cell X3 | 121.00 | 110.84 | -8.39 | 121.06 | 119.01 | -1.69 |
| fall | wire X3/Y->out | 0.43 | 0.43 | +0.50 | 0.43 | 0.43 | +0.51 |

## Per stage: output slew (cell output pin, and the net's far end)

| input | pin | ngspice, ramp in | OpenSTA, ramp lib | (%) | ngspice, driver in | OpenSTA, driver lib | (%) |
|---|---|---|---|---|---|---|---|
| rise | X1/Y | 97.54 | 95.98 | -1.60 | 108.50 | 106.56 | -1.79 |
| rise | X2/A | 97.67 | 95.99 | -1.72 | 108.62 | 106.56 | -1.90 |
| rise | X2/Y | 135.91 | 126.97 | -6.57 | 136.30 | 139.13 | +2.08 |
| rise | X3/A | 135.89 | 127.01 | -6.54 | 136.29 | 139.17 | +2.11 |
| rise | X3/Y | 89.39 | 75.87 | -15.12 | 89.41 | 89.27 | -0.15 |
| rise | out | 89.39 | 75.88 | -15.11 | 89.41 | 89.27 | -0.15 |
| fall | X1/Y | 87.38 | 88.81 | +1.64 | 98.94 | 100.21 | +1.29 |
| fall | X2/A | 87.30 | 88.82 | +1.74 | 98.85 | 100.22 | +1.38 |
| fall | X2/Y | 150.35 | 140.93 | -6.26 | 150.84 | 150.80 | -0.03 |
| fall | X3/A | 150.68 | 140.97 | -6.45 | 151.17 | 150.84 | -0.22 |
| fall | X3/Y | 86.32 | 73.09 | -15.32 | 86.34 | 85.36 | -1.13 |
| fall | out | 86.32 | 73.09 | -15.33 | 86.34 | 85.36 | -1.14 |

## Where the per-stage error came from

With the ramp library, X1 (driven by the ramp the tables were made with) is within 0.5 % of ngspice, but X2 and X3, driven by real edges of nearly the same 20-80 % slew, are 8.3 to 10.1 % off.  X2 alone in ngspice (its RC load and X3 kept), driven at X2/A by a linear ramp and by the driver waveform, each at the slew ngspice measures at X2/A in that library's chain: the ramp gives the ramp library's delay, the driver waveform the real edge's.  A real edge's slow approach to the rail, outside the 20-80 % that the slew states, delays the cell; the driver library's tables hold it, and every cell is within 1.7 %.

| library | chain input | X2/A edge | X2/A slew | X2 in chain | X2 alone, ramp | X2 alone, driver waveform | OpenSTA X2 |
|---|---|---|---|---|---|---|---|
| ramp | rise | fall | 97.67 | 150.97 | 137.04 | 149.83 | 135.68 |
| ramp | fall | rise | 87.30 | 163.67 | 149.87 | 162.11 | 150.04 |
| driver | rise | fall | 108.62 | 153.53 | 142.05 | 155.07 | 153.03 |
| driver | fall | rise | 98.85 | 166.48 | 154.54 | 167.41 | 167.21 |

## Delay calculator

OpenSTA's calculators that time the RC nets, on both libraries (sta/chain.tcl `set_delay_calculator`; the choice, `arnoldi`, is DELAY_CALC in agwire/chain.py).  `prima`, `ccs_ceff` gave `dmp_ceff_elmore`'s figures to the last printed digit: they need CCS output-current tables, which ours (NLDM) do not have, and then fall back to it.

| library | calculator | path rise (%) | path fall (%) | worst cell delay (%) | worst slew (%) |
|---|---|---|---|---|---|
| ramp | dmp_ceff_elmore | -7.39 | -6.51 | -10.92 (X3, rise) | -19.21 (out, fall) |
| ramp | dmp_ceff_two_pole | -7.40 | -6.51 | -10.94 (X3, rise) | -19.22 (out, fall) |
| ramp | arnoldi | -6.87 | -6.11 | -10.13 (X2, rise) | -15.33 (out, fall) |
| driver | dmp_ceff_elmore | -1.27 | -1.22 | -2.96 (X3, fall) | -5.80 (out, fall) |
| driver | dmp_ceff_two_pole | -1.28 | -1.23 | -2.98 (X3, fall) | -5.82 (out, fall) |
| driver | arnoldi | -0.60 | -0.60 | -1.69 (X3, fall) | +2.11 (X3/A, rise) |

Driver library, per figure (%):

| input | figure | ngspice (ps) | dmp_ceff_elmore | dmp_ceff_two_pole | arnoldi |
|---|---|---|---|---|---|
| rise | path | 414.24 | -1.27 | -1.28 | -0.60 |
| rise | cell X1 | 131.90 | -0.38 | -0.38 | -0.46 |
| rise | cell X2 | 153.53 | -1.03 | -1.05 | -0.32 |
| rise | cell X3 | 124.92 | -2.47 | -2.49 | -1.04 |
| rise | slew X1/Y | 108.50 | -4.40 | -4.40 | -1.79 |
| rise | slew X2/A | 108.62 | -4.47 | -4.51 | -1.90 |
| rise | slew X2/Y | 136.30 | -1.70 | -1.71 | +2.08 |
| rise | slew X3/A | 136.29 | -1.65 | -1.70 | +2.11 |
| rise | slew X3/Y | 89.41 | -4.25 | -4.26 | -0.15 |
| rise | slew out | 89.41 | -4.25 | -4.26 | -0.15 |
| fall | path | 413.01 | -1.22 | -1.23 | -0.60 |
| fall | cell X1 | 121.60 | -0.82 | -0.82 | -0.89 |
| fall | cell X2 | 166.48 | -0.20 | -0.20 | +0.44 |
| fall | cell X3 | 121.06 | -2.96 | -2.98 | -1.69 |
| fall | slew X1/Y | 98.94 | -2.18 | -2.18 | +1.29 |
| fall | slew X2/A | 98.85 | -2.08 | -2.10 | +1.38 |
| fall | slew X2/Y | 150.84 | -2.79 | -2.79 | -0.03 |
| fall | slew X3/A | 151.17 | -2.97 | -3.00 | -0.22 |
| fall | slew X3/Y | 86.34 | -5.80 | -5.81 | -1.13 |
| fall | slew out | 86.34 | -5.80 | -5.82 | -1.14 |
