# Figures not yet met

One row per figure that the project does not meet yet, with its measured value
and the reason. No release while a row stands.

| figure | bound | measured | reason |
|---|---|---|---|
| Wire: explicit 50 % point within max(5 %, 2 ps) of ngspice at every node of random RC trees (reports/wire.md, wire_hist.png) | max(5 %, 2 ps) | 453 of 493 nodes within; worst 14.0 % where no fallback was taken (3 of 368 nodes), 447 % where one was (flagged by name) | Two-pole model error, not the explicit formula: near-source nodes of wire-dominated trees, mostly with no driver resistance, have moments dominated by slow distant poles (the paper's own caveat). The realistic stage net and the paper's C4 meet the bound. Needs a higher-order or per-node model; not built here. |
| Cells against the kit at tt_025C_1v80, like for like: extracted netlist with sa/sb from the layout, tables made with the kit's declared linear ramp (lib/ramp); median \|error\| of every table of every arc (tests/test_against_kit.py, reports/cells.md) | 10 % per table (14 % for the rise tables of short-strip pull-ups, a class bound measured on control cells) | 39 of 40 tables within. Past it: isobufsrc_8 SLEEP cell_fall 11.1 % | Length of diffusion brought the 1x cells' rise tables from 16-19 % to within 10.3 % (reports/cells.md, with and without sa/sb). isobufsrc_8 is RC-extracted: its falling output through SLEEP carries a load-independent offset that sa/sb halved but did not close; the kit is not consistent with itself on this pair (isobufsrc_1 / isobufsrc_8 drive ratio 5.1 in the kit's tables where the layout has 8 output fingers). Not closed by any honest netlist of ours. |
| Cells against the kit, plain netlist (driver-waveform input edges): median \|error\| of every table | 25 % per table | 37 of 40 within. Past it: inputiso0p_1 SLEEP cell_fall 30.9 %; isobufsrc_8 A rise_transition 30.7 %, A fall_transition 28.9 % | The kit's plain netlists carry no junction or wiring capacitance and no resistance; on the 8x cell that is the whole wide output stage (with RC extraction and sa/sb it is within 5.4 %), and they carry no length of diffusion either. |
| The ring oscillator's lap and period: OpenSTA on our Liberty and SPEF against ngspice of the open chain and of the closed ring from the extracted layout (issue 8) | within 10 % of ngspice, goal 2 % | not built | Next in the work order; the layout, its sign-off and the stage-net SPEF are built (reports/ro_layout.md). |
| The ring's per-stage error histograms and its planted faults (wire-model sign, R at the wrong temperature, a table from the other corner, rise/fall swapped on a ring arc) | each fault caught by a lap or period outside its bound | not built | Part of issue 8. |
| More corners (the kit's ss/ff sections inside the shipped envelope) | every figure of tt_085C_1v60 | not built | The mission's next step; only tt_085C_1v60 and tt_025C_1v80 are characterised. |
| A second ring topology with branching loads | the lap within 10 % of ngspice | not built | The mission's next step. |
