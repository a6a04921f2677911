# Input waveforms: the check, and why one row per slew

Written by `python -m agwire.driver_report`: every figure below is from that one run.  The gate on the waveforms is tests/test_driver.py, which measures every row again on each test run.  Check code: `agwire/waveform_check.py`, decks `agwire/decks/wave_check.sp` and `wave_source.sp`.

## The waveform's own check

Every committed per-cell file (lib/<corner>/ and lib/ramp/<corner>/, 2 corners, 24 files) is read back with `liberty.read_drive`.  Each row goes into one deck as the PWL the characterisation applies (`Drive.points`), and ngspice's `.meas` times it at the file's own slew thresholds, over its `slew_derate_from_library`.  The 24 files hold 4 distinct waveform pairs, so one ngspice process measures them all.  Error = measured / index slew - 1.

| kind | corner | waveform | files | index rows | worst error (at slew) |
|---|---|---|---|---|---|
| driver | tt_085C_1v60 | agwire_driver_rise, agwire_driver_fall | 6 | 11 | +5.1e-07 (586 ps) |
| driver | tt_025C_1v80 | agwire_driver_rise, agwire_driver_fall | 6 | 11 | -4.5e-07 (89.5 ps) |
| ramp | tt_085C_1v60 | ramp | 6 | 11 | +2.5e-07 (802 ps) |
| ramp | tt_025C_1v80 | ramp | 6 | 11 | +2.5e-07 (802 ps) |

The 40 interpolated rows between index values (geometric midpoints) are checked too: the worst is +6.2e-07.  The gate is 1% (`gates.WAVEFORM_SLEW`).  The table holds both thresholds as breakpoints, so a row's slew is exact by construction: what is left is the 7 digits of the Liberty values and of meas's output.  Planted: the tt_085C_1v60 driver rows with times x1.011 and x0.989 measure -1.100e-02 to +1.100e-02, and 44 of their 44 edges fail the gate.

## Does the shape change with slew?

The time at which the edge completes each fraction of its swing, in units of the index slew, from the row's start (0.1% of the swing).  Driver waveforms at tt_085C_1v60, read from lib/tt_085C_1v60/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib:

| slew (ps) | rise 2 % | rise 10 % | rise 50 % | rise 90 % | rise 98 % | fall 2 % | fall 10 % | fall 50 % | fall 90 % | fall 98 % |
|---|---|---|---|---|---|---|---|---|---|---|
| 10 | 0.051 | 0.219 | 0.818 | 1.849 | 2.719 | 0.039 | 0.176 | 0.773 | 1.747 | 2.654 |
| 25.6 | 0.051 | 0.219 | 0.818 | 1.849 | 2.719 | 0.039 | 0.176 | 0.773 | 1.747 | 2.654 |
| 47.9 | 0.064 | 0.255 | 0.890 | 1.804 | 2.799 | 0.044 | 0.195 | 0.818 | 1.703 | 2.696 |
| 89.5 | 0.096 | 0.328 | 0.994 | 1.847 | 2.691 | 0.060 | 0.243 | 0.902 | 1.717 | 2.582 |
| 168 | 0.136 | 0.399 | 1.078 | 1.911 | 2.612 | 0.082 | 0.293 | 0.971 | 1.763 | 2.414 |
| 313 | 0.178 | 0.460 | 1.145 | 1.970 | 2.624 | 0.106 | 0.340 | 1.029 | 1.810 | 2.394 |
| 429 | 0.199 | 0.488 | 1.175 | 1.998 | 2.638 | 0.120 | 0.361 | 1.054 | 1.832 | 2.401 |
| 586 | 0.219 | 0.513 | 1.201 | 2.022 | 2.654 | 0.133 | 0.381 | 1.076 | 1.853 | 2.413 |
| 802 | 0.237 | 0.535 | 1.225 | 2.044 | 2.670 | 0.146 | 0.400 | 1.097 | 1.872 | 2.425 |
| 1100 | 0.254 | 0.554 | 1.245 | 2.063 | 2.685 | 0.159 | 0.417 | 1.115 | 1.889 | 2.438 |
| 1500 | 0.267 | 0.570 | 1.261 | 2.079 | 2.698 | 0.171 | 0.431 | 1.131 | 1.904 | 2.450 |
| largest row difference | 0.216 | 0.351 | 0.443 | 0.276 | 0.188 | 0.132 | 0.255 | 0.358 | 0.201 | 0.302 |

The 10 and 25.6 ps rows are one shape: below the slew the lightest load reaches, the generator scales that edge (agwire.char.driver).

The largest difference between rows: at tt_085C_1v60, from the start, 0.44 slew (rise) and 0.36 (fall); aligned at each row's 50 % crossing, 0.23 / 0.09 / 0.21 / 0.47 (rise) and 0.23 / 0.10 / 0.20 / 0.56 (fall) at 2 % / 10 % / 90 % / 98 %; at tt_025C_1v80, from the start, 0.38 slew (rise) and 0.38 (fall); aligned at each row's 50 % crossing, 0.20 / 0.08 / 0.23 / 0.40 (rise) and 0.24 / 0.11 / 0.19 / 0.60 (fall) at 2 % / 10 % / 90 % / 98 %.

## What one shape for all slews would cost

`lpflow_clkinvkapwr_2` A->Y at tt_085C_1v60, extracted netlist, run through `tables.simulate` twice: with the library's per-slew rows (lib/tt_085C_1v60), and with one shape, its middle row (313 ps) scaled in time to each index slew (its 20-80 % slew stays exact).  The figures are one shape / per-slew - 1; bold: past the chain's per-stage delay bound (3%, `gates.CHAIN_STAGE_DELAY`).

| slew (ps) | load (fF) | cell_rise (ps) | one shape | cell_fall (ps) | one shape | rise_tr | fall_tr |
|---|---|---|---|---|---|---|---|
| 10 | 0.5 | 20.63 | **-6.2 %** | 25.76 | **-4.4 %** | -4.0 % | -1.1 % |
| 10 | 12.3 | 53.07 | -2.6 % | 66.56 | -1.7 % | -0.1 % | -0.0 % |
| 10 | 301 | 811.44 | -0.2 % | 1012.98 | -0.1 % | +0.0 % | -0.0 % |
| 47.9 | 0.5 | 34.87 | -2.2 % | 38.19 | -1.6 % | -3.8 % | -3.1 % |
| 47.9 | 12.3 | 75.85 | **-4.8 %** | 86.73 | **-3.4 %** | -5.1 % | -3.1 % |
| 47.9 | 301 | 837.21 | -0.6 % | 1035.78 | -0.3 % | -0.0 % | -0.0 % |
| 89.5 | 0.5 | 45.56 | -0.8 % | 48.04 | -0.4 % | -1.4 % | -0.7 % |
| 89.5 | 12.3 | 93.10 | -1.4 % | 102.89 | -0.9 % | -2.1 % | -1.7 % |
| 89.5 | 301 | 860.69 | -0.5 % | 1057.50 | -0.3 % | -0.0 % | +0.0 % |
| 802 | 0.5 | 111.91 | +0.1 % | 115.62 | +0.0 % | +0.2 % | +0.0 % |
| 802 | 12.3 | 261.04 | +0.2 % | 259.88 | +0.0 % | +0.3 % | +0.1 % |
| 802 | 301 | 1254.85 | +0.4 % | 1429.71 | +0.3 % | +0.4 % | +0.3 % |
| 1500 | 0.5 | 138.35 | +0.2 % | 145.06 | +0.0 % | +0.2 % | +0.1 % |
| 1500 | 12.3 | 347.64 | +0.2 % | 343.41 | +0.1 % | +0.3 % | +0.1 % |
| 1500 | 301 | 1599.45 | +0.4 % | 1757.62 | +0.2 % | +0.6 % | +0.4 % |

One shape would move the inverter's timing by up to -6.2 % (cell_rise, 10 ps, 0.5 fF).  The largest |difference| per slew, over loads and the four tables: 10 ps 6.2 %; 47.9 ps 5.1 %; 89.5 ps 2.1 %; 802 ps 0.4 %; 1500 ps 0.6 %.  This is why the library carries one row per index slew.

The shape's variation and this delay effect have no gate: they describe the kit's inverter, not whether our files are right, and a bound on them would pin a measured number to itself.  A library made with one shape would still agree with the waveform it declares; its error would show where real edges drive the cells: the chain (tests/test_chain.py).

## OpenSTA and the waveform's template

OpenSTA read lib/tt_085C_1v60/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib with no warning or error: our form puts the template in an `lu_table_template` with `variable_1 : input_net_transition; variable_2 : normalized_voltage`, as in the Liberty reference manual.  The same file with that template written as a `normalized_driver_waveform_template` group gives 2 lines (tests/test_driver.py asserts them):

    Warning 1256: <file> line 68, table template driver_waveform_11_19 not found.
    Warning 1256: <file> line 85, table template driver_waveform_11_19 not found.
