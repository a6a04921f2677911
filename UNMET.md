# Figures not yet met

One row per figure that the project does not meet yet, with its measured value
and the reason. No release while a row stands.

| figure | bound | measured | reason |
|---|---|---|---|
| Wire: explicit 50 % point within max(5 %, 2 ps) of ngspice at every node of random RC trees (reports/wire.md, wire_hist.png) | max(5 %, 2 ps) | 453 of 493 nodes within; worst 14.0 % where no fallback was taken (3 of 368 nodes), 447 % where one was (flagged by name) | Two-pole model error, not the explicit formula: near-source nodes of wire-dominated trees, mostly with no driver resistance, have moments dominated by slow distant poles (the paper's own caveat). The realistic stage net and the paper's C4 meet the bound. Needs a higher-order or per-node model; not built here. |
| Cells against the kit at tt_025C_1v80, extracted netlist, the library we ship (driver-waveform input edges): median \|error\| of every table of every arc (tests/test_against_kit.py, reports/cells.md) | 10 % per table | 28 of 40 tables within. Past it: inputiso0p_1 A rise_transition 19.1 %, SLEEP cell_rise 13.7 %, SLEEP rise_transition 19.3 %; inputiso1p_1 A cell_fall 10.5 %, A rise_transition 16.2 %, SLEEP rise_transition 16.5 %; isobufsrc_1 A cell_rise 11.4 %, A rise_transition 18.9 %, SLEEP cell_rise 14.1 %, SLEEP rise_transition 18.9 %; isobufsrc_8 A cell_fall 13.1 %, SLEEP cell_fall 11.7 %. The same cells made with a linear ramp (lib/ramp, reported only): 29 of 40 within, the same tables but inputiso1p_1 A cell_fall (9.6 %) | The kit's header declares a linear "ramp" driver waveform; our real-driver edges move every table by up to 5 points from it (inputiso1p_1 A cell_fall 9.6 -> 10.5 %, clkinvkapwr_2 cell_rise 4.8 -> 9.7 %), as they should: the chain's OpenSTA/ngspice error fell from 6.4 % to 0.55 % with them (reports/chain.md). The rest, as before: the 1x isolation cells' rising output (through two hvt pfets in series) is 16-19 % slower than the kit's with every netlist we have: plain 6-13 %, C-only 16-19 %, RC 23-32 % (RC extraction moves every small cell further from the kit, so they stay C-only). isobufsrc_8 is RC-extracted: C-only left 6 of its 8 tables past 10 % (drive 14-39 % too strong, worst 22.8 %); its remaining cell_fall error is a load-independent +20 ps in the first stage (A falling, inner net rising through two hvt pfets), the same sign as isobufsrc_1's +12-15 ps. The kit is not consistent with itself: its isobufsrc_1 / isobufsrc_8 drive ratio is 5.1 where the layout has 8 output fingers (8.0 C-only, 6.6 RC). No honest netlist of ours brings these inside. |
| Cells against the kit, plain netlist (driver-waveform input edges): median \|error\| of every table | 25 % per table | 36 of 40 within. Past it: inputiso0p_1 SLEEP cell_fall 30.9 %; isobufsrc_8 A rise_transition 30.7 %, A fall_transition 29.0 %, SLEEP rise_transition 25.04 % | The kit's plain netlists carry no junction or wiring capacitance and no resistance; on the 8x cell that is the whole wide output stage (with extraction it is within 13.1 %). |

