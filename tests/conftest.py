"""Session fixtures.

Most checks read the committed Liberty files in lib/<corner>/ (what users
get).  A fixed sample (SAMPLE at TARGET) is characterised afresh and must be
byte-for-byte the committed files, so no committed file is a stale run.  The
independent references (agwire.char.reference: its own decks, measured by
ngspice's .meas) are simulated afresh from the extracted netlists.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from agwire import arcs, liberty
from agwire.liberty import left_out
from agwire.char import lod, netlist, reference, tables
from agwire.char.kit import Kit

TARGET = "tt_085C_1v60"
VALIDATION = "tt_025C_1v80"
CORNERS = (TARGET, VALIDATION)
REPO = Path(__file__).resolve().parents[1]
LIB = REPO / "lib"                 # made with the driver waveform (what users get)
RAMP_LIB = LIB / "ramp"            # the same cells made with a linear ramp, to compare
CASES = REPO / "tests" / "cases"
CELLS = tuple(arcs.CELLS)
# Characterised afresh in CI: an isolation cell with two arcs and the spine's inverter.
SAMPLE = ("sky130_fd_sc_hd__lpflow_isobufsrc_1", "sky130_fd_sc_hd__lpflow_clkinvkapwr_2")
# (cell, related pin) of every arc
ARCS = tuple((c, a.related) for c in CELLS for a in arcs.CELLS[c].arcs)
HELD_OUT_SEED = 20261216
HELD_OUT_N = 8

# The spine's cell, on which its planted faults stay.
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"


CONTROLS = tuple(arcs.CONTROLS)


def lib_file(corner: str, cell: str, root: Path = LIB) -> Path:
    return root / corner / f"{cell}.lib"


def lib_drive(corner: str, cell: str, root: Path = LIB):
    """The input edges a committed file says its tables were made with."""
    return liberty.read_drive(lib_file(corner, cell, root), cell)


def short(cell: str) -> str:
    return arcs.cell(cell).short


@pytest.fixture(scope="session")
def kit() -> Kit:
    return Kit("sky130A")


@pytest.fixture(scope="session")
def subckts(kit) -> dict[str, str]:
    """Every cell's extracted netlist (what the committed files were made from)."""
    got = tables.pool([(lambda c=c: netlist.get(kit, c, "extracted")) for c in CELLS])
    return dict(zip(CELLS, got))


def _merge(out: Path, root: Path) -> dict[str, Path]:
    return {c: liberty.merge([lib_file(c, n, root) for n in CELLS],
                             out / f"sky130_fd_sc_hd__{c}.lib") for c in CORNERS}


@pytest.fixture(scope="session")
def merged(tmp_path_factory) -> dict[str, Path]:
    """{corner: merged library of the committed files}, as `make lib` merges them."""
    return _merge(tmp_path_factory.mktemp("merged"), LIB)


@pytest.fixture(scope="session")
def merged_ramp(tmp_path_factory) -> dict[str, Path]:
    """{corner: merged library of the committed ramp files (lib/ramp)}."""
    return _merge(tmp_path_factory.mktemp("merged_ramp"), RAMP_LIB)


def left_out_record(root: Path = LIB) -> dict:
    """{cell: [left_out.Miss]}: the committed record of what a library set leaves out."""
    return left_out.read(root / left_out.RECORD)


@pytest.fixture(scope="session")
def _fresh_runs(kit) -> list:
    """SAMPLE characterised now at TARGET with the driver waveform and at
    VALIDATION with the kit's declared ramp, in one worker pool (the two
    sets' points share the cores to the end)."""
    drive = {**tables.drives(kit, [TARGET], "driver"), **tables.drives(kit, [VALIDATION], "ramp")}
    return tables.characterise_many(kit, [(c, TARGET) for c in SAMPLE]
                                    + [(c, VALIDATION) for c in SAMPLE], drive=drive)


@pytest.fixture(scope="session")
def fresh_sample(kit, _fresh_runs, tmp_path_factory) -> Path:
    """SAMPLE characterised now at TARGET, written as `make lib` writes it
    (without the groups the committed record leaves out)."""
    out = tmp_path_factory.mktemp("fresh")
    rec = left_out_record()
    for ch in _fresh_runs:
        if ch.corner == TARGET:
            liberty.write(lib_file(TARGET, ch.cell.name, out), ch, kit,
                          left_out.applying(rec, ch.cell.name, kit, TARGET))
    return out


@pytest.fixture(scope="session")
def fresh_validation(kit, _fresh_runs, tmp_path_factory, short_strip):
    """SAMPLE characterised now at VALIDATION with the kit's declared ramp,
    judged against the kit as `make lib` judges it: (folder of the files
    written as `make lib INPUT=ramp` writes them, {cell: [left_out.Miss]
    at VALIDATION}; VALIDATION is judged by itself alone)."""
    out = tmp_path_factory.mktemp("fresh_validation")
    judged = {}
    for ch in _fresh_runs:
        if ch.corner == VALIDATION:
            judged[ch.cell.name] = left_out.judge_char(kit, ch, "extracted",
                                                       short_strip[ch.cell.name])
            liberty.write(lib_file(VALIDATION, ch.cell.name, out), ch, kit, judged[ch.cell.name])
    return out, judged


@pytest.fixture(scope="session")
def short_strip(kit) -> dict[str, bool]:
    """{cell: its output's pull-up pfets sit on a strip of one or two gates},
    product and control cells, from each layout (lod.short_pullup)."""
    names = CELLS + CONTROLS
    got = tables.pool([(lambda c=c: lod.short_pullup(netlist.devices(kit, c), arcs.cell(c).output))
                       for c in names])
    return dict(zip(names, got))


def held_out_points(cell: str, corner: str) -> list[tables.Point]:
    """Log-uniform points inside the cell's grid, none on a grid line (fixed seed)."""
    rng = np.random.default_rng(HELD_OUT_SEED)
    slews, loads = tables.SLEWS, tables.loads(arcs.cell(cell), corner)
    pts = []
    while len(pts) < HELD_OUT_N:
        s = float(np.exp(rng.uniform(*np.log(slews[[0, -1]]))))
        c = float(np.exp(rng.uniform(*np.log(loads[[0, -1]]))))
        near = (np.min(np.abs(np.log(slews / s))) < 0.1
                or np.min(np.abs(np.log(loads / c))) < 0.1)
        if not near:
            pts.append(tables.Point(s, c))
    return pts


@pytest.fixture(scope="session")
def ref_leak(kit, subckts):
    """{(cell, corner): {when: W}} from the reference's leakage deck."""
    keys = [(c, k) for c in CELLS for k in CORNERS]
    got = tables.pool([(lambda c=c, k=k: reference.leakage(kit, arcs.cell(c), k, subckts[c]))
                       for c, k in keys])
    return dict(zip(keys, got))


def grid_check_points(cell: str, corner: str) -> list[tables.Point]:
    """The on-grid check's index points: the grid's four corners (fastest and
    slowest slew at the lightest and heaviest load, where the output is
    input-led or drive-led) and its centre."""
    slews, loads = tables.SLEWS, tables.loads(arcs.cell(cell), corner)
    mid = (len(slews) // 2, len(loads) // 2)
    return [tables.Point(slews[i], loads[j])
            for i, j in ((0, 0), (0, -1), (-1, 0), (-1, -1), mid)]


@pytest.fixture(scope="session")
def _references(kit, subckts, ref_leak):
    """{(cell, related, corner): reference.RefPoints} at the held-out points
    followed by the on-grid check's index points, one run per arc and corner,
    the input driven by the waveform the committed file under test names;
    with internal energies (the supplies' .meas INTEG, the leakage deck's
    leakage)."""
    keys = [(c, r, cor) for c, r in ARCS for cor in CORNERS]
    got = tables.pool([
        (lambda c=c, r=r, cor=cor: reference.transient(
            kit, arcs.cell(c), arcs.cell(c).arc(r), cor, subckts[c],
            held_out_points(c, cor) + grid_check_points(c, cor),
            lib_drive(cor, c), leak=ref_leak[(c, cor)]))
        for c, r, cor in keys])
    return dict(zip(keys, got))


@pytest.fixture(scope="session")
def held_out(_references):
    """{(cell, related, corner): reference.RefPoints} at the held-out points."""
    return {k: v.take(slice(0, HELD_OUT_N)) for k, v in _references.items()}


@pytest.fixture(scope="session")
def on_grid(_references):
    """{(cell, related, corner): reference.RefPoints} at grid_check_points."""
    return {k: v.take(slice(HELD_OUT_N, None)) for k, v in _references.items()}


def held_out_slews(cell: str, corner: str, pin: str) -> list[tables.Point]:
    """Log-uniform slews inside the grid, none within 10 % of a grid line
    (fixed seed per pin), at the one-fanout load the input-pin tables were
    made at: the held-out points of an input pin's power."""
    rng = np.random.default_rng([HELD_OUT_SEED, sum(map(ord, pin))])
    slews = tables.SLEWS
    pts = []
    while len(pts) < HELD_OUT_N:
        s = float(np.exp(rng.uniform(*np.log(slews[[0, -1]]))))
        if np.min(np.abs(np.log(slews / s))) >= 0.1:
            pts.append(tables.Point(s, tables.CAP_LOAD))
    return pts


_FIGURES: dict = {}


@pytest.fixture(scope="session")
def figures() -> dict:
    """Measured figures, for reports/ (written when AGWIRE_REPORT is set)."""
    return _FIGURES


@pytest.fixture(scope="session")
def ngspice_stub(tmp_path_factory):
    """(an ngspice that leaves a mark and fails, the mark): given as
    AGWIRE_NGSPICE, a command that started one is seen."""
    import stat
    d = tmp_path_factory.mktemp("stub")
    mark = d / "ran"
    stub = d / "ngspice"
    stub.write_text(f"#!/bin/sh\ntouch {mark}\nexit 1\n")
    stub.chmod(stub.stat().st_mode | stat.S_IEXEC)
    return stub, mark


def pytest_terminal_summary(terminalreporter):
    """The planted one-transistor faults' figures, printed in every run (CI's
    log among them): what each moves, against the on-grid and held-out bounds."""
    got = _FIGURES.get("fault_one_nfet", {})
    if got:
        terminalreporter.section("planted: one transistor's length doubled")
        for (cell, nth), (ratio, moved, held) in sorted(got.items()):
            c = arcs.cell(cell)
            terminalreporter.write_line(
                f"{c.short} A->{c.output}, pull-down nfet match {nth + 1}: largest change "
                f"cell_fall {100 * moved['cell_fall']:.2f} %, fall_transition "
                f"{100 * moved['fall_transition']:.2f} %; on-grid {ratio:.2f} of its bound "
                f"(caught past 1), held-out {held:.2f} of its bound")


def pytest_sessionfinish(session, exitstatus):
    import os
    out = os.environ.get("AGWIRE_REPORT")
    if out and _FIGURES:
        from agwire import report
        report.write(_FIGURES, Path(out))


def net_of(node: str) -> str:
    """The net a node belongs to: RC extraction names a net's resistor nodes
    NET.nK / NET.tK, C-only extraction writes internal nets as NET#."""
    return re.sub(r"(\.[nt]\d+|#)$", "", node)


def double_nfet_length(subckt: str, gate_net: str | None = None, drain_net: str | None = None,
                       nth: int | None = 0) -> str:
    """Deliberate test bug: a copy of the netlist with ONE nfet at twice its
    length, the nth line that matches (every match with nth=None): an nfet
    whose gate and one of drain/source are on the named nets, when given (an
    output pull-down)."""
    out, n, seen = [], 0, 0
    for ln in subckt.splitlines():
        f = ln.split()
        if re.match(r"X\S*\s.*\bsky130_fd_pr__nfet_01v8\b", ln) and \
                (gate_net is None or net_of(f[2]) == gate_net) and \
                (drain_net is None or drain_net in (net_of(f[1]), net_of(f[3]))):
            if nth is None or seen == nth:
                ln, k = re.subn(r"\bl=([0-9.]+)", lambda m: f"l={2 * float(m.group(1)):g}", ln)
                assert k == 1, f"no single l= on {ln!r}"
                n += k
            seen += 1
        out.append(ln)
    assert n >= 1, f"no nfet found to plant the fault in ({seen} match, nth={nth})"
    return "\n".join(out) + "\n"


@pytest.fixture(scope="session")
def ro_layout():
    """The ring oscillator, placed and routed by the flow (`make ro`); made
    once per session, or reused when ro/ has not changed since."""
    from agwire.ro import flow
    return flow.run()
