# The ring oscillator: lap, period and frequency

Measured by `make report` (tests/test_ro_lap.py); the same figures for one corner: `python -m agwire ro --corner C [--json]`.  The lap is the ring cut open at stage 0's input (`lap_in` -> ... -> `lap_out`, ro/agwire_ro_lap.v), timed by OpenSTA (sta/lap.tcl, delay calculator arnoldi) on our merged Liberty and the stage-net SPEF (tests/cases/ro/), the input transition iterated to the slew at `lap_out`.  ngspice runs the same open chain (extracted cells with sa/sb, the SPEF's own R and C, the library's driver waveform at the converged slews), and the closed ring from Magic's flat RC extraction of the routed layout (agwire/ro/ring.py): sleep held high, released, the period measured by ngspice's meas over 10 periods after 5, at the tap's output.

Bounds (agwire/gates.py): OpenSTA against the open chain 10% (the required lap accuracy) and 2% (the project's goal); against the closed ring 5%.  Times in ps, (%) is OpenSTA / ngspice - 1.

| corner | OpenSTA rise / fall / period | frequency | open chain rise / fall / period | (%) | closed ring period | frequency | (%) |
|---|---|---|---|---|---|---|---|
| tt_085C_1v60 | 2223.9 / 1909.0 / 4132.9 | 241.96 MHz | 2234.4 / 1912.4 / 4146.8 | -0.47 / -0.17 / -0.33 | 4262.3 | 234.61 MHz | -3.04 |
| tt_025C_1v80 | 1809.4 / 1542.6 / 3352.0 | 298.33 MHz | 1813.4 / 1542.8 / 3356.2 | -0.22 / -0.02 / -0.13 | 3464.3 | 288.66 MHz | -3.24 |

Input transition at `lap_in` (rise / fall, ps) and OpenSTA iterations: tt_085C_1v60 104.1 / 86.4, 2; tt_025C_1v80 88.7 / 70.4, 2.

## Where the closed ring differs

The open chain in ngspice agrees with OpenSTA within 0.47 % on every lap and period (the table above); against the closed ring OpenSTA's period is -3.04 % (tt_085C_1v60), -3.24 % (tt_025C_1v80). Measured at tt_085C_1v60 (tests/test_ro_lap.py::test_period_with_magic_wire_capacitance): with each stage net's capacitance in a copy of the SPEF scaled to Magic's wire capacitance of the same net (agwire.ro.magic_cap; Magic / OpenRCX - 1: n0 -1.6 %, n1 +13.5 %, n2 +10.3 %, n3 -3.2 %, n4 +3.1 %, n5 +10.6 %, n6 +3.8 %), OpenSTA's period goes from 4133 to 4236 ps and the open chain's from 4147 to 4250 ps, against the closed ring's 4262 ps: OpenSTA / closed ring - 1 goes from -3.04 % to -0.62 %, so 2.4 of its 3.0 points are the two extractors' wire capacitance, the rest lies in what the closed ring has and the lap has not (the cells' parasitics in place, the cut).

Capacitance of each stage net in the closed ring's RC netlist (after the repair of extresist's double count) against a C-only extraction of the same layout, fF: n0 20.42 / 20.42, n1 27.78 / 27.77, n2 23.08 / 23.08, n3 22.48 / 22.47, n4 23.62 / 23.59, n5 22.36 / 22.35, n6 23.72 / 23.72.

## Per stage (OpenSTA against the open chain)

| corner | edge | stage | OpenSTA | ngspice | (%) |
|---|---|---|---|---|---|
| tt_085C_1v60 | rise | cell s0 | 526.82 | 532.45 | -1.06 |
| tt_085C_1v60 | rise | wire s0/X->s1/A | 3.70 | 3.79 | -2.27 |
| tt_085C_1v60 | rise | cell s1 | 310.17 | 319.93 | -3.05 |
| tt_085C_1v60 | rise | wire s1/Y->s2/A | 4.35 | 4.32 | +0.56 |
| tt_085C_1v60 | rise | cell s2 | 399.88 | 388.06 | +3.05 |
| tt_085C_1v60 | rise | wire s2/X->s3/A | 4.56 | 4.74 | -3.92 |
| tt_085C_1v60 | rise | cell s3 | 156.52 | 158.87 | -1.48 |
| tt_085C_1v60 | rise | wire s3/Y->s4/A | 3.95 | 3.94 | +0.49 |
| tt_085C_1v60 | rise | cell s4 | 319.13 | 321.71 | -0.80 |
| tt_085C_1v60 | rise | wire s4/X->s5/A | 5.08 | 5.16 | -1.45 |
| tt_085C_1v60 | rise | cell s5 | 214.28 | 221.76 | -3.37 |
| tt_085C_1v60 | rise | wire s5/Y->s6/A | 3.61 | 3.63 | -0.44 |
| tt_085C_1v60 | rise | cell s6 | 266.86 | 261.10 | +2.20 |
| tt_085C_1v60 | rise | wire s6/X->lap_out | 4.98 | 4.96 | +0.48 |
| tt_085C_1v60 | fall | cell s0 | 290.33 | 291.02 | -0.24 |
| tt_085C_1v60 | fall | wire s0/X->s1/A | 3.55 | 3.65 | -2.76 |
| tt_085C_1v60 | fall | cell s1 | 158.41 | 162.03 | -2.24 |
| tt_085C_1v60 | fall | wire s1/Y->s2/A | 4.38 | 4.37 | +0.32 |
| tt_085C_1v60 | fall | cell s2 | 341.13 | 341.99 | -0.25 |
| tt_085C_1v60 | fall | wire s2/X->s3/A | 4.86 | 4.92 | -1.19 |
| tt_085C_1v60 | fall | cell s3 | 217.66 | 225.53 | -3.49 |
| tt_085C_1v60 | fall | wire s3/Y->s4/A | 3.94 | 3.89 | +1.26 |
| tt_085C_1v60 | fall | cell s4 | 475.45 | 468.18 | +1.55 |
| tt_085C_1v60 | fall | wire s4/X->s5/A | 4.76 | 4.97 | -4.11 |
| tt_085C_1v60 | fall | cell s5 | 162.92 | 163.18 | -0.16 |
| tt_085C_1v60 | fall | wire s5/Y->s6/A | 3.73 | 3.67 | +1.52 |
| tt_085C_1v60 | fall | cell s6 | 233.01 | 229.87 | +1.37 |
| tt_085C_1v60 | fall | wire s6/X->lap_out | 4.89 | 5.10 | -3.94 |
| tt_025C_1v80 | rise | cell s0 | 444.99 | 449.56 | -1.02 |
| tt_025C_1v80 | rise | wire s0/X->s1/A | 3.15 | 3.28 | -4.06 |
| tt_025C_1v80 | rise | cell s1 | 234.15 | 239.57 | -2.27 |
| tt_025C_1v80 | rise | wire s1/Y->s2/A | 3.69 | 3.67 | +0.41 |
| tt_025C_1v80 | rise | cell s2 | 321.48 | 311.46 | +3.22 |
| tt_025C_1v80 | rise | wire s2/X->s3/A | 3.86 | 4.05 | -4.55 |
| tt_025C_1v80 | rise | cell s3 | 128.69 | 130.57 | -1.44 |
| tt_025C_1v80 | rise | wire s3/Y->s4/A | 3.34 | 3.35 | -0.18 |
| tt_025C_1v80 | rise | cell s4 | 269.33 | 271.40 | -0.76 |
| tt_025C_1v80 | rise | wire s4/X->s5/A | 4.34 | 4.45 | -2.52 |
| tt_025C_1v80 | rise | cell s5 | 166.68 | 171.16 | -2.62 |
| tt_025C_1v80 | rise | wire s5/Y->s6/A | 3.06 | 3.09 | -0.77 |
| tt_025C_1v80 | rise | cell s6 | 218.46 | 213.56 | +2.29 |
| tt_025C_1v80 | rise | wire s6/X->lap_out | 4.21 | 4.21 | +0.02 |
| tt_025C_1v80 | fall | cell s0 | 231.76 | 232.33 | -0.24 |
| tt_025C_1v80 | fall | wire s0/X->s1/A | 3.00 | 3.10 | -3.28 |
| tt_025C_1v80 | fall | cell s1 | 130.25 | 133.26 | -2.26 |
| tt_025C_1v80 | fall | wire s1/Y->s2/A | 3.72 | 3.74 | -0.41 |
| tt_025C_1v80 | fall | cell s2 | 281.72 | 282.83 | -0.39 |
| tt_025C_1v80 | fall | wire s2/X->s3/A | 4.16 | 4.25 | -2.20 |
| tt_025C_1v80 | fall | cell s3 | 170.00 | 175.11 | -2.92 |
| tt_025C_1v80 | fall | wire s3/Y->s4/A | 3.33 | 3.29 | +1.08 |
| tt_025C_1v80 | fall | cell s4 | 381.28 | 373.26 | +2.15 |
| tt_025C_1v80 | fall | wire s4/X->s5/A | 4.03 | 4.23 | -4.73 |
| tt_025C_1v80 | fall | cell s5 | 134.28 | 134.25 | +0.03 |
| tt_025C_1v80 | fall | wire s5/Y->s6/A | 3.18 | 3.14 | +1.01 |
| tt_025C_1v80 | fall | cell s6 | 187.66 | 185.66 | +1.08 |
| tt_025C_1v80 | fall | wire s6/X->lap_out | 4.20 | 4.38 | -4.12 |

![per-stage errors](ro_stage_errors.png)

## One period of the closed ring

![one period](ro_period.png)

## Planted faults (tt_085C_1v60, OpenSTA against the good open chain)

| fault | worst lap | (%) | goal |
|---|---|---|---|
| stage 0's cell with its tt_025C_1v80 tables | rise | -5.41 | 2% |
| stage 0's ring arc with rise and fall swapped | fall | +19.44 | 2% |
| every stage net's R at 25 C (UNMET.md) | rise | -0.65 | 2% |

