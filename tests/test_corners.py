"""Corners: the README's sentence held to what the commands do.

A corner inside the kit's envelope with no recorded max_capacitance (neither
of the committed libraries' corners) is made by `python -m agwire lib` as a
user runs it: each output's limit measured in the same run, the grid ending
there, a Liberty file that OpenSTA reads after the kit's with no warning.
Every command that takes a corner refuses one outside the envelope at once,
before any simulation, in one line that names the envelope.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from agwire import arcs, gates, liberty, sta
from agwire.char import tables
from agwire.char.kit import Corner
from agwire.decks import render_file
from conftest import REPO, VALIDATION
from test_flow import STA_DIR, dcalc
from test_limits import rounding_steps

# A kit corner (so that the kit's own library is there to read first), inside
# the envelope, that no committed library is made at.
UNRECORDED = "tt_100C_1v80"
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"


def _agwire(module: str, args: list[str], env: dict | None = None):
    return subprocess.run([sys.executable, "-m", module, *args], cwd=REPO, capture_output=True,
                          text=True, env={**os.environ, **(env or {})}, stdin=subprocess.DEVNULL)


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    """`python -m agwire lib --corner UNRECORDED --cell clkinvkapwr_2 --out OUT`."""
    out = tmp_path_factory.mktemp("corner") / "out"
    p = _agwire("agwire", ["lib", "--corner", UNRECORDED, "--cell", arcs.cell(CELL).short,
                           "--out", str(out)])
    return p, out


def test_the_corner_has_no_recorded_limit(kit):
    """The case stands: the corner is inside the envelope and neither of the
    committed libraries' corners, so nothing recorded serves it."""
    kit.check_corner(UNRECORDED)
    assert not any(cor == UNRECORDED for cor, _ in arcs.cell(CELL).max_capacitance)
    with pytest.raises(KeyError, match="no recorded max_capacitance"):
        tables.loads(arcs.cell(CELL), UNRECORDED)


def test_lib_makes_a_corner_with_no_recorded_limit(kit, made):
    """The run ends well, says the limit it measured, and writes the file
    with max_capacitance at the grid's last load, that measured value,
    rounded down by less than its 0.1 fF step below where the tables reach
    max_transition (the same gates as the committed libraries')."""
    p, out = made
    assert p.returncode == 0, p.stderr
    m = re.search(rf"^char {arcs.cell(CELL).short} {UNRECORDED} max_capacitance ([0-9.]+) fF "
                  r"\(driver input edges, measured\)$", p.stdout, re.M)
    assert m, p.stdout
    f = out / UNRECORDED / f"{CELL}.lib"
    view = liberty.read_cell(f, CELL)
    pin = view.pins[arcs.cell(CELL).output]
    _, y, _ = view.arcs[("A", "Y")].tables["cell_rise"]
    gates.LIMIT_AT_GRID_END.check(pin.max_capacitance / y[-1] - 1, str(f))
    assert pin.max_capacitance == pytest.approx(float(m.group(1)) * 1e-15, abs=0.05e-15)
    assert pin.max_transition == pytest.approx(kit.header().default_max_transition, rel=1e-9)
    gates.LIMIT_ROUNDING.check(rounding_steps(f, CELL), str(f))
    # the library is at its own corner
    text = f.read_text()
    cor = Corner.parse(UNRECORDED)
    assert re.search(rf"nom_temperature : {cor.temperature:g}\.?0*;", text), "nom_temperature"
    assert re.search(rf"nom_voltage : {cor.voltage:g}0*;", text), "nom_voltage"


def test_the_corner_is_judged_at_itself_and_the_validation_corner(kit, made):
    """A corner the kit ships is held to the kit's tables there (and at the
    validation corner), like for like, in the same run: the record names
    both, each as the committed record has it (`make lib` judges the target
    at this corner, its stand-in), and the file holds exactly the groups
    neither names."""
    from agwire.liberty import left_out
    from conftest import left_out_record
    from test_against_kit import _all_groups, _groups
    _, out = made
    rec = left_out.read(out / left_out.RECORD)
    assert rec[CELL] == {k: left_out_record()[CELL][k] for k in (VALIDATION, UNRECORDED)}
    got = _groups(liberty.read_cell(out / UNRECORDED / f"{CELL}.lib", CELL))
    assert got == _all_groups(CELL) - {m.key for m in left_out.applying(rec, CELL, kit,
                                                                         UNRECORDED)}


def test_the_limit_is_not_another_corners(made):
    """A limit copied from a recorded corner is steps away from where this
    corner's tables reach max_transition: the rounding gate fails it."""
    _, out = made
    f = out / UNRECORDED / f"{CELL}.lib"
    written = liberty.read_cell(f, CELL).pins[arcs.cell(CELL).output].max_capacitance
    for (cor, kind), other in arcs.cell(CELL).max_capacitance.items():
        if kind == "driver":          # the library's own input edges
            assert abs(other / written - 1) > 0.01, (cor, other, written)


def test_opensta_reads_it_after_the_kit_with_no_warning(kit, made, tmp_path):
    """The kit's own library at that corner, then ours: no warning or error
    (sta.run fails on any), and the arc's delay calculation uses our table."""
    _, out = made
    ours = out / f"sky130_fd_sc_hd__{UNRECORDED}.lib"
    v = tmp_path / "one.v"
    v.write_text(f"module one (a, y);\n  input a;\n  output y;\n"
                 f"  {CELL} u0 (.A(a), .Y(y));\nendmodule\n")
    slew, load = 0.1e-9, 10e-15
    s = tmp_path / "override.tcl"
    s.write_text(render_file(STA_DIR / "override.tcl", tech="", kit_lib=kit.liberty(UNRECORDED),
                             our_lib=ours, verilog=v, top="one", slew_ns=f"{slew * 1e9:g}",
                             load_pf=f"{load * 1e12:g}", arcs="u0 A Y", write=""))
    got = dcalc(sta.run(s, tmp_path))
    arc = liberty.read_arc(ours, CELL, "A", "Y")
    for edge in ("rise", "fall"):
        d = got[("u0", "A", edge)]
        assert d["T"] == pytest.approx(Corner.parse(UNRECORDED).temperature)
        want = liberty.lookup(arc.tables[f"cell_{edge}"], slew, load)
        assert d["delay"] == pytest.approx(want, rel=1e-5, abs=2e-15), edge


def test_readme_states_the_envelope_the_kit_gives(kit):
    """The README's corner sentence: the envelope it names is the one read
    from the kit now, and a corner inside it with no recorded limit is made
    (the tests above), not refused."""
    text = " ".join((REPO / "README.md").read_text().split())
    m = re.search(r"today ([0-9.]+)-([0-9.]+) V and (-?[0-9.]+)-(-?[0-9.]+) C", text)
    assert m, "the README names no envelope"
    (v0, v1), (t0, t1) = kit.envelope()
    assert tuple(map(float, m.groups())) == (v0, v1, t0, t1)
    assert "measures each output's max_capacitance" in text


# -- refused at once: every command that takes a corner -------------------------

COMMANDS = [
    ("agwire", ["lib", "--cell", "lpflow_clkinvkapwr_2", "--out", "{out}", "--corner", "{c}"]),
    ("agwire", ["ro", "--no-closed", "--corner", "{c}"]),
    ("agwire.char.limits", ["--cell", "lpflow_clkinvkapwr_2", "--corner", "{c}"]),
    ("agwire.char.bench", ["--only", "after", "--corner", "{c}"]),
]
OUTSIDE = [("tt_150C_1v60", "temperature -40-100 C"), ("tt_085C_9v60", "supply 1.28-1.95 V"),
           ("tt_n50C_1v60", "outside the kit's envelope"),
           ("xx_085C_1v60", "is not of the form|no model section")]


@pytest.mark.parametrize("corner,what", OUTSIDE, ids=[c for c, _ in OUTSIDE])
@pytest.mark.parametrize("module,args", COMMANDS, ids=[f"{m}-{a[0]}" for m, a in COMMANDS])
def test_a_corner_outside_is_refused_before_any_simulation(ngspice_stub, tmp_path, module, args,
                                                           corner, what):
    stub, mark = ngspice_stub
    mark.unlink(missing_ok=True)
    out = tmp_path / "out"
    p = _agwire(module, [a.format(c=corner, out=out) for a in args],
                env={"AGWIRE_NGSPICE": str(stub)})
    err = p.stderr.strip()
    assert p.returncode == 2, (p.returncode, p.stderr)
    assert "Traceback" not in p.stderr and len(err.splitlines()) == 1, err
    assert corner in err and re.search(what, err), err
    assert not mark.exists(), "ngspice was started"
    assert not out.exists() and not p.stdout.strip(), p.stdout
    # the stub itself is seen when it runs (the mark means something)
    subprocess.run([str(stub)])
    assert mark.exists()


# -- a slow corner: windows made longer where an edge misses its rail ----------

SLOW = "ss_100C_1v28"       # the ss models at the envelope's lowest supply, hottest
SLOW_CELL = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
SLOW_POINT = tables.Point(10e-12, 0.5e-15)   # fastest slew, lightest load: the fixed
                                             # part of the window rules there


@pytest.fixture(scope="module")
def ramp_at_slow(kit):
    from agwire.char import driver
    return driver.make("ramp", kit, SLOW, tables.SLEWS)


def test_a_slow_corner_is_measured_in_longer_windows(kit, ramp_at_slow):
    """At ss, 1.28 V, 100 C the two-stage inputiso1p_1 switches later than
    the window sized at the committed corners allows: its chunk is made
    again with longer windows (driver.STRETCH) and measures, its window
    longer than the first."""
    got = tables.simulate(kit, SLOW_CELL, SLOW, "extracted", [SLOW_POINT], ramp_at_slow,
                          related="A")
    first = tables._window(SLOW_POINT.slew, SLOW_POINT.load, arcs.cell(SLOW_CELL).max_load,
                           ramp_at_slow)[1]
    assert got.window[0] > first, (got.window[0], first)
    assert got.cell_rise[0] > 0 and got.cell_fall[0] > 0


def test_without_longer_windows_the_slow_corner_fails(kit, ramp_at_slow, monkeypatch):
    """The same point with only the first window: the settle check fails it,
    naming the point (so the test above passes by the longer window)."""
    from agwire.char import driver, measure
    monkeypatch.setattr(driver, "STRETCH", (1,))
    with pytest.raises(measure.WindowError, match="slew=1e-11 load=5e-16"):
        tables.simulate(kit, SLOW_CELL, SLOW, "extracted", [SLOW_POINT], ramp_at_slow,
                        related="A")


# -- a kit corner whose operating points are hard to reach -----------------------

FF = "ff_n40C_1v95"
FF_CELL = "sky130_fd_sc_hd__lpflow_inputiso1p_1"


def test_every_operating_point_is_reached_without_the_fallback(kit, subckts):
    """inputiso1p_1 at ff_n40C_1v95: with A and SLEEP high, Newton needs
    300-500 iterations at dc.py's tolerances; within dc.ITL1 every state
    converges without ngspice's transient op, X as X = A | SLEEP gives."""
    from agwire.char import dc
    st = dc.operating_points(kit, arcs.cell(FF_CELL), FF, subckts[FF_CELL])
    dc.check_function(arcs.cell(FF_CELL), st)
    assert [s.when for s in st.states] == ["!A&!SLEEP", "!A&SLEEP", "A&!SLEEP", "A&SLEEP"]


def test_a_state_that_needs_the_fallback_is_named(kit, subckts, monkeypatch):
    """With Newton's count at 300, short of what the hard state needs, that
    state falls back to ngspice's transient op: refused in one line naming
    the cell, the corner and the state, and no deck (its folder is gone)."""
    from agwire.char import dc, spice
    monkeypatch.setattr(dc, "ITL1", 300)
    with pytest.raises(spice.SpiceError) as e:
        dc.operating_points(kit, arcs.cell(FF_CELL), FF, subckts[FF_CELL])
    msg = str(e.value)
    assert msg.startswith(f"lpflow_inputiso1p_1 at {FF}, input state A&SLEEP: "), msg
    assert "/tmp" not in msg and "\n" not in msg, msg


@pytest.mark.parametrize("log,want", [
    ("@@state 0\nok\n@@state 1\nNote: Transient op started\n@@state 2\n", [1]),
    ("@@state 0\n@@state 1\n", []),
    ("Note: Transient op started\n@@state 0\n", "before any input state"),
])
def test_fallbacks_are_read_by_state(log, want):
    """Each state's part of the log, by its marker; a fallback outside every
    state's part is an error, never nothing."""
    from agwire.char import dc, spice
    if isinstance(want, str):
        with pytest.raises(spice.SpiceError, match=want):
            dc.fallbacks(log)
    else:
        assert dc.fallbacks(log) == want


@pytest.fixture(scope="module")
def made_at_ff(tmp_path_factory):
    """The case: `python -m agwire lib --corner ff_n40C_1v95 --cell
    lpflow_inputiso1p_1 --input ramp --out OUT`."""
    out = tmp_path_factory.mktemp("ff") / "out"
    return _agwire("agwire", ["lib", "--corner", FF, "--cell", arcs.cell(FF_CELL).short,
                              "--input", "ramp", "--out", str(out)]), out


def test_the_kit_corner_of_the_case_is_made(kit, made_at_ff):
    """The command ends well and writes the file and the merged library, with
    the limit measured with its own (ramp) edges, and holds it to the kit's
    tables there: every group it writes passed, every one it leaves out is
    named (at ff_n40C_1v95 the cell's two timing arcs miss the kit's tables,
    so no table is left to hold the limit to; the rounding gate holds it
    wherever an arc is written, tests/test_limits.py)."""
    from agwire.liberty import left_out
    from test_against_kit import _all_groups, _groups
    p, out = made_at_ff
    assert p.returncode == 0, p.stderr[-2000:]
    f = out / FF / f"{FF_CELL}.lib"
    assert (out / f"sky130_fd_sc_hd__{FF}.lib").is_file()
    view = liberty.read_cell(f, FF_CELL)
    assert view.pins["X"].max_transition == pytest.approx(kit.header().default_max_transition)
    m = re.search(rf"^char {arcs.cell(FF_CELL).short} {FF} max_capacitance ([0-9.]+) fF "
                  r"\(ramp input edges, measured\)$", p.stdout, re.M)
    assert m, p.stdout
    assert view.pins["X"].max_capacitance == pytest.approx(float(m.group(1)) * 1e-15,
                                                           abs=0.05e-15)
    rec = left_out.read(out / left_out.RECORD)
    assert set(rec[FF_CELL]) == {VALIDATION, FF}
    assert _groups(view) == _all_groups(FF_CELL) - {
        x.key for x in left_out.applying(rec, FF_CELL, kit, FF)}
