"""Every gate has teeth: just past each of its limits it fails, just inside it
passes.  First every registered gate on its own; then, for each kind of
value (delay, transition, capacitance, leakage), a Liberty file or reference
moved just past the bound, through the whole check that reads it."""
import dataclasses
import re

import numpy as np
import pytest

from agwire import arcs, checks, gates, liberty
from agwire.gates import GATES
from conftest import TARGET, lib_file


@pytest.mark.parametrize("name", sorted(GATES))
def test_every_gate_fails_just_past_each_limit(name):
    g = GATES[name]
    past = g.just_past()
    assert past, f"{name} has no limit"
    for v in past:
        assert not g.passes(v), (name, v)
        with pytest.raises(gates.GateFailure):
            g.check(v)


@pytest.mark.parametrize("name", sorted(GATES))
def test_every_gate_passes_just_inside(name):
    g = GATES[name]
    for v in g.just_inside():
        assert g.passes(v), (name, v)
        g.check(v)


@pytest.mark.parametrize("name", sorted(GATES))
def test_every_gate_fails_a_value_that_is_not_a_number(name):
    """A NaN (an undecided lookup or measurement) and either infinity fail
    every gate, whatever its limits: -inf would pass a gate with only an
    upper limit by comparison alone."""
    g = GATES[name]
    for v in (float("nan"), np.nan, np.float64("nan"), float("inf"), float("-inf")):
        assert not g.passes(v), (name, v)
        with pytest.raises(gates.GateFailure, match="not a finite number"):
            g.check(v)


# -- through the whole check, one kind of value at a time --------------------------

CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_1"


class _Ref:
    """A reference at given points with given values (the held-out shape)."""
    def __init__(self, points, **vals):
        self.points = points
        for k, v in vals.items():
            setattr(self, k, np.asarray(v))


def _held_ratio(arc, table, factor, regime):
    """The held-out check with a reference that the table lookup misses by
    `factor` times the bound at one point (above when factor > 0, below when
    < 0); the other tables agree exactly.  `regime`: a point where the bound
    is 5 % of the value ("rel") or where it is 2 ps ("abs")."""
    from agwire.char.tables import Point
    pt = Point(0.3e-9, 20e-15) if regime == "rel" else Point(0.01e-9, 0.5e-15)
    got = {n: liberty.lookup(arc.tables[n], pt.slew, pt.load) for n in liberty.TABLES}
    ref = dict(got)
    if regime == "rel":
        assert got[table] * checks.HELD_REL > 1.05 * checks.HELD_ABS
        ref[table] = got[table] / (1 + factor * checks.HELD_REL)   # lookup - ref = f 5 % ref
    else:
        assert got[table] * checks.HELD_REL < 0.95 * checks.HELD_ABS
        ref[table] = got[table] - factor * checks.HELD_ABS          # lookup - ref = f 2 ps
    return checks.held_out(arc, _Ref([pt], **{n: [v] for n, v in ref.items()})).worst_ratio


@pytest.mark.parametrize("regime", ["rel", "abs"])
@pytest.mark.parametrize("table", liberty.TABLES)
@pytest.mark.parametrize("side", [1, -1])
def test_delay_and_transition_teeth(table, side, regime):
    # the inverter's fastest corner is under 40 ps in every table: the 2 ps side
    cell = CELL if regime == "rel" else "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
    arc = liberty.read_arc(lib_file(TARGET, cell), cell, "A", arcs.cell(cell).output)
    assert not gates.HELD_OUT.passes(_held_ratio(arc, table, side * 1.01, regime))
    assert gates.HELD_OUT.passes(_held_ratio(arc, table, side * 0.99, regime))


def _grid_ratio(arc, table, factor, regime, at=2):
    """The on-grid check at five index points of the table, the reference
    equal to the table's entries except at point `at` of `table`, where the
    entry misses it by `factor` times the bound (above when factor > 0):
    where the bound is 1 % of the value ("rel") or 0.1 ps ("abs", a
    reference value made small enough for the floor to rule)."""
    from agwire.char.tables import Point
    x, y, _ = arc.tables[table]
    idx = [(0, 0), (0, len(y) - 1), (5, 5), (len(x) - 1, 0), (len(x) - 1, len(y) - 1)]
    pts = [Point(x[i], y[j]) for i, j in idx]
    ref = {n: np.array([arc.tables[n][2][i, j] for i, j in idx]) for n in liberty.TABLES}
    tab = dict(arc.tables)
    v = tab[table][2].copy()
    i, j = idx[at]
    if regime == "rel":
        assert v[i, j] * checks.GRID_REL > 1.05 * checks.GRID_ABS
        ref[table][at] = v[i, j] / (1 + factor * checks.GRID_REL)     # entry - ref = f 1 % ref
    else:
        # a reference entry of 5 ps: 1 % of it is under the 0.1 ps floor
        ref[table][at] = 5e-12
        v[i, j] = 5e-12 + factor * checks.GRID_ABS
        tab[table] = (tab[table][0], tab[table][1], v)
    arc = dataclasses.replace(arc, tables=tab)
    return checks.on_grid(arc, _Ref(pts, **ref)).worst_ratio


@pytest.mark.parametrize("at", [0, 2, 4], ids=["first", "middle", "last"])
@pytest.mark.parametrize("regime", ["rel", "abs"])
@pytest.mark.parametrize("table", liberty.TABLES)
@pytest.mark.parametrize("side", [1, -1])
def test_on_grid_teeth(table, side, regime, at):
    """One entry of one table at one of five index points just past the
    on-grid bound, the rest exact: the check fails; just inside, it passes."""
    arc = liberty.read_arc(lib_file(TARGET, CELL), CELL, "A", arcs.cell(CELL).output)
    assert not gates.ON_GRID.passes(_grid_ratio(arc, table, side * 1.01, regime, at))
    assert gates.ON_GRID.passes(_grid_ratio(arc, table, side * 0.99, regime, at))


def _scaled(tmp_path, attr, factor, when=None):
    """Deliberate test bug: a copy of the committed file with one value
    multiplied by `factor` (the file itself is untouched)."""
    text = lib_file(TARGET, CELL).read_text()
    if when:
        pat = rf'(when : "{re.escape(when)}";\n\s*value : )([0-9.eE+-]+)'
    else:
        pat = rf"(pin \(\"A\"\) {{.*?{attr} : )([0-9.eE+-]+)"
    new, n = re.subn(pat, lambda m: m.group(1) + repr(float(m.group(2)) * factor), text,
                     count=1, flags=re.S)
    assert n == 1
    p = tmp_path / "scaled.lib"
    p.write_text(new)
    return liberty.read_cell(p, CELL)


@pytest.mark.parametrize("attr", ["rise_capacitance", "fall_capacitance"])
@pytest.mark.parametrize("side", [1, -1])
def test_capacitance_teeth(tmp_path, attr, side):
    """A pin capacitance moved 1.01x / 0.99x the reference gate from its
    committed value: the relative error the gate sees is that move."""
    good = liberty.read_cell(lib_file(TARGET, CELL), CELL).pins["A"]
    ref = getattr(good, attr)            # stand-in reference: the committed value
    for k, want in ((1.01, False), (0.99, True)):
        f = 1 + side * k * gates.CAP_REF.hi
        got = getattr(_scaled(tmp_path, attr, f).pins["A"], attr)
        assert gates.CAP_REF.passes(got / ref - 1) is want, (attr, side, k)


@pytest.mark.parametrize("side", [1, -1])
def test_leakage_teeth(tmp_path, side):
    when = arcs.condition(arcs.states(arcs.cell(CELL).inputs)[0])
    ref = liberty.read_cell(lib_file(TARGET, CELL), CELL).leakage[when]
    for k, want in ((1.01, False), (0.99, True)):
        f = 1 + side * k * gates.LEAK_REF.hi
        got = _scaled(tmp_path, None, f, when=when).leakage[when]
        assert gates.LEAK_REF.passes(got / ref - 1) is want, (side, k)


@pytest.mark.parametrize("side", [1, -1])
def test_kit_median_teeth(side):
    """A median |error| of 10.1 % fails and 9.9 % passes, either sign."""
    for k, want in ((1.01, False), (0.99, True)):
        e = checks.Errors({n: np.full(5, side * k * gates.KIT_MEDIAN_EXTRACTED.hi)
                           for n in liberty.TABLES})
        assert gates.KIT_MEDIAN_EXTRACTED.passes(e.median("cell_rise")) is want


def _power_ratio(tabs, table, factor, regime):
    """The power held-out check with a reference that the lookup misses by
    `factor` times the bound at one point: where the bound is 5 % of the
    value ("rel") or the absolute floor ("abs", an entry near zero, made so
    by taking the reference there as the floor's tenth)."""
    from agwire.char.tables import Point
    pt = Point(0.3e-9, 20e-15)
    got = {n: liberty.lookup(tabs[n], pt.slew, pt.load) for n in checks.POWER}
    ref = dict(got)
    if regime == "rel":
        assert abs(got[table]) * checks.POWER_REL > 1.05 * checks.POWER_ABS
        ref[table] = got[table] / (1 + factor * checks.POWER_REL * np.sign(got[table]))
    else:
        ref[table] = 0.1 * checks.POWER_ABS
        # a table whose lookup is the reference plus f times the floor
        x, y, v = tabs[table]
        tabs = {**tabs, table: (x, y, v - got[table] + ref[table] + factor * checks.POWER_ABS)}
    return checks.power_held_out(tabs, _Ref([pt], **{n: [v] for n, v in ref.items()})).worst_ratio


@pytest.mark.parametrize("regime", ["rel", "abs"])
@pytest.mark.parametrize("table", ["rise_power", "fall_power"])
@pytest.mark.parametrize("side", [1, -1])
def test_power_teeth(table, side, regime):
    tabs = liberty.read_cell(lib_file(TARGET, CELL), CELL).power[("A", "X")]
    assert not gates.POWER_HELD_OUT.passes(_power_ratio(tabs, table, side * 1.01, regime))
    assert gates.POWER_HELD_OUT.passes(_power_ratio(tabs, table, side * 0.99, regime))
