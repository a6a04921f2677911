# Figures not yet met

One row per figure that the project does not meet yet, with its measured value
and the reason. No release while a row stands.

| figure | bound | measured | reason |
|---|---|---|---|
| Cells against the kit at tt_025C_1v80, like for like: extracted netlist with sa/sb from the layout, tables made with the kit's declared linear ramp (lib/ramp); median \|error\| of every table of every arc (tests/test_against_kit.py, reports/cells.md) | 10 % per table (14 % for the rise tables of short-strip pull-ups, a class bound measured on control cells) | 39 of 40 tables within. Past it: isobufsrc_8 SLEEP cell_fall 10.01 % (11.1 % on the grid before its max_capacitance was measured, 470 against 394 fF) | Length of diffusion brought the 1x cells' rise tables from 16-19 % to within 10.3 % (reports/cells.md, with and without sa/sb). isobufsrc_8 is RC-extracted: its falling output through SLEEP carries a load-independent offset that sa/sb halved but did not close; the kit is not consistent with itself on this pair (isobufsrc_1 / isobufsrc_8 drive ratio 5.1 in the kit's tables where the layout has 8 output fingers). Not closed by any honest netlist of ours. |
| Cells against the kit, plain netlist (driver-waveform input edges): median \|error\| of every table | 25 % per table | 37 of 40 within. Past it: inputiso0p_1 SLEEP cell_fall 30.0 %; isobufsrc_8 A rise_transition 29.7 %, A fall_transition 29.5 % | The kit's plain netlists carry no junction or wiring capacitance and no resistance; on the 8x cell that is the whole wide output stage (with RC extraction and sa/sb it is within 5.4 %), and they carry no length of diffusion either. |
| Input pins' internal power against the kit at tt_025C_1v80, like for like (lib/ramp, the state that holds the output); median \|ours / kit - 1\| of each table (tests/test_power.py, reports/power.md) | 10 % per table | 8 of 16 within. Past it, all below the kit: inputiso1p_1 A rise 10.9 %, fall 39.9 % (0.70 against 1.17 fJ); isobufsrc_1 A rise 10.9 %, SLEEP rise 12.0 %, fall 12.7 %; isobufsrc_8 A rise 25.5 %, SLEEP rise 29.8 %, fall 39.0 % (9.9 against 16.2 fJ) | Our tables agree with the independent reference deck within 0.27 of its 5 % bound, and the output tables, the same netlists' energy, agree with the kit within 2.3 %. These entries are a few fJ (the input stage's own nodes); the kit does not say in which state, on which netlist or over which window it made them, and its rise and fall entries of a pin are not equal and opposite where ours are (isobufsrc_8 SLEEP: -14.1 / +16.2 fJ against -9.9 / +9.9). Not closed by any honest change of ours. |
| The ring's period, OpenSTA (our Liberty + the OpenRCX SPEF) against the closed ring in ngspice from Magic's flat RC extraction of the layout, to our 2 % goal (tests/test_ro_lap.py, reports/ro.md) | 2 % (goal); the gate is 5 %, the brief's 10 % | -3.04 % at tt_085C_1v60 (4133 against 4262 ps), -3.24 % at tt_025C_1v80 (3352 against 3464 ps); against the open chain in ngspice the laps and period are within 0.47 % | 2.4 of the 3.0 points are the two extractors' wire capacitance: Magic's is 3-14 % above OpenRCX's on five of the seven nets (both within the ±15 % cross-check gate); OpenSTA on the SPEF with each net's C scaled to Magic's gives 4235 ps. Which extractor is nearer silicon is not known here. |
| Planted fault on the ring: a stage net's R at the wrong corner temperature, caught by a lap outside its bound (tests/test_ro_lap.py, strict xfail) | a lap past 2 % | every stage net's R from the 25 C extraction at 85 C moves the laps by -0.18 / -0.23 / -0.20 % | The stage nets are driver-dominated (kilo-ohm drivers, at most 0.33 kohm of wire); no lap can see it. The SPEF fixtures' byte-for-byte regeneration holds each net's R. |
| Planted fault on the ring: an m2 sign flip in the wire model on a stage net long enough to show it | a lap past its bound | not built | The lap is timed by OpenSTA's arnoldi on the SPEF, not by our three-moment model, and no stage net of the ring is long enough for m2 to move a 50 % point: the flip is refused by the moment sign screen on the stage net (tests/test_wire_fault.py). Needs the model in the lap and a wire-dominated stage net (the second ring topology). |
| More corners (the kit's ss/ff sections inside the shipped envelope) | every figure of tt_085C_1v60 | not built | The mission's next step; only tt_085C_1v60 and tt_025C_1v80 are characterised. |
| A second ring topology with branching loads | the lap within 10 % of ngspice | not built | The mission's next step. |
