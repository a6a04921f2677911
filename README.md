# Agwire

Re-characterised sky130_fd_sc_hd lpflow cells at a corner the kit does not
ship, `tt_085C_1v60` (typical models, 85 C, VPWR = KAPWR = VPB = 1.60 V), and
three-moment RC delay for the wires between them (Tutuianu, Dartu, Pileggi).
Every number comes from this project's own ngspice runs; the kit's shipped
Liberty is read at run time only as a reference to compare with.

Now: one cell, `sky130_fd_sc_hd__lpflow_clkinvkapwr_2` (A->Y), at
`tt_085C_1v60` and at the kit corner `tt_025C_1v80` for validation.

## Set-up on a fresh machine

Needs `$PDK_ROOT/sky130A`, ngspice 45, Magic, OpenSTA (`sta`) and Yosys on
PATH, and Python 3.11 (the Makefile installs the Python packages from
`pyproject.toml`).

```sh
make lib     # installs, characterises, writes lib/<corner>/<cell>.lib and the merged lib/sky130_fd_sc_hd__<corner>.lib
make test    # installs, runs every check (pytest)
```

`make report` runs the same tests and also rewrites `reports/`.

## Commands

```sh
python -m agwire corners                          # the kit's shipped corners; says tt_085C_1v60 is absent
python -m agwire netlist lpflow_clkinvkapwr_2 --extracted   # Magic C-only extraction (what characterisation uses)
python -m agwire netlist lpflow_clkinvkapwr_2 --plain       # the kit's plain netlist
python -m agwire lib [--corner C ...] [--netlist extracted|plain] [--out DIR]
python -m agwire wire FILE.spef [--rdrv OHMS] [--ramp SECONDS] --json
python -m agwire --kit NAME ...                   # an unknown kit is an error that says nokit
```

## How the models are made

kit -> decks -> ngspice -> measure -> tables -> Liberty -> checks.

- `agwire/kit.py`: finds the kit; units, thresholds, slew derate and pg_pin
  types from its Liberty header and conventions; the cell's netlist, layout, area.
- `agwire/netlist.py`: the kit's plain subcircuit, or Magic's C-only extraction
  (`ext2spice cthresh 0`, no resistance), connected by pin name.
- `agwire/decks/`: deck templates (SPICE, Magic, OpenSTA).
- `agwire/spice.py`: ngspice in batch mode, one thread, raw files read by NumPy;
  a failed or non-converged run is an error naming the deck.
- `agwire/measure.py`, `agwire/tables.py`: crossings at the header's thresholds;
  a 7x7 (slew, load) grid per arc, many points per ngspice process
  (`alter`, `tran`, `write`, `destroy all`), a worker pool no larger than the cores.
- `agwire/liberty.py`: one Liberty file per cell and corner, merged by `make lib`.
- `agwire/checks.py`: the sign-off checks (kit comparison, held-out points, sense).
- `agwire/wire/`, `agwire/spef.py`: RC-tree moments, Elmore, two-pole Padé and the
  stable two-pole model with explicit delay; SPEF read and write.
- `agwire/sta.py`, `sta/`: OpenSTA scripts; the chain test times three cells
  with Liberty + SPEF and compares with an ngspice transient.

Figures: `reports/spine.md`, `reports/wire.md`, `reports/chain.md`.
Figures not yet met: `UNMET.md` (printed by CI).
Environment: `AGWIRE_WORKERS` caps the worker pool (default: the cores).
