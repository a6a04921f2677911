# Figures not yet met

One row per figure that the project does not meet yet, with its measured value
and the reason. No release while a row stands.

| figure | bound | measured | reason |
|---|---|---|---|
| lpflow_inputiso1p_1 internal_power of A: rise_power 10.9 % against the kit at tt_025C_1v80 (gate 10 %) (`make lib`: lib/left_out.json) | 10 % | 10.9 % | the internal_power group is left out: a tool that reads the kit's library first keeps the kit's group (reports/pin_power.md measures what the kit's entries might contain) |
| lpflow_inputiso1p_1 internal_power of A: rise_power 12.5 % against the kit at tt_100C_1v80 (gate 10 %) (`make lib`: lib/left_out.json) | 10 % | 12.5 % | the internal_power group is left out: a tool that reads the kit's library first keeps the kit's group (reports/pin_power.md measures what the kit's entries might contain) |
| lpflow_isobufsrc_1 internal_power of SLEEP: rise_power 12.1 % against the kit at tt_025C_1v80 (gate 10 %) (`make lib`: lib/left_out.json) | 10 % | 12.1 % | the internal_power group is left out: a tool that reads the kit's library first keeps the kit's group (reports/pin_power.md measures what the kit's entries might contain) |
| lpflow_isobufsrc_1 internal_power of SLEEP: fall_power 12.0 % against the kit at tt_025C_1v80 (gate 10 %) (`make lib`: lib/left_out.json) | 10 % | 12.0 % | the internal_power group is left out: a tool that reads the kit's library first keeps the kit's group (reports/pin_power.md measures what the kit's entries might contain) |
| lpflow_isobufsrc_1 internal_power of SLEEP: rise_power 11.4 % against the kit at tt_100C_1v80 (gate 10 %) (`make lib`: lib/left_out.json) | 10 % | 11.4 % | the internal_power group is left out: a tool that reads the kit's library first keeps the kit's group (reports/pin_power.md measures what the kit's entries might contain) |
| lpflow_isobufsrc_1 internal_power of SLEEP: fall_power 11.3 % against the kit at tt_100C_1v80 (gate 10 %) (`make lib`: lib/left_out.json) | 10 % | 11.3 % | the internal_power group is left out: a tool that reads the kit's library first keeps the kit's group (reports/pin_power.md measures what the kit's entries might contain) |
| lpflow_isobufsrc_8 internal_power of A: rise_power 23.8 % against the kit at tt_025C_1v80 (gate 10 %) (`make lib`: lib/left_out.json) | 10 % | 23.8 % | the internal_power group is left out: a tool that reads the kit's library first keeps the kit's group (reports/pin_power.md measures what the kit's entries might contain) |
| lpflow_isobufsrc_8 internal_power of SLEEP: rise_power 29.9 % against the kit at tt_025C_1v80 (gate 10 %) (`make lib`: lib/left_out.json) | 10 % | 29.9 % | the internal_power group is left out: a tool that reads the kit's library first keeps the kit's group (reports/pin_power.md measures what the kit's entries might contain) |
| lpflow_isobufsrc_8 internal_power of SLEEP: fall_power 15.6 % against the kit at tt_025C_1v80 (gate 10 %) (`make lib`: lib/left_out.json) | 10 % | 15.6 % | the internal_power group is left out: a tool that reads the kit's library first keeps the kit's group (reports/pin_power.md measures what the kit's entries might contain) |
| lpflow_isobufsrc_8 internal_power of A: rise_power 18.2 % against the kit at tt_100C_1v80 (gate 10 %) (`make lib`: lib/left_out.json) | 10 % | 18.2 % | the internal_power group is left out: a tool that reads the kit's library first keeps the kit's group (reports/pin_power.md measures what the kit's entries might contain) |
| lpflow_isobufsrc_8 internal_power of SLEEP: rise_power 31.0 % against the kit at tt_100C_1v80 (gate 10 %) (`make lib`: lib/left_out.json) | 10 % | 31.0 % | the internal_power group is left out: a tool that reads the kit's library first keeps the kit's group (reports/pin_power.md measures what the kit's entries might contain) |
| lpflow_isobufsrc_8 internal_power of SLEEP: fall_power 20.4 % against the kit at tt_100C_1v80 (gate 10 %) (`make lib`: lib/left_out.json) | 10 % | 20.4 % | the internal_power group is left out: a tool that reads the kit's library first keeps the kit's group (reports/pin_power.md measures what the kit's entries might contain) |
| The ring's period, OpenSTA (our Liberty + the OpenRCX SPEF) against the closed ring in ngspice from Magic's flat RC extraction of the layout, to our 2 % goal (tests/test_ro_lap.py, reports/ro.md) | 2 % (goal); the gate is 5 %, the required lap accuracy 10 % | -3.04 % at tt_085C_1v60 (4133 against 4262 ps), -3.24 % at tt_025C_1v80 (3352 against 3464 ps); against the open chain in ngspice the laps and period are within 0.47 % | 2.4 of the 3.0 points are the two extractors' wire capacitance: Magic's is 3.1-13.5 % above OpenRCX's on five of the seven nets (both within the ±15 % cross-check gate); OpenSTA on the SPEF with each net's C scaled to Magic's gives 4236 ps, -0.62 % against the closed ring (tests/test_ro_lap.py::test_period_with_magic_wire_capacitance, reports/ro.md). Which extractor is nearer silicon is not known here. |
| Planted fault on the ring: a stage net's R at the wrong corner temperature, caught by a lap outside its bound (tests/test_ro_lap.py, strict xfail) | a lap past 2 % | every stage net's R from the 25 C extraction at 85 C moves the laps by -0.18 / -0.23 / -0.20 % | The stage nets are driver-dominated (kilo-ohm drivers, at most 0.33 kohm of wire); no lap can see it. The SPEF fixtures' byte-for-byte regeneration holds each net's R to the code, and tests/test_ro_wire_temperature.py holds its temperature scaling to the kit's tc1/tc2 (every resistor's R(85 C)/R(25 C)). |
| Planted fault on the ring: an m2 sign flip in the wire model on a stage net long enough to show it | a lap past its bound | not built | The lap is timed by OpenSTA's arnoldi on the SPEF, not by our three-moment model, and no stage net of the ring is long enough for m2 to move a 50 % point: the flip is refused by the moment sign screen on the stage net (tests/test_wire_fault.py). Needs the model in the lap and a wire-dominated stage net (the second ring topology). |
| More corners: libraries made at the kit's own ss and ff corners, held to the kit's tables there (`make report`: tests/test_kit_corners.py, reports/cells.md, "Made at the kit's own ss and ff corners") | every timing table within its gate (10 %; 14 % for the rise tables of the short-strip class) | 9 of the 10 timing arcs miss at ss_n40C_1v60 (up to 18.5 %, clkbufkapwr_4 A->X rise_transition) and 9 of 10 at ff_n40C_1v95 (up to 33.5 %, isobufsrc_8 SLEEP->X cell_fall); the libraries made there leave them out | Not found here: the same netlists meet every timing gate at the kit's tt corners (tt_025C_1v80, tt_100C_1v80: lib/left_out.json). Whether the kit's ss and ff tables were made with other models or set-up than the kit's ngspice ss and ff sections was not checked. The product corners ss_085C_1v60 and ff_085C_1v60 are not built. |
| A second ring topology with branching loads | the lap within 10 % of ngspice | not built | The mission's next step. |
| reports/perf.md made by the current `make bench` (each figure from the run that writes the file) | every row from one run of the current code | not run: the file holds the rows recorded at e186e3a and 2f6e131, each with its command | `make bench` now runs its four variants and the repeat itself and rewrites the file; it takes about 47 minutes of both cores and was not run in the session that rewrote it |
