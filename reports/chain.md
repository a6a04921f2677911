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
| rise | 375.20 | 400.77 | -25.57 | -6.38 | 400.77 |
| fall | 381.13 | 405.90 | -24.77 | -6.10 | 405.90 |

## Per stage, input rise

| stage | OpenSTA | ngspice | (%) | slew at end OpenSTA | ngspice |
|---|---|---|---|---|---|
| cell X1 | 119.71 | 117.63 | +1.8 | 93.81 | 94.36 |
| wire X1/Y->X2/A | 1.01 | 1.03 | -1.5 | 93.85 | 94.49 |
| cell X2 | 141.06 | 156.47 | -9.8 | 129.44 | 141.65 |
| wire X2/Y->X3/A | 2.38 | 2.43 | -2.1 | 129.50 | 141.65 |
| cell X3 | 110.61 | 122.78 | -9.9 | 72.29 | 88.52 |
| wire X3/Y->out | 0.43 | 0.43 | +0.5 | 72.29 | 88.52 |

## Per stage, input fall

| stage | OpenSTA | ngspice | (%) | slew at end OpenSTA | ngspice |
|---|---|---|---|---|---|
| cell X1 | 115.60 | 116.48 | -0.8 | 89.52 | 91.30 |
| wire X1/Y->X2/A | 1.04 | 1.06 | -1.8 | 89.54 | 91.21 |
| cell X2 | 147.96 | 160.33 | -7.7 | 136.88 | 146.11 |
| wire X2/Y->X3/A | 2.34 | 2.37 | -1.1 | 136.94 | 146.43 |
| cell X3 | 113.76 | 125.25 | -9.2 | 70.99 | 87.96 |
| wire X3/Y->out | 0.43 | 0.43 | +0.5 | 70.99 | 87.97 |

## Where the per-stage error comes from

X1 is driven by a linear ramp: OpenSTA's X1 delay is within 1.8 % of ngspice.  X2 and X3 are driven by real edges of nearly the same 20-80 % slew and OpenSTA's delays are 7.7 to 9.9 % off.  The same X2, its RC load and X3 driven in ngspice by a *linear* ramp with the slew ngspice measured at X2/A:

| chain input | X2/A edge | X2 in chain (real edge) | X2 from linear ramp | OpenSTA X2 |
|---|---|---|---|---|
| rise | fall | 156.47 | 142.12 | 141.06 |
| fall | rise | 160.33 | 146.55 | 147.96 |
