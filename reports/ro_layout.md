# The reference ring oscillator: layout, extraction and sign-off

Measured by `make report` (the test run, written with AGWIRE_REPORT=reports) on the routed layout of `make ro` (OpenROAD-flow-scripts, sky130hd; `ro/config.mk`): tests/test_ro_extract.py, tests/test_ro_layout.py, tests/test_ro_signoff.py, tests/test_ro_wire.py.  The netlist and SDC are written from the reference ring oscillator's specification by `python -m agwire.ro.design`.

![the routed ring](ro_layout.png)

KLayout, the kit's layer colours; filler and tap cells and the power grid are left out of the picture (not the GDS).  The seven stages sit on a square, counterclockwise from s0; the tap (isobufsrc_8, to the port `out`) sits on n6 beside s0, the tie cell inside the ring beside s4.  Each kapwr cell's KAPWR strip is joined to the VPWR rail by a met1 bridge (`ro/kapwr_bridge.tcl`).

## Stage nets: routed length (spec 100-400 um, driver pin to farthest sink)

| net | driver | farthest sink | routed um | all wire um |
|---|---|---|---|---|
| n0 | s0 lpflow_isobufsrc_1 | s1:A | 118.6 | 118.6 |
| n1 | s1 lpflow_clkinvkapwr_2 | s2:A | 200.5 | 200.5 |
| n2 | s2 lpflow_inputiso0p_1 | s3:A | 200.9 | 200.9 |
| n3 | s3 lpflow_clkinvkapwr_2 | s4:A | 200.8 | 200.8 |
| n4 | s4 lpflow_inputiso1p_1 | s5:A | 200.3 | 200.3 |
| n5 | s5 lpflow_clkinvkapwr_2 | s6:A | 198.1 | 198.1 |
| n6 | s6 lpflow_clkbufkapwr_4 | s0:A | 198.7 | 199.0 |

## R and C per net and corner (OpenRCX, kit `nom` calibre rules, `max_res 0`)

R from the driver pin to the farthest sink in resistance, scaled from the kit resistors' tref (30 C) to the corner's `rc_temperature` with each layer's and via's tc1/tc2; C is the wire's (coupling grounded, pins excluded), the same at both corners.  Read from the extraction the test regenerated and compared with the committed SPEF fixtures.

| net | R tt_085C_1v60 ohm | R tt_025C_1v80 ohm | C fF |
|---|---|---|---|
| n0 | 192.3 | 163.2 | 19.42 |
| n1 | 320.2 | 272.0 | 23.20 |
| n2 | 320.9 | 272.6 | 19.92 |
| n3 | 312.4 | 263.7 | 21.94 |
| n4 | 320.6 | 272.0 | 21.65 |
| n5 | 316.6 | 269.1 | 19.08 |
| n6 | 318.8 | 270.3 | 20.81 |

## The two extractors side by side (wire C)

Magic extracts the routed GDS (kit magicrc); its wire C is the net's total less its pins' own capacitance, each cell extracted alone.  Gate: within +-15 % (each stage net's wire capacitance, OpenRCX (kit nom calibre rules) / Magic - 1: measured +1.6 to +3.3 % on nets mostly on met1 and -3.0 to -11.9 % on nets mostly on met2 (n1: 155 um of met2 over 57 met1 rails, where the two models of crossing and fringe capacitance part most); short nets would differ more (pin access is a fixed part), ours are 118-200 um.  A factor of 2 or a swapped net fails).

| net | OpenRCX fF | Magic wire fF | Magic pins fF | OpenRCX / Magic - 1 |
|---|---|---|---|---|
| n0 | 19.42 | 19.11 | 1.31 | +1.6 % |
| n1 | 23.20 | 26.33 | 1.44 | -11.9 % |
| n2 | 19.92 | 21.97 | 1.10 | -9.3 % |
| n3 | 21.94 | 21.23 | 1.24 | +3.3 % |
| n4 | 21.65 | 22.33 | 1.26 | -3.0 % |
| n5 | 19.08 | 21.11 | 1.24 | -9.6 % |
| n6 | 20.81 | 21.61 | 2.11 | -3.7 % |

## DRC

| tool | violations | planted: 2 met1 squares of 0.1 um (agwire_ro and sky130_fd_sc_hd__conb_1) | seconds |
|---|---|---|---|
| magic | 0 | Metal1 minimum area < 0.083um^2 (met1.6) x2, Metal1 width < 0.14um (met1.1) x5 | 25 |
| klayout | 0 | m1.1 x4, m1.6 x2, m1.x x2 | 34 |

Magic runs `drc(full)`; KLayout runs the kit's `sky130A_mr.drc` with FEOL, BEOL, off-grid and floating-metal checks (no seal ring: this is a block).  The planted squares are drawn into a copy of the GDS by tests/faults/ro_met1_square.rb, one in a cell master so that a count that missed the hierarchy would miss it.

## LVS (Magic extraction against the flow's power-aware netlist, Netgen with the kit's setup)

| case | Netgen's verdict | devices (layout, netlist) | nets (layout, netlist) |
|---|---|---|---|
| the routed layout | Circuits match uniquely. | (9, 9) | (13, 13) |
| planted: s2's A and SLEEP swapped in a copy of the netlist | Netlists do not match. | (9, 9) | (13, 13) |
| planted: the 4 KAPWR bridges removed from a copy of the GDS (tests/faults/ro_unbridge.rb) | Netlists do not match. | (9, 9) | (17, 13) |

## Power grid and the flow's own checks

| check | result |
|---|---|
| check_power_grid VPWR, as routed | connected |
| check_power_grid VPWR, planted: a copy of the database without its KAPWR bridges (tests/faults/ro_unbridge_odb.tcl) | open: PSM-0038, PSM-0039, PSM-0069 |
| flow: antenna (GRT-0012 antenna, ANT-0002 net and ANT-0001 pin violations) | 0 violations |
| flow: route_drc (DRT-0199 final 'Number of violations' + entries in 5_route_drc.rpt) | 0 violations |
| flow: power_grid (nets of VPWR/VGND without PSM-0040 + PSM warnings/errors) | 0 violations |
| flow: floating (floating nets + floating pins) | 0 violations |
| flow: placement (check_placement violations) | 0 violations |

## The wire model on the extracted nets

Each stage net at each corner, driven as its cell drives it: R_drv from the 50 % delay slope of the driving cell's own table at the ring's self-consistent input slew (over ln 2), a step and a ramp, against ngspice transients of the same RC tree.  Gate at every sink: the 50 % point within max(5 %, 2 ps); 10 % and 90 % are held to the same bound.

![wire model errors](ro_wire_hist.png)

| corner | point | worst error | absolute | of the bound | where |
|---|---|---|---|---|---|
| tt_085C_1v60 | t10 | -0.0066 % | -0.61 fs | 3.0e-04 | n6 s0:A fall step |
| tt_085C_1v60 | t50 | -0.0002 % | -0.09 fs | 3.3e-05 | n6 tap:A fall step |
| tt_085C_1v60 | t90 | +0.0003 % | +0.54 fs | 6.4e-05 | n6 s0:A fall step |
| tt_025C_1v80 | t10 | -0.0052 % | -0.42 fs | 2.1e-04 | n6 s0:A fall step |
| tt_025C_1v80 | t50 | -0.0001 % | -0.06 fs | 2.8e-05 | n6 tap:A fall step |
| tt_025C_1v80 | t90 | +0.0003 % | +0.42 fs | 5.5e-05 | n6 s0:A fall step |

| net | R_drv rise / fall, tt_085C_1v60, kohm | R_drv rise / fall, tt_025C_1v80, kohm |
|---|---|---|
| n0 | 23.55 / 6.32 | 20.13 / 4.97 |
| n1 | 4.63 / 8.76 | 3.80 / 6.94 |
| n2 | 10.84 / 6.33 | 9.52 / 5.18 |
| n3 | 4.66 / 6.56 | 3.82 / 5.23 |
| n4 | 11.00 / 6.96 | 9.64 / 5.90 |
| n5 | 4.91 / 6.74 | 3.97 / 5.38 |
| n6 | 3.15 / 2.67 | 2.72 / 2.38 |

Planted faults in the model, against the same ngspice crossings (tests/test_ro_wire.py); each must put a sink past the bound (above 1):

| planted fault | worst t50 error / bound | where |
|---|---|---|
| R_drv doubled (a copy of the drive) | 19.9 | tt_025C_1v80 n0 s1:A rise step |
| every wire resistor doubled (a copy of each one-net SPEF) | 1.46 | tt_085C_1v60 n6 s0:A fall step |
| the model's t50 times 1.06 at the longest t50 (a copy of its output) | 1.2 | tt_085C_1v60 n0 s1:A rise ramp |

These nets are driver-dominated (R_drv 2.4-24 kohm against at most 0.33 kohm of wire in a net), where any moment model is at its best.  The check proves the model's code path on real extracted trees; the longer, branching nets of the next ring topology are where the higher moments will show.  The faults planted in the model (tests/test_ro_wire.py) each put a sink past the bound.
