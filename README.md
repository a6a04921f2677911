# Agwire

Re-characterised sky130_fd_sc_hd lpflow cells at a corner the kit does not
ship, `tt_085C_1v60` (typical models, 85 C, VPWR = KAPWR = VPB = 1.60 V), and
three-moment RC delay for the wires between them ("An Explicit RC-Circuit Delay
Approximation Based on the First Three Moments of the Impulse Response",
Tutuianu, Dartu and Pileggi, Sections 3-5).
Every number comes from this project's own ngspice runs; the kit's shipped
Liberty is read at run time only as a reference to compare with.

Now: six cells, every arc, at `tt_085C_1v60` and at the kit corner
`tt_025C_1v80` for validation, each also held to the kit's tables at
`tt_100C_1v80`, the kit corner nearest the target:

| cell | function | arcs (side input held at) |
|---|---|---|
| `lpflow_inputiso0p_1` | X = !SLEEP&A | A->X (SLEEP=0), SLEEP->X (A=1) |
| `lpflow_inputiso1p_1` | X = A\|SLEEP | A->X (SLEEP=0), SLEEP->X (A=0) |
| `lpflow_isobufsrc_1`, `lpflow_isobufsrc_8` | X = A&!SLEEP | A->X (SLEEP=0), SLEEP->X (A=1) |
| `lpflow_clkbufkapwr_4` | X = A | A->X |
| `lpflow_clkinvkapwr_2` | Y = !A | A->Y |

The tables are made with the input edge a real cell makes, not a linear ramp:
for every slew index, the edge of the project's own inverter (a chain of
`lpflow_clkinvkapwr_2` in ngspice at the corner, loaded to give that slew),
scaled to the index's 20-80 % time.  Each file says so in Liberty's own terms,
a `normalized_driver_waveform` per edge named by the cell's
`driver_waveform_rise` / `driver_waveform_fall`; the same cells made with a
linear ramp are kept in `lib/ramp/`.  The kit's header declares that ramp as
its driver waveform, so `lib/ramp/` is what is held against the kit's tables,
like for like (10 % median per table; 14 % for the rise tables of cells whose
output pull-up sits on a diffusion strip of one or two gates, a class bound
measured on ordinary hd cells: `reports/cells.md`).  The comparison is made at
the kit's own index points inside our grid's range, our table read there by
the tool's bilinear lookup: simulated directly at those points, the netlist's
medians are nearer that method's than the other way round (the kit's coarser
table interpolated at our points), which counts the kit's interpolation error
as ours (`tests/test_against_kit.py`, `reports/cells.md`).

**What misses its gate is left out.**  `python -m agwire lib` holds every
cell it makes to the kit's own tables, with the kit's declared ramp (made in
the same run where the run does not make it already), at the kit corners
that judge each library it writes (`agwire/liberty/left_out.py`): the
validation corner `tt_025C_1v80` always, and the library's own corner where
the kit ships it, or else the shipped corner of the same models nearest it
(temperature and supply each counted as a fraction of the shipped
envelope's span: `tt_085C_1v60` is judged at `tt_100C_1v80`).  A corner
whose models the kit ships no corner of (`sf`, `fs`, ...) has no table to
hold it to and is refused.  Each timing table, each output and each input
pin's internal_power table is held by its gate.  A group with a table past
its gate (a timing arc, an internal_power group) is left out: a miss at the
validation corner from every library made from the same netlist by the same
method, at every corner and with either input edge; a miss at another kit
corner from the libraries that corner judges.  A comment stands where the
group would, and `lib/left_out.json` (and `lib/ramp/left_out.json`) records
each under the corner that measured it, with its measured error; UNMET.md
names each until it passes.  At the kit's own ss and ff corners the
extracted netlists miss the kit's tables by more than at tt, and the
libraries made there leave those arcs out (UNMET.md, "More corners";
tests/test_kit_corners.py makes `lpflow_clkinvkapwr_2` at `ss_n40C_1v60`
in CI, and every cell there and at `ff_n40C_1v95` in `make report`, which
lists what each leaves out in `reports/cells.md`).  A tool that reads the kit's library first keeps
the kit's group for what is left out.  The plain netlists' medians are
reported as information (`reports/cells.md`); a library made with
`--netlist plain` is judged by the same gates.

The netlists are Magic extractions of the kit's layouts, C-only for the five
small cells and RC for `lpflow_isobufsrc_8`, with every transistor's BSIM4
length of diffusion (`sa`, `sb`) measured on the layout.

Each file carries pg_pins (KAPWR as `backup_power` on the two kapwr cells),
related power and ground pins, the isolation attributes, unconditional arcs
as the kit writes them (each pin pair of these cells has one sensitising
side state; the state each arc was simulated at is a comment in its timing
group), `when` on leakage per input state, `power_down_function`, the kit
header's conventions (`default_*`, `in_place_swap_mode`) and each cell's
`cell_footprint`, `revision` (the project's version), rise and fall pin
capacitance, `max_transition` on every pin and a measured `max_capacitance`
per output and corner (below), and internal power: `rise_power` and
`fall_power` of every arc on its output (by input transition and load, a
`power_lut_template` like the delays'), and on every input pin its edges in
the state that holds the output, with that state's `when`, as energy per edge
in the kit header's capacitance unit times its voltage unit squared (pJ).
Internal energy is the supplies' energy over the edge's window (VPWR, VPB and
KAPWR), less 1/2 C V^2 of the load on an edge that switches the output (which
the tool adds as switching power), less leakage: so a falling output's entry
is near -1/2 C V^2, as the kit's are (`agwire/char/power.py`).  Each is
checked at held-out points against ngspice's `.meas INTEG` of every supply in
a separate deck, against the kit (`reports/power.md`), and end to end on the
ring: OpenSTA's `report_power` against the closed ring's supply current.  Every library is named apart from the kit's:
`agwire__sky130_fd_sc_hd__<corner>__<driver|ramp>` (per cell,
`agwire__<cell>__<corner>__<edge>`).

## Using the library in a flow

Read the kit's library first, then ours for the same cells: the tools then
time those cells with our tables (OpenSTA and OpenROAD alike, no warning;
tests/test_flow.py checks `report_dcalc` on every arc at both corners).

```tcl
# OpenSTA (sta) or OpenROAD (openroad): the same commands
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib
read_liberty lib/sky130_fd_sc_hd__tt_085C_1v60.lib     ;# ours, after the kit's
read_verilog design.v
link_design top
read_spef design.spef
report_checks
write_sdf -digits 6 design.sdf
```

The SDF that OpenSTA writes has a bare `IOPATH` per arc, which the kit's
Verilog timing models annotate in a gate-level simulator (Icarus Verilog
`-gspecify` with `$sdf_annotate`; tests/test_flow.py checks every delay).
`max_capacitance` is, per output, corner and library, the load at which the
cell's slowest arc at the largest input slew of that library's own input
edges (the driver waveform in `lib/`, the linear ramp in `lib/ramp/`)
reaches the header's `default_max_transition` (1.5 ns), measured in ngspice
(`python -m agwire.char.limits [--input ramp]`; recorded in `agwire/arcs.py`
for the two committed corners, and measured by `python -m agwire lib`
itself, in the same run, with the same decks and edges, at any other
corner).  A ramp has no slow tail, so the ramp library's limit lies above
the driver library's (tests/test_limits.py holds both libraries to it).  The
tables end there, so a net at the limit
passes both the capacitance and the slew check, in OpenSTA too (it holds a
capacitance in float32 and can read a Liberty value a step below a `set_load`
of the same number: there the limit is written with an 8th digit, a float32
step or two above the tables' last load).  Datasheets, written from
the Liberty files alone: `reports/datasheet/<cell>.md`
(`python -m agwire.liberty.datasheet`), internal energy included.  `report_power`
reads our internal power as it reads the kit's; give it the activity
(`set_power_activity`), as `sta/ring_power.tcl` does for the ring.

## Set-up on a fresh machine

Needs `$PDK_ROOT/sky130A`, ngspice 45, Magic, OpenSTA (`sta`), OpenROAD, Yosys and
Icarus Verilog (`.ci/run` installs it where it is missing) on PATH, and Python 3.11 (the Makefile installs the Python packages from
`pyproject.toml`).

```sh
make lib     # installs, characterises, writes lib/<corner>/<cell>.lib and the merged lib/sky130_fd_sc_hd__<corner>.lib
make test    # installs, runs every check (pytest)
```

`make lib CELLS="lpflow_isobufsrc_1 lpflow_clkinvkapwr_2"` characterises a
subset (the merged library keeps the other cells' files); a progress line is
printed per arc (cell, arc, corner, points done / total, seconds so far).
`make lib INPUT=ramp LIBDIR=lib/ramp` makes the linear-ramp library.
`make report` runs the same tests and also rewrites `reports/`; it also runs
the dense sweep (the reference deck at the centre of every grid cell, less the
16 that lie on the 17 x 17 sweep that chose the breakpoints: 84 points per arc
and corner, tests/test_independent.py), the plain netlists' kit medians, the
kit comparison's method and the datasheets' rows against the reference deck
(tests/test_datasheet.py) on every arc, where `make test` runs them on the fixed
sample (`tests/conftest.py` SAMPLE: isobufsrc_1 and clkinvkapwr_2; the dense
sweep and the datasheets' rows at the target corner, the plain netlist on
clkinvkapwr_2) to keep CI
within 40 minutes on 2 cores.

## Commands

```sh
python -m agwire corners                          # the kit's shipped corners and the accepted envelope
python -m agwire netlist lpflow_clkinvkapwr_2 --extracted   # the cell's Magic extraction (what characterisation uses)
python -m agwire netlist lpflow_isobufsrc_8 --extraction c  # a Magic extraction by name: c (C-only) or rc
python -m agwire netlist lpflow_clkinvkapwr_2 --plain       # the kit's plain netlist
python -m agwire lib [--corner C ...] [--cell NAME ...] [--netlist extracted|plain] [--input driver|ramp] [--out DIR]
python -m agwire wire FILE.spef [--rdrv OHMS] [--ramp SECONDS] --json
python -m agwire.chain [DRIVER_LIB] [RAMP_LIB]    # reports/chain.md: OpenSTA against ngspice on the chain
python -m agwire.char.limits [--corner C] [--cell NAME] [--input driver|ramp]   # each output's max_capacitance with those input edges, measured (arcs.CELLS records the committed corners')
python -m agwire.liberty.datasheet [LIBDIR] [OUT]  # reports/datasheet/<cell>.md from the Liberty files
python -m agwire --kit NAME ...                   # an unknown kit is an error that says nokit
make ro                                           # the reference ring oscillator through OpenROAD-flow-scripts into build/ro/
python -m agwire.ro.design                        # ro/agwire_ro.v and .sdc, written from the reference ring oscillator's specification
python -m agwire.ro.rcx OUT_DIR                   # the ring's stage nets as SPEF, one file per corner
python -m agwire.ro.signoff                       # DRC (Magic, KLayout), LVS (Magic + Netgen), power grid, the flow's checks
python -m agwire ro [--corner C] [--json] [--no-closed]   # the ring's lap, period and frequency: OpenSTA, and ngspice on the open chain and the closed ring
```

## How the models are made

kit -> netlist -> decks -> ngspice -> measure -> tables -> Liberty -> checks.

- `agwire/char/kit.py`: finds the kit; units, thresholds, slew derate and pg_pin
  types from its Liberty header and conventions; the cell's netlist, layout, area.
- `agwire/arcs.py`: the cells as data. A cell's logic is its Liberty
  `function`, stated once; its arcs, their sense, `when`/`sdf_cond` and its
  leakage states are derived from it.
- `agwire/char/netlist.py`: the kit's plain subcircuit, or Magic's extraction,
  connected by pin name.  How the extracted netlists are made:
  - C-only (`ext2spice cthresh 0`) for the five small cells, RC
    (`decks/extract_rc.tcl`: every net's resistor network but the wells', with
    the C-only capacitance) for the wide `lpflow_isobufsrc_8`; decided again
    with sa/sb, the measured reason beside each cell in `agwire/arcs.py`;
  - every transistor carries BSIM4's length of diffusion, `sa` and `sb`,
    measured on the cell's layout (`agwire/char/lod.py`): Magic extracts and
    writes the layout (`decks/extract.tcl` or `extract_rc.tcl`), lod walks
    each gate's diffusion strip row by row to its ends and writes the
    width-averaged sa/sb onto the `.ext` device lines, and ext2spice makes the
    netlist (`decks/ext2spice.tcl` or `ext2spice_rc.tcl`).  The layer types
    come from the kit's Magic tech file, never from a cell name; `sd` is not
    written (Magic writes each finger as its own device, and the kit's BSIM4
    4.5 models read `sd` only for nf > 1).  Without sa/sb the 1x cells'
    rise_transition tables are 16.2-19.3 % from the kit's (median |error|,
    tt_025C_1v80, ramp edges: `python -m agwire.char.lod_effect`,
    tests/cases/kit_medians_without_lod.json; reports/cells.md).
- `agwire/decks/`: deck templates (SPICE, Magic, OpenSTA).
- `agwire/char/spice.py`: ngspice in batch mode, one thread, raw files read by NumPy;
  a failed or non-converged run is an error naming the deck.
- `agwire/char/dc.py`: one operating point per input state: the truth table (must be
  the stated function) and leakage per state.  A state that ngspice reaches
  only by its transient-op fallback is refused, naming the cell, corner and
  state (at the leakage tolerances it has landed on false solutions); Newton
  is given `dc.ITL1` iterations first, the count the hardest state measured
  here needs twice over (`lpflow_inputiso1p_1`, A and SLEEP high, at
  `ff_n40C_1v95`; tests/test_corners.py).  Of every cell at every corner the
  kit ships, two states have no operating point that can be trusted, so
  `python -m agwire lib` is refused for the cell: `lpflow_isobufsrc_1` at
  `ss_n40C_1v28` (!A&SLEEP: under the kit's `hsa` compatibility mode Newton,
  gmin and source stepping all fail and only the fallback reaches a point),
  and `lpflow_isobufsrc_8` at `ss_n40C_1v40` (!A&!SLEEP: the supplies come
  out giving power back, a leakage below what the method resolves at gmin
  1e-15 S and -40 C) (tests/test_dc_corners.py: these and the case's corner
  in CI, every cell at every kit corner in `make report`).
- `agwire/char/driver.py`: the input edges: the driver waveform (made in ngspice at
  the corner, one row per slew index, since the shape moves with slew) or the
  linear ramp, as `normalized_driver_waveform` tables and PWL sources.
- `agwire/char/measure.py`, `agwire/char/tables.py`: crossings at the header's thresholds;
  an 11x11 (slew, load) grid per arc, loads up to the output's
  max_capacitance, each point driven by the library's input edges, each input
  edge in a transient of its own that starts from the operating point of the
  state before it, so that each entry is the settled cell's (an edge measured
  0.55 ns after the opposite one finds the isolation cells still settling:
  `lpflow_isobufsrc_1` SLEEP->X cell_rise 3.9 % short at the grid's corner,
  tests/test_history.py); pin capacitance is the charge
  into the pin up to the input threshold (what its driver's delay sees); every
  arc of a cell at a corner runs in one circuit (each input a PWL source set
  per point), its points in fixed chunks of at most 64 per ngspice process
  (`alter`, then per edge `tran`, `write`, `destroy all`), the circuit reset between chunks,
  the chunks of every cell sharing a pool no larger than the cores.
- `agwire/char/ngshared.py`: libngspice kept loaded in one worker process per
  pool thread (`AGWIRE_RUNNER=shared`); measured slower than one `ngspice -b`
  per chunk (`reports/perf.md`), kept so that the measurement can be repeated.
- `agwire/liberty/`: one Liberty file per cell and corner (`writer.py`), merged by `make lib`,
  read back as a tool reads it (`reader.py`), a datasheet per cell (`datasheet.py`).
- `agwire/char/limits.py`: each output's max_capacitance, measured.
- `agwire/liberty/left_out.py`: the judgement against the kit and the record
  of what the libraries leave out (`left_out.json`).
- `agwire/char/kit_grid.py`: a netlist simulated at the kit's own index points
  with its declared ramp, for the control cells (`arcs.CONTROLS`: ordinary hd
  cells outside the product) that measure the short-strip class bound.
- `agwire/char/lod_effect.py`: the kit medians with sa/sb dropped,
  `tests/cases/kit_medians_without_lod.json` (`python -m agwire.char.lod_effect`).
- `agwire/char/power.py`: internal energy per edge from the supply energy the
  tables' own runs measure (the convention, with its reason).
- `agwire/char/reference.py`: the independent reference: its own decks, measured by
  ngspice's `.meas`, each input edge in a transient of its own from the
  operating point before it (no earlier edge, as in the tables: an entry
  measured after one is caught on the grid, tests/test_history.py), for
  delay, transition, sense, pin capacitance, leakage and
  internal energy (`INTEG` of every supply's current, the convention applied
  by its own code; input pins in the state the file's `when` names);
  its input edges are built from the `normalized_driver_waveform` read back
  from the file under test.
- `agwire/checks.py`, `agwire/gates.py`: the sign-off checks; every bound is a
  gate with its reason, and every gate is driven just past its limits by
  `tests/test_teeth.py`.  Each arc's tables meet the reference deck twice
  (tests/test_independent.py): a lookup at seeded points between the grid
  lines within max(5 %, 2 ps), the accuracy a lookup is required to have,
  and the table's own entries at its four corners and centre within
  max(1 %, 0.1 ps), where nothing but the two simulations' numerics stands
  between them.  The second catches what the first cannot: one transistor's
  length doubled.  In `lpflow_isobufsrc_8` one of the eight parallel
  pull-down fingers moves A->X by less than the 5 % of a lookup; in
  `lpflow_clkinvkapwr_2` one of its two nfets moves it past both bounds.
  CI plants the first finger of each, and `make report` plants every finger.
  What each one moves, against both bounds, is in reports/cells.md under
  "Planted faults" (tests/test_faults.py::test_one_transistor_length_doubled_is_caught).
  Both of `lpflow_clkinvkapwr_2`'s nfets doubled is also caught against the
  kit's tables (test_doubled_nfet_length_is_caught).
- `agwire/wire/`, `agwire/spef.py`: RC-tree moments, Elmore, two-pole Padé and the
  stable two-pole model with explicit delay; SPEF read and write.
  - `engine.py`: the tree as arrays; moments by two sparse triangular solves
    per order, O(n) with no per-node Python loop (`python -m agwire.wire.bench`:
    a 1e6-node tree's moments and every node's explicit delay in 0.65 s).
  - `delays.py`: every node's delay: the three-moment answer where a screen
    trusts it (no named fallback, and its 50 % point within 1 % or 0.2 ps of the
    tree's own order-4 Krylov model), else `krylov.py`: a Lanczos reduction of
    the whole tree in the C inner product, real negative poles by construction,
    its order grown until the crossings settle (3-12).  Every node of four kinds
    of random trees meets max(5 %, 2 ps) at 50 % (reports/wire.md).
- `agwire/sta.py`, `sta/`: OpenSTA scripts; the chain test times three cells
  with Liberty + SPEF and compares with an ngspice transient.

### The reference ring oscillator (layout -> extraction -> SPEF -> wire model)

The ring is built to the reference ring oscillator's specification, which
`agwire/ro/spec.py` reads (from `$AGWIRE_SPEC` or the workplace's shared spec
folder); nothing in the code copies its values.

- `agwire/ro/spec.py`, `design.py`: the spec, and the netlist and SDC written from it.
- `ro/`: the flow's `config.mk` and hooks: fixed placement on a square
  (`place.tcl`), dont-touch on the ring (lifted around the PDN step, where
  `global_connect` skips dont-touch instances), our PDN with VPWR/VGND and
  KAPWR joined to VPWR (`pdn.tcl`), and the met1 KAPWR bridges that neither
  pdngen nor the router draws (`kapwr_bridge.tcl`).
- `agwire/ro/flow.py`: `make ro`; the flow runs once per change of `ro/`.
- `agwire/ro/drc.py`, `lvs.py`, `signoff.py`: the sign-off gates.
- `agwire/ro/lengths.py`, `rcx.py`, `kit_res.py`, `magic_cap.py`: routed
  lengths; OpenRCX with the kit's rules, wire and via R scaled from 30 C with
  the kit's tc1/tc2 per layer (held by tests/test_ro_wire_temperature.py:
  every resistor's R(85 C)/R(25 C) in the SPEF fixtures is its layer's kit
  ratio, the kit read apart from `kit_res.py`, the layer found from the route);
  Magic's capacitance as a cross-check.
- `agwire/ro/wire_check.py`: the wire model on the extracted nets against ngspice.
- `agwire/ro/spec_check.py`: every file's values against the spec.

### The ring's lap and period (the headline figure)

- `agwire/ro/lap.py`, `sta/lap.tcl`: the ring cut open at stage 0's input
  (`ro/agwire_ro_lap.v`, written from the spec); OpenSTA on our merged
  Liberty and the corner's stage-net SPEF, the input transition iterated to
  the slew at `lap_out` (the spec's count), a rising and a falling lap, the
  period their sum; the same open chain in ngspice (`decks/ro_lap.sp`: the
  extracted cells, the SPEF's own R and C, the library's driver waveform).
- `agwire/ro/ring.py`: the closed ring in ngspice (`decks/ro_ring.sp`) from
  Magic's flat RC extraction of the routed layout (`decks/ro_ring_extract.tcl`,
  one label per net, supplies and wells without R, extresist's double count
  repaired, sa/sb by `agwire.char.lod`), sleep released, the period by
  ngspice's meas over 10 periods.
- `agwire/ro/power.py`, `sta/ring_power.tcl`: OpenSTA's `report_power` on the
  laid-out ring (our Liberty and SPEF), every ring pin at two transitions per
  OpenSTA's predicted period (`set_power_activity -density`: the ring has no
  clock), against VPWR's average current in the closed ring's ngspice run.
- `agwire/ro/predict.py`: `python -m agwire ro`; `agwire/ro/lap_report.py`:
  `reports/ro.md` (both corners, per stage, a period at the tap, the faults).
- At tt_085C_1v60 OpenSTA predicts 4133 ps (241.96 MHz); the open chain in
  ngspice gives 4147 ps, the closed ring 4262 ps (234.61 MHz) (reports/ro.md,
  written by tests/test_ro_lap.py in `make report`).  All of it runs in CI.

Figures, each made by the command named:
- `reports/wire.md` (`python -m agwire.wire.report`) and `reports/chain.md`
  (`python -m agwire.chain`): `make report` writes both, and CI makes both
  afresh and fails on any line that differs from the committed file
  (tests/test_reports.py; the wire engine's wall times alone are not
  compared, being the machine's).  The datasheets are held the same way
  (`python -m agwire.liberty.datasheet`; tests/test_flow.py), which cannot
  see a fault in that command; so each sheet is also held figure by figure
  by other code.  tests/test_datasheet.py::test_datasheet_figures_are_the_liberty_files:
  every figure against the committed Liberty file, read by liberty-parser
  with the test's own bilinear lookup, to half its last printed digit
  (`gates.DATASHEET_DIGIT`), and a row for every pin, arc, stated point,
  leakage state and internal_power group.
  test_datasheet_timing_rows_against_reference: the timing and internal
  energy rows against the reference decks simulated at the stated slews and
  loads, within the held-out bounds (`gates.HELD_OUT`, max(5 %, 2 ps);
  `gates.POWER_HELD_OUT`, max(5 %, 0.05 fJ)); CI runs the fixed sample at
  the target corner, `make report` every arc at both corners.  A figure one
  printed digit off, rise and fall exchanged, a factor of 2, a minimum for
  a maximum, a missing row, section or Liberty file, or a line the test
  cannot read fails, and so do the two sheets with rise and fall
  capacitance swapped (tests/fixtures/c-r2-datasheet).
- `reports/cells.md`, `reports/power.md`, `reports/ro.md`,
  `reports/ro_layout.md`, `reports/wire_fault.md` and their pictures: written
  by `make report` from the figures of its whole test run (the full sweeps
  included); CI runs the same tests (the slowest on a fixed sample) but does
  not compare these files with what they measure.
- `reports/driver.md` (`python -m agwire.driver_report`), `reports/perf.md`
  (`make bench`), `reports/pin_power.md` (`python -m
  agwire.char.pin_power_study`): written by their own commands only; CI does
  not check them.
Figures not yet met: `UNMET.md` (printed by CI).
Environment: `AGWIRE_WORKERS` caps the worker pool (default: the cores);
`AGWIRE_RUNNER` (`chunk`, the default; `batch`; `shared`, with
`AGWIRE_LIBNGSPICE` naming the library if the linker cannot find it) chooses
how chunks reach ngspice;
`AGWIRE_CACHE` is where cell extractions are kept (default `build/cache/`,
never in git), keyed by the hash of the kit's layout, its Magic tech file and
rc, the extraction decks and the sa/sb code; `AGWIRE_DEBUG=1` shows a
traceback where a command would print its one-line error.

## Corners, errors and output

- **Corners.** A corner is accepted when its model section is in the kit's
  combined model library and its supply and temperature each lie between the
  lowest and highest of the kit's shipped corners, all model sections together
  (read at run time from the Liberty file names: today 1.28-1.95 V and
  -40-100 C), and the kit ships a corner of its models to hold its tables to
  (tt, ss and ff today; "What misses its gate is left out").  `python -m
  agwire lib` makes such a corner: where no limit is recorded (`agwire/arcs.py`
  records those of the two committed corners) it measures each output's
  max_capacitance first, in the same run, with the same decks and the
  library's own input edges, and ends the grid there.  Where an edge has not reached its
  rail within its window (windows are sized from the cells' edges at the
  committed corners; a slow corner outruns them), that chunk of points, or
  the driver waveform's run, is made again with windows 2x, then 4x as long
  to settle (`driver.STRETCH`).  CI makes `lpflow_clkinvkapwr_2` at
  `tt_100C_1v80` and reads it in OpenSTA after the kit's library, makes
  `lpflow_inputiso1p_1` at `ff_n40C_1v95` (ramp edges), whose hardest
  operating point needs more Newton iterations than ngspice's default,
  measures `lpflow_inputiso1p_1` at `ss_100C_1v28`, whose first window is too
  short (tests/test_corners.py), and makes `lpflow_clkinvkapwr_2` at
  `ss_n40C_1v60`, where what misses the kit's tables is left out
  (tests/test_kit_corners.py).  Every
  command that takes a corner (`python -m agwire lib` and `ro`,
  `python -m agwire.char.limits`, `python -m agwire.char.bench`) refuses one
  outside the envelope (`tt_085C_9v60`, `tt_150C_1v60`) before any
  simulation, in one line that names the envelope, and writes nothing.
- **Errors.** Every failure of every command named here (`python -m agwire`
  and each `python -m agwire.<module>`, `make ro`'s `agwire.ro.flow`
  included; argument errors too) is one line on stderr, exit 2, no
  traceback: the file and its fault (a Liberty file that does not parse, with
  its line), and the cell, arc, corner and point where one applies
  (`agwire/command.py`).  What can be refused before any simulation is: a
  corner outside the envelope, a Liberty file given to `agwire.chain` (read
  whole first), every file a datasheet is made from (all read before any
  sheet is written).  tests/test_commands.py runs each command on a bad input
  (the garbled library of tests/fixtures/c-r1-garbled-lib among them).
- **Output.** Every file (Liberty, SPEF, reports, JSON) is written to a
  temporary name in its folder and renamed into place: an interrupted or
  failed run, a full disk included, leaves the old file byte for byte, and a
  characterisation that fails on one arc writes no file at all.
- **Speed.** `make bench` (`python -m agwire.char.bench --workers 2`)
  characterises the six cells at one corner once per variant (chunk order,
  extraction cache, and the three ways to give chunks to ngspice: one
  `ngspice -b` per chunk (kept), one per cell, libngspice workers), each in
  its own process, with wall time against ngspice's own analysis time, and
  writes `reports/perf.md`; `--only VARIANT` runs one.
