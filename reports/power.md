# Internal power

Figures measured by `make report` (the test run, written with AGWIRE_REPORT=reports).  The convention is agwire/char/power.py's.

## Against the kit (tt_025C_1v80, ramp edges)

Median error of each table at the kit's own index points inside our range, our table read there by the tool's lookup (checks.against_kit's method).  Output tables: |ours - kit| / max(|kit|, 1/2 C V^2), with the kit's input-pin energy of the related pin added to its output table (the kit's input-pin groups carry no `when`, so a tool adds them on every edge of the pin and its output tables leave that energy out; ours hold it, and our input-pin groups count only in the state that holds the output).  Input-pin tables: |ours / kit - 1|.  Gates: 10% per table, output and input pins alike; a group past it is left out of the libraries and stands on UNMET.md (not listed here: lib/left_out.json).

| cell | arc or pin | rise_power median | fall_power median |
|---|---|---|---|
| lpflow_clkbufkapwr_4 | A->X | 1.4 % | 3.1 % |
| lpflow_clkinvkapwr_2 | A->Y | 1.3 % | 3.9 % |
| lpflow_inputiso0p_1 | A->X | 2.7 % | 3.1 % |
| lpflow_inputiso0p_1 | SLEEP->X | 2.8 % | 0.9 % |
| lpflow_inputiso1p_1 | A->X | 1.3 % | 5.9 % |
| lpflow_inputiso1p_1 | SLEEP->X | 2.3 % | 5.7 % |
| lpflow_isobufsrc_1 | A->X | 2.4 % | 1.7 % |
| lpflow_isobufsrc_1 | SLEEP->X | 0.7 % | 2.5 % |
| lpflow_isobufsrc_8 | A->X | 2.9 % | 0.9 % |
| lpflow_isobufsrc_8 | SLEEP->X | 0.6 % | 6.2 % |
| lpflow_inputiso0p_1 | pin A | 3.4 % | 3.7 % |
| lpflow_inputiso0p_1 | pin SLEEP | 5.7 % | 2.1 % |
| lpflow_inputiso1p_1 | pin SLEEP | 6.5 % | 7.3 % |
| lpflow_isobufsrc_1 | pin A | 6.7 % | 2.4 % |

## Against the reference deck, held-out points

Worst |table lookup - reference| over the bound max(5%, 0.05 fJ) at 8 seeded off-grid points (the reference: ngspice's .meas INTEG of every supply's current in its own deck, the convention applied by its own code).  1 is the gate.

| cell | arc or pin | tt_085C_1v60 | tt_025C_1v80 |
|---|---|---|---|
| lpflow_clkbufkapwr_4 | A->X | 0.02 | 0.02 |
| lpflow_clkinvkapwr_2 | A->Y | 0.09 | 0.10 |
| lpflow_inputiso0p_1 | A->X | 0.05 | 0.05 |
| lpflow_inputiso0p_1 | SLEEP->X | 0.03 | 0.03 |
| lpflow_inputiso1p_1 | A->X | 0.68 | 0.26 |
| lpflow_inputiso1p_1 | SLEEP->X | 0.77 | 0.29 |
| lpflow_isobufsrc_1 | A->X | 0.03 | 0.03 |
| lpflow_isobufsrc_1 | SLEEP->X | 0.51 | 0.54 |
| lpflow_isobufsrc_8 | A->X | 0.22 | 0.25 |
| lpflow_isobufsrc_8 | SLEEP->X | 0.16 | 0.15 |
| lpflow_inputiso0p_1 | pin A | 0.04 | 0.01 |
| lpflow_inputiso0p_1 | pin SLEEP | 0.11 | 0.11 |
| lpflow_inputiso1p_1 | pin SLEEP | 0.16 | 0.16 |
| lpflow_isobufsrc_1 | pin A | 0.27 | 0.25 |

![held-out power errors](power_heldout.png)

## Planted faults

Each on lpflow_isobufsrc_1 at tt_085C_1v60, checked by value against the reference deck; a worst ratio over 1 fails.

| fault | worst ratio |
|---|---|
| rise and fall swapped | 53.2 |
| factor of 2 | 20.1 |
| unit off by 1000 | 19997.1 |
| load energy not subtracted | 27.9 |
| when swapped | 18.1 |

## The ring's power, end to end

OpenSTA `report_power` on the laid-out ring with our Liberty and the corner's stage-net SPEF, every ring pin and the tap's output at two transitions per OpenSTA's predicted period (`set_power_activity -density`: the ring has no clock), sleep held low by case analysis; against the closed ring in ngspice (Magic's flat RC extraction of the routed layout): VPWR's average current over 10 periods times VPWR.  Wire share: the switching power that the SPEF adds over the pins' capacitance alone.

| corner | period (ns) | OpenSTA total (uW) | internal | switching (wire share) | leakage (nW) | ngspice (uW) | error | energy per period: OpenSTA / ngspice (fJ) |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 3.3520 | 262.34 | 86.07 (33%) | 176.28 (67%; wire 80%) | 0.050 | 269.63 | -2.7% | 879.4 / 934.1 (-5.9%) |
| tt_085C_1v60 | 4.1329 | 168.51 | 55.71 (33%) | 112.80 (67%; wire 80%) | 0.134 | 174.21 | -3.3% | 696.4 / 742.6 (-6.2%) |

The gate is on power at OpenSTA's predicted period, as the shuttle team will use it.  Per period the two differ by the closed ring's own period being longer (UNMET.md: the ring runs 3 % slower than predicted, mostly Magic's larger wire capacitance, which also draws more energy per period).

