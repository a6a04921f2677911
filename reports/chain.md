# Three-stage chain: OpenSTA against ngspice

Made by `python -m agwire.chain lib/sky130_fd_sc_hd__tt_085C_1v60.lib`.  Cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2, corner tt_085C_1v60 (tt models, 85 C, 1.60 V on KAPWR/VPWR/VPB), extracted (Magic, C-only) netlist in ngspice; OpenSTA reads `sky130_fd_sc_hd__tt_085C_1v60.lib`, `tests/cases/chain3.v` and `tests/cases/chain3.spef`.
Input transition 100 ps (20-80 %, linear ramp in ngspice), load 5 fF on `out`. Delays 50 %-50 %, in ps.

Stage nets (met1/met2 at min width 0.14 um, R and C from the kit's Magic tech file, see agwire/chain.py):

| net | route | R total (ohm) | C total (fF) |
|---|---|---|---|
| n1 | met1 12 um / via1 / met2 64 um / via1 / met1 8 um | 84.0 | 14.85 |
| n2 | met1 10 um / via1 / met2 118 um / via1 / met1 14 um | 135.8 | 25.15 |
| out | met1 6 um / via1 / met2 40 um | 45.6 | 8.16 |

## Path in -> out

| input edge | OpenSTA | ngspice | STA - ngspice | (%) | ngspice, tmax/4 reltol/10 |
|---|---|---|---|---|---|
| rise | 376.07 | 400.77 | -24.70 | -6.16 | 400.77 |
| fall | 381.61 | 405.90 | -24.29 | -5.98 | 405.90 |

## Per stage, input rise

| stage | OpenSTA | ngspice | (%) | slew at end OpenSTA | ngspice |
|---|---|---|---|---|---|
| cell X1 | 119.64 | 117.63 | +1.7 | 95.33 | 94.36 |
| wire X1/Y->X2/A | 1.02 | 1.03 | -0.5 | 95.38 | 94.49 |
| cell X2 | 141.67 | 156.47 | -9.5 | 130.87 | 141.65 |
| wire X2/Y->X3/A | 2.38 | 2.43 | -2.1 | 130.93 | 141.65 |
| cell X3 | 110.93 | 122.78 | -9.7 | 73.72 | 88.52 |
| wire X3/Y->out | 0.43 | 0.43 | +0.5 | 73.72 | 88.52 |

## Per stage, input fall

| stage | OpenSTA | ngspice | (%) | slew at end OpenSTA | ngspice |
|---|---|---|---|---|---|
| cell X1 | 115.56 | 116.48 | -0.8 | 91.40 | 91.30 |
| wire X1/Y->X2/A | 1.04 | 1.06 | -1.8 | 91.42 | 91.21 |
| cell X2 | 148.56 | 160.33 | -7.3 | 138.20 | 146.11 |
| wire X2/Y->X3/A | 2.35 | 2.37 | -0.7 | 138.26 | 146.43 |
| cell X3 | 113.68 | 125.25 | -9.2 | 72.41 | 87.96 |
| wire X3/Y->out | 0.42 | 0.43 | -1.8 | 72.41 | 87.97 |

## Where the per-stage error comes from

X1 is driven by a linear ramp: OpenSTA's X1 delay is within 1.7 % of ngspice.  X2 and X3 are driven by real edges of nearly the same 20-80 % slew and OpenSTA's delays are 7.3 to 9.7 % off.  The same X2, its RC load and X3 driven in ngspice by a *linear* ramp with the slew ngspice measured at X2/A:

| chain input | X2/A edge | X2 in chain (real edge) | X2 from linear ramp | OpenSTA X2 |
|---|---|---|---|---|
| rise | fall | 156.47 | 142.12 | 141.67 |
| fall | rise | 160.33 | 146.55 | 148.56 |
