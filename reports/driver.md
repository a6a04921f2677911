# Input waveforms: the check, and why one row per slew

Tests: `tests/test_driver.py`, which measure every row again on each run.  The
figures below were written before the netlists carried sa/sb (issue 15): the
driver inverter's edges have moved a little with them since, and the tests
hold the new rows to the same gates.  Check code: `agwire/waveform_check.py`, decks
`agwire/decks/wave_check.sp` and `wave_source.sp`.

## The waveform's own check

Every committed file (lib/<corner>/ and lib/ramp/<corner>/, both corners, 24
files) is read back with `liberty.read_drive`.  Each row goes into one deck
as the PWL the characterisation applies (`Drive.points`).  ngspice's `.meas`
times it at the file's own slew thresholds (20/80 %), over its
`slew_derate_from_library` (1).  The 24 files hold 4 distinct waveform pairs,
one per kind and corner (asserted), so one ngspice process measures them all,
in under a second.

| kind | corner | waveform | files | index rows | worst error |
|---|---|---|---|---|---|
| driver | tt_085C_1v60 | agwire_driver_rise | 6 | 11 | +5.0e-07 (802 ps) |
| driver | tt_085C_1v60 | agwire_driver_fall | 6 | 11 | -6.0e-07 (168 ps) |
| driver | tt_025C_1v80 | agwire_driver_rise | 6 | 11 | +5.0e-07 (802 ps) |
| driver | tt_025C_1v80 | agwire_driver_fall | 6 | 11 | -4.5e-07 (89.5 ps) |
| ramp | tt_085C_1v60 | ramp (rise, fall) | 6 | 11 | +2.5e-07 (802 ps) |
| ramp | tt_025C_1v80 | ramp (rise, fall) | 6 | 11 | +2.5e-07 (802 ps) |

The 10 interpolated rows between index values (geometric midpoints, as the
held-out points use them) are checked too: the worst is -6.3e-07.  The gate
is 1 % (`gates.WAVEFORM_SLEW`).  What is left is the 7 digits of the
Liberty values and of meas's output.  This is expected: the table holds both
thresholds as breakpoints, so a row's slew is exact by construction.
Planted faults: the tt_085C_1v60 driver rows with times x1.011 and x0.989
measure +1.100e-02 and -1.100e-02 at every index, and every one of them fails
the gate.

## Does the shape change with slew?  Yes

The time at which the edge completes each fraction of its swing, in units of
the index slew, from the row's start (0.1 % of the swing).  Driver
waveforms at tt_085C_1v60:

| slew (ps) | rise 2 % | 10 % | 50 % | 90 % | 98 % | fall 2 % | 10 % | 50 % | 90 % | 98 % |
|---|---|---|---|---|---|---|---|---|---|---|
| 10.0 | 0.049 | 0.212 | 0.809 | 1.855 | 2.677 | 0.040 | 0.182 | 0.784 | 1.747 | 2.719 |
| 25.6 | 0.049 | 0.212 | 0.809 | 1.855 | 2.677 | 0.040 | 0.182 | 0.784 | 1.747 | 2.719 |
| 47.9 | 0.059 | 0.241 | 0.870 | 1.797 | 2.750 | 0.046 | 0.203 | 0.833 | 1.705 | 2.754 |
| 89.5 | 0.089 | 0.309 | 0.969 | 1.826 | 2.682 | 0.063 | 0.253 | 0.918 | 1.728 | 2.571 |
| 168 | 0.125 | 0.374 | 1.046 | 1.882 | 2.593 | 0.086 | 0.305 | 0.989 | 1.778 | 2.404 |
| 313 | 0.164 | 0.432 | 1.110 | 1.938 | 2.594 | 0.112 | 0.354 | 1.049 | 1.828 | 2.404 |
| 429 | 0.184 | 0.459 | 1.138 | 1.963 | 2.605 | 0.126 | 0.376 | 1.075 | 1.851 | 2.415 |
| 586 | 0.203 | 0.482 | 1.162 | 1.986 | 2.619 | 0.140 | 0.397 | 1.099 | 1.872 | 2.428 |
| 802 | 0.220 | 0.504 | 1.185 | 2.007 | 2.633 | 0.154 | 0.416 | 1.120 | 1.892 | 2.443 |
| 1100 | 0.236 | 0.522 | 1.204 | 2.026 | 2.647 | 0.168 | 0.434 | 1.139 | 1.910 | 2.456 |
| 1500 | 0.249 | 0.538 | 1.220 | 2.041 | 2.659 | 0.180 | 0.449 | 1.156 | 1.925 | 2.469 |
| largest row difference | 0.200 | 0.326 | 0.411 | 0.244 | 0.156 | 0.140 | 0.268 | 0.372 | 0.220 | 0.350 |

The 10 and 25.6 ps rows are one shape.  Both are below what the bare
receiver reaches (37 ps), so they are the lightest load's edge, scaled.

The largest difference between rows is 0.41 slew (rise) and 0.37 slew
(fall), at 50 %.  A slow edge has a longer foot before 20 %.  If each row is
aligned at its 50 % crossing instead, the largest differences are 0.21 / 0.09 /
0.23 / 0.44 slew (rise, at 2 / 10 / 90 / 98 %) and 0.23 / 0.10 / 0.19 / 0.62
(fall).  At tt_025C_1v80 the same figures are 0.36 (rise) and 0.39 (fall) from
the start, and 0.37 and 0.66 at 98 % aligned at 50 %.

## What one shape for all slews would cost

`lpflow_clkinvkapwr_2` A->Y at tt_085C_1v60, extracted netlist, run through
`tables.simulate`.  The library's per-slew rows are compared with one shape:
the middle row (313 ps), scaled in time to each index slew (its 20-80 % slew
stays exact).  The figures are one shape / per-slew - 1:

| slew (ps) | load (fF) | cell_rise (ps) | one shape | cell_fall (ps) | one shape | rise_tr | fall_tr |
|---|---|---|---|---|---|---|---|
| 10 | 0.5 | 21.57 | **-6.4 %** | 24.92 | -4.3 % | -4.2 % | -1.2 % |
| 10 | 13.2 | 58.74 | -2.5 % | 67.31 | -1.5 % | -0.0 % | +0.0 % |
| 10 | 350 | 998.8 | -0.1 % | 1134.4 | -0.1 % | -0.0 % | +0.0 % |
| 47.9 | 0.5 | 36.59 | -2.3 % | 36.95 | -1.6 % | -3.6 % | -3.1 % |
| 47.9 | 13.2 | 82.19 | **-4.7 %** | 87.59 | **-3.5 %** | -4.5 % | -3.0 % |
| 47.9 | 350 | 1024.9 | -0.5 % | 1156.9 | -0.3 % | +0.0 % | +0.0 % |
| 89.5 | 0.5 | 48.32 | -0.9 % | 46.12 | -0.3 % | -1.5 % | -0.5 % |
| 89.5 | 13.2 | 100.55 | -1.5 % | 103.45 | -0.9 % | -2.4 % | -1.7 % |
| 89.5 | 350 | 1049.0 | -0.4 % | 1178.3 | -0.2 % | +0.0 % | +0.0 % |
| 802 | 0.5 | 133.69 | +0.2 % | 100.05 | +0.0 % | +0.2 % | +0.1 % |
| 802 | 13.2 | 292.34 | +0.2 % | 253.26 | +0.0 % | +0.3 % | +0.0 % |
| 802 | 350 | 1455.0 | +0.4 % | 1546.8 | +0.3 % | +0.4 % | +0.3 % |
| 1500 | 0.5 | 177.91 | +0.2 % | 114.67 | +0.0 % | +0.3 % | +0.1 % |
| 1500 | 13.2 | 401.80 | +0.3 % | 326.79 | +0.0 % | +0.4 % | +0.1 % |
| 1500 | 350 | 1824.0 | +0.5 % | 1877.3 | +0.2 % | +0.6 % | +0.5 % |

One shape would move the inverter's delay by up to -6.4 % (10 ps, 0.5 fF).
At a chain-like point (47.9 ps, 13 fF) it would move it by -4.7 % (rise) and
-3.5 % (fall).  That is more than issue 6's 3 % per stage.  Fast edges come
from lightly loaded drivers and have a short foot, while the 313 ps shape has
a long one.  With a long foot, the output starts moving earlier relative to
the input's 50 % point.  Above about 100 ps the shape settles and one shape
would be within 0.6 %.  This is why the library carries one row per index
slew.

The shape variation and this delay effect have no test.  They describe the
kit's inverter, not whether our files are right.  A bound on them would only
pin a measured number to itself.  A library made with one shape would still
agree with the waveform it declares.  Its error would show where real edges
drive the cells: the chain (tests/test_chain.py).

## OpenSTA and the waveform's template

OpenSTA 3.1 reads our form with no warning.  Our form puts the template in an
`lu_table_template` with `variable_1 : input_net_transition; variable_2 :
normalized_voltage`, as in the Liberty reference manual.  OpenSTA also reads
every lib/ramp/<corner>/*.lib with no warning (tests/test_sta.py).  The same file with that template written as a
`normalized_driver_waveform_template` group gives one warning per waveform
(tests/test_driver.py asserts these exact lines):

    Warning 1256: <file> line 50, table template driver_waveform_11_19 not found.
    Warning 1256: <file> line 67, table template driver_waveform_11_19 not found.
