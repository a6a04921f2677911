"""One bad item among many: each check over several tables, rows, nodes,
corners, nets, stages, states, cells or pins, with ONE item just past its
gate (the gate's own Gate.just_past value, 1 % past the limit) and every
other item passing, fails, and names that item.  Once for each side of the
limit (lo, hi, where the gate has both; a NaN besides, which passes no gate)
and once for each term of the check's verdict.  The same items with nothing
planted pass.

The others sit just inside their gates (Gate.just_inside, 1 % inside),
taking the sides in turn: the closest a passing item can be, so that a check
that averages, takes a median over items, or keeps only the first or the
last item cannot pass these tests.

Every check here is the product's own loop over its items, the one that
the product runs (left_out.verdicts, dc.check_function) or the measuring
tests call (tests/test_against_kit.py, test_driver.py, test_wire_nodes.py,
test_ro_lap.py, test_ro_extract.py, test_chain.py, test_independent.py,
test_limits.py) on measured items; here no ngspice or OpenSTA runs.
"""
from __future__ import annotations

import math
import re

import numpy as np
import pytest

from agwire import arcs, chain, checks, gates, liberty
from agwire import waveform_check as wc
from agwire.char import dc, limits, tables
from agwire.liberty import left_out
from agwire.ro import lap, magic_cap
from agwire.ro import spec as ro_spec
from agwire.wire import checks as wire_checks
from conftest import CORNERS

NAN = float("nan")


def past(g: gates.Gate) -> list[tuple[str, float]]:
    """("lo" | "hi", the value 1 % past that limit) for each limit of `g`,
    and ("nan", NaN)."""
    sides = [s for s, lim in (("lo", g.lo), ("hi", g.hi)) if lim is not None]
    return list(zip(sides, g.just_past())) + [("nan", NAN)]


def inside(g: gates.Gate, i: int) -> float:
    """The i-th passing item's value: 1 % inside a limit of `g`, the limits in turn."""
    v = g.just_inside()
    return v[i % len(v)]


def test_the_values_are_past_and_inside():
    """What every test below rests on: each planted value fails its gate and
    each passing value passes it."""
    for g in (gates.KIT_MEDIAN_EXTRACTED, gates.KIT_MEDIAN_SHORT_STRIP, gates.POWER_KIT_MEDIAN,
              gates.POWER_KIT_PIN_MEDIAN, gates.WAVEFORM_SLEW, gates.WIRE_DELAY, gates.RO_LAP,
              gates.RO_LAP_GOAL, gates.RO_PERIOD_CLOSED, gates.RO_CAP_EXTRACTORS,
              gates.CHAIN_PATH, gates.CHAIN_STAGE_DELAY, gates.CHAIN_STAGE_SLEW,
              gates.CHAIN_CONVERGED, gates.TRUTH, gates.LEAK_KIT, gates.PIN_CAP_KIT,
              gates.MAX_CAP_MEASURED):
        assert all(not g.passes(v) for _s, v in past(g)), g.name
        assert all(g.passes(inside(g, i)) for i in range(2)), g.name


# -- kit medians: one table ----------------------------------------------------------

RISE = ("cell_rise", "rise_transition")
# (the tables, the gate of each as left_out.verdicts passes it, each table's
# gate as the specification names it)
KIT_GROUPS = {
    "timing": (liberty.TABLES, lambda t: checks.kit_gate(False, t),
               lambda t: gates.KIT_MEDIAN_EXTRACTED),
    # a cell whose output pull-up sits on a short diffusion strip: its rise
    # tables hold the class bound, its fall tables the 10 %
    "timing, short strip": (liberty.TABLES, lambda t: checks.kit_gate(True, t),
                            lambda t: (gates.KIT_MEDIAN_SHORT_STRIP if t in RISE
                                       else gates.KIT_MEDIAN_EXTRACTED)),
    "output internal_power": (checks.POWER, lambda t: gates.POWER_KIT_MEDIAN,
                              lambda t: gates.POWER_KIT_MEDIAN),
    "input pin internal_power": (checks.POWER, lambda t: gates.POWER_KIT_PIN_MEDIAN,
                                 lambda t: gates.POWER_KIT_PIN_MEDIAN),
}
WHERE = dict(cell="sky130_fd_sc_hd__lpflow_isobufsrc_1", group="timing", pin="X",
             related="A", corner="tt_025C_1v80", netlist="extracted")


def _kit_medians(names, want, planted: dict[str, float]) -> dict[str, float]:
    """{table: median |error|} as left_out.verdicts takes it from
    checks.Errors: each table's errors of both signs (ours above and below
    the kit's), median |error| the planted value or 1 % inside its gate."""
    per = {}
    for k, t in enumerate(names):
        v = planted.get(t, inside(want(t), k))
        per[t] = np.array([v, -v, v, -v, v, -1.5 * v, 0.5 * v])   # median |e| = v
    e = checks.Errors(per)
    return {t: e.median(t) for t in e.per_table}


@pytest.mark.parametrize("group", KIT_GROUPS)
def test_kit_medians_one_table_past(group):
    names, gate_of, want = KIT_GROUPS[group]
    assert left_out.table_misses(_kit_medians(names, want, {}), gate_of, **WHERE) == []
    for t in names:
        for side, v in past(want(t)):
            got = left_out.table_misses(_kit_medians(names, want, {t: v}), gate_of, **WHERE)
            assert [(m.table, m.gate) for m in got] == [(t, want(t).name)], (t, side, got)
            m = got[0]
            assert (m.measured == pytest.approx(v) if side != "nan"
                    else math.isnan(m.measured)), (t, side, m)
            assert (m.cell, m.pin, m.related) == (WHERE["cell"], "X", "A")


def test_kit_short_strip_rise_table_past_the_10_percent_is_its_class_bound():
    """The short-strip class's term: its rise tables just past the 10 % and
    inside the class bound pass; a cell outside the class with the same
    medians misses on exactly those tables."""
    names = liberty.TABLES
    v = gates.KIT_MEDIAN_EXTRACTED.just_past()[0]
    assert gates.KIT_MEDIAN_SHORT_STRIP.passes(v)
    want = lambda t: gates.KIT_MEDIAN_EXTRACTED
    meds = _kit_medians(names, want, {t: v for t in RISE})
    assert left_out.table_misses(meds, lambda t: checks.kit_gate(True, t), **WHERE) == []
    got = left_out.table_misses(meds, lambda t: checks.kit_gate(False, t), **WHERE)
    assert sorted(m.table for m in got) == sorted(RISE)


# The kit's 7 x 7 index; a table is judged where at least checks.KIT_POINTS_MIN
# (half, 24.5) of its 49 points lie inside our grid's range: 25 points are
# just inside, 24 just past.
KX = np.array([1, 2, 4, 8, 16, 32, 64]) * 1e-11
KY = np.array([1, 2, 4, 8, 16, 32, 64]) * 1e-15


def _grid(n_slews: int = 7, n_loads: int = 7):
    """Our 11 x 11 grid over the kit's first n_slews slews and n_loads loads."""
    return np.linspace(KX[0], KX[n_slews - 1], 11), np.linspace(KY[0], KY[n_loads - 1], 11)


@pytest.mark.parametrize("table", liberty.TABLES)
@pytest.mark.parametrize("n_slews,n_loads,passes", [(4, 6, False), (5, 5, True)],
                         ids=["24_past", "25_inside"])
def test_kit_point_count_one_table(table, n_slews, n_loads, passes):
    """The point count's term: one table whose grid holds 24 of the kit's 49
    points (the others all 49) is an error naming that table and its count;
    at 25 every table is judged.  Tables are planes (v = slew + 2 load),
    which the bilinear lookup reads exactly: every error is 0."""
    kit = {n: (KX, KY, KX[:, None] + 2 * KY[None, :]) for n in liberty.TABLES}
    grids = {n: _grid(n_slews, n_loads) if n == table else _grid() for n in liberty.TABLES}
    planes = {n: (x, y, x[:, None] + 2 * y[None, :]) for n, (x, y) in grids.items()}
    ours = liberty.ArcTables("negative_unate", planes, 1e-15, 1e-15)
    if not passes:
        with pytest.raises(checks.KitRangeError, match=rf"^{table}: 24 of the kit's 49"):
            checks.against_kit(ours, kit)
        return
    e = checks.against_kit(ours, kit)
    assert e.compared == {n: ((25 if n == table else 49), 49) for n in liberty.TABLES}
    assert left_out.table_misses({t: e.median(t) for t in e.per_table},
                                 lambda t: checks.kit_gate(False, t), **WHERE) == []


@pytest.mark.parametrize("table", checks.POWER)
@pytest.mark.parametrize("n_slews,passes", [(3, False), (4, True)], ids=["3_past", "4_inside"])
def test_kit_point_count_one_input_pin_power_table(table, n_slews, passes):
    """The same count on an input pin's 1-D tables (7 slews, 3.5 the least):
    one table over 3 of the kit's slews is an error naming it; over 4, judged."""
    kit = {n: (KX, 1e-15 * (1 + KX / KX[-1])) for n in checks.POWER}
    ours = {}
    for n in checks.POWER:
        x = np.linspace(KX[0], KX[(n_slews if n == table else 7) - 1], 11)
        ours[n] = (x, 1e-15 * (1 + x / KX[-1]))     # the kit's line: every error is 0
    if not passes:
        with pytest.raises(checks.KitRangeError, match=rf"^{table}: 3 of the kit's 7"):
            checks.pin_power_against_kit(ours, kit)
        return
    e = checks.pin_power_against_kit(ours, kit)
    assert e.compared == {n: ((4 if n == table else 7), 7) for n in checks.POWER}
    assert left_out.table_misses({t: e.median(t) for t in e.per_table},
                                 lambda t: gates.POWER_KIT_PIN_MEDIAN, **WHERE) == []


# -- WAVEFORM_SLEW: one row, one edge --------------------------------------------------

def _measured(planted: dict[tuple[int, str], float]) -> list[wc.Measured]:
    """A row per index slew (tables.SLEWS), each edge's measured slew its
    index slew times (1 + error): the planted error, or 1 % inside the gate."""
    g = gates.WAVEFORM_SLEW
    out = []
    for i, s in enumerate(tables.SLEWS):
        err = {e: planted.get((i, e), inside(g, 2 * i + k)) for k, e in enumerate(("rise", "fall"))}
        row = wc.Row(f"row [{i}]", None, None, float(s), float(s))
        out.append(wc.Measured(row, s * (1 + err["rise"]), s * (1 + err["fall"])))
    return out


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_waveform_slew_one_row_past(edge):
    assert wc.misses(_measured({})) == []
    for i in range(len(tables.SLEWS)):
        for side, v in past(gates.WAVEFORM_SLEW):
            got = wc.misses(_measured({(i, edge): v}))
            assert len(got) == 1 and got[0].startswith(f"row [{i}] {edge} "), (i, side, got)


# -- WIRE_DELAY: one node ---------------------------------------------------------------

# Reference delays where the gate's bound, max(5 %, 2 ps), is 5 % (200 ps:
# 10 ps) and where it is 2 ps (10 ps: 5 % is 0.5 ps): the bound in closed
# form, so that a bound taken wrong fails here too.
WIRE_REGIMES = {"5 %": (200e-12, 10e-12), "2 ps": (10e-12, 2e-12)}


def _nodes(planted: dict[int, float], sign: int, regime: str) -> dict[str, tuple[float, float]]:
    """24 nodes {name: (estimate, reference)}, every other one in each
    regime; estimate = reference + sign x ratio x bound, the ratio planted
    or 1 % inside the gate, alternately early and late."""
    out = {}
    for i in range(24):
        ref, b = WIRE_REGIMES[regime] if i in planted else list(WIRE_REGIMES.values())[i % 2]
        r = planted.get(i, inside(gates.WIRE_DELAY, 0))
        s = sign if i in planted else (-1) ** (i // 2)
        out[f"tree{i // 6} n{i}"] = (ref + s * r * b, ref)
    return out


@pytest.mark.parametrize("regime", WIRE_REGIMES)
@pytest.mark.parametrize("sign", [1, -1], ids=["late", "early"])
def test_wire_delay_one_node_past(regime, sign):
    assert wire_checks.node_misses(_nodes({}, sign, regime)) == []
    for i in range(24):
        for side, v in past(gates.WIRE_DELAY):
            got = wire_checks.node_misses(_nodes({i: v}, sign, regime))
            assert len(got) == 1 and got[0].startswith(f"tree{i // 6} n{i}:"), (i, side, got)


# -- the ring's lap and period: one corner, one figure -------------------------------------

# ngspice's figures: about the ring's (a 4.3 ns period at these corners)
RING_NS = {"rise": 2.10e-9, "fall": 2.15e-9, "period": 4.25e-9}


def _laps(planted: dict[tuple[str, str], float], keys=lap.FIGURES, g=gates.RO_LAP_GOAL):
    """({corner: OpenSTA's figures}, {corner: ngspice's}): OpenSTA's off by
    the planted error, the others 1 % inside `g`, the sides in turn."""
    sta, ng = {}, {}
    for i, c in enumerate(CORNERS):
        ng[c] = {k: RING_NS[k] for k in keys}
        sta[c] = {k: RING_NS[k] * (1 + planted.get((c, k), inside(g, i + j)))
                  for j, k in enumerate(keys)}
    return sta, ng


def test_lap_figures_are_the_laps_and_their_sum():
    e = {k: lap.Edge(k == "rise", {"a": 0.0, "b": RING_NS[k]}, {}) for k in ("rise", "fall")}
    assert lap.figures(e) == {"rise": RING_NS["rise"], "fall": RING_NS["fall"],
                              "period": RING_NS["rise"] + RING_NS["fall"]}
    assert tuple(lap.figures(e)) == lap.FIGURES


@pytest.mark.parametrize("held", ["RO_LAP_GOAL", "RO_LAP"])
def test_lap_one_corner_past(held):
    """Each figure of each corner just past the goal (2 %; inside the 10 %)
    misses the goal alone; just past the 10 %, it misses both.  The period
    lies between the laps' errors, so a real run never fails on it alone;
    it is planted alone here, where the loop must still read it."""
    assert lap.misses(*_laps({})) == []
    for c in CORNERS:
        for k in lap.FIGURES:
            for side, v in past(getattr(gates, held)):
                got = lap.misses(*_laps({(c, k): v}))
                # lap.misses names the gates in the order held: RO_LAP, RO_LAP_GOAL
                names = ([gates.RO_LAP.name] if held == "RO_LAP" or side == "nan" else []) \
                    + [gates.RO_LAP_GOAL.name]
                assert len(got) == len(names), (c, k, side, got)
                for line, name in zip(got, names):
                    assert line.startswith(f"{c} {k}:") and line.endswith(f"past {name}"), line


def test_period_against_closed_ring_one_corner_past():
    g = gates.RO_PERIOD_CLOSED
    assert lap.misses(*_laps({}, ("period",), g), held=(g,)) == []
    for c in CORNERS:
        for side, v in past(g):
            got = lap.misses(*_laps({(c, "period"): v}, ("period",), g), held=(g,))
            assert got and len(got) == 1 and got[0].startswith(f"{c} period:"), (c, side, got)


def test_lap_figure_without_ngspice_is_an_error():
    sta, ng = _laps({})
    del ng[CORNERS[1]]["fall"]
    with pytest.raises(lap.LapError, match=f"{CORNERS[1]} fall: no ngspice figure"):
        lap.misses(sta, ng)


# -- RO_CAP_EXTRACTORS: one net, both sides -------------------------------------------------

def _caps(planted: dict[str, float]) -> tuple[dict, dict, list[str]]:
    """OpenRCX's and Magic's wire capacitance of every stage net: Magic's 15-27 fF,
    OpenRCX's off by the planted ratio or 1 % inside the gate."""
    nets = [st.net for st in ro_spec.stages(ro_spec.load())]
    magic = {n: {"wire": (15 + 2 * i) * 1e-15} for i, n in enumerate(nets)}
    rcx_c = {n: magic[n]["wire"] * (1 + planted.get(n, inside(gates.RO_CAP_EXTRACTORS, i)))
             for i, n in enumerate(nets)}
    return rcx_c, magic, nets


def test_cap_extractors_one_net_past():
    rcx_c, magic, nets = _caps({})
    assert len(nets) == 7 and magic_cap.off(rcx_c, magic, nets) == {}
    for n in nets:
        for side, v in past(gates.RO_CAP_EXTRACTORS):
            if side == "nan":      # a capacitance that is not a number is an error
                with pytest.raises(magic_cap.MagicCapError, match=f"^net {n}: .*not a positive"):
                    magic_cap.off(*_caps({n: v}))
                continue
            got = magic_cap.off(*_caps({n: v}))
            assert list(got) == [n] and got[n] == pytest.approx(v), (n, side, got)


# -- CHAIN_*: one stage's figure ---------------------------------------------------------------

EDGES = ("rise", "fall")
CHAIN_FIGURES = (("path",) + tuple(f"cell {i}" for i, _a, _y in chain.STAGES)
                 + tuple(f"slew {p}" for pins in chain.ENDS.values() for p in pins))
# each figure's gate as the specification names it
CHAIN_GATE = {"path": gates.CHAIN_PATH, "cell": gates.CHAIN_STAGE_DELAY,
              "slew": gates.CHAIN_STAGE_SLEW}


def _chain(planted: dict[tuple[str, str], float], gate=None):
    """({edge: OpenSTA's figures}, {edge: ngspice's}): ngspice's 20-120 ps,
    OpenSTA's off by the planted error or 1 % inside the figure's gate."""
    s, n = {}, {}
    for i, e in enumerate(EDGES):
        n[e] = {k: (20 + 5 * j) * 1e-12 for j, k in enumerate(CHAIN_FIGURES)}
        s[e] = {k: n[e][k] * (1 + planted.get(
            (e, k), inside(gate or CHAIN_GATE[k.split()[0]], i + j)))
            for j, k in enumerate(CHAIN_FIGURES)}
    return s, n


def test_chain_figures_are_every_stage():
    """The figures chain.figures gives for one edge: the path, each cell, each
    stage's slew at its cell's pin and its net's far end."""
    pins = [p for p in chain.PATH]
    e = chain.Edge(True, {p: 10e-12 * k for k, p in enumerate(pins)},
                   {p: 30e-12 + k * 1e-12 for k, p in enumerate(pins)})
    assert tuple(chain.figures(e)) == CHAIN_FIGURES
    assert {k: chain.gate_of(k) for k in CHAIN_FIGURES} == \
        {k: CHAIN_GATE[k.split()[0]] for k in CHAIN_FIGURES}


def test_chain_one_stage_past():
    assert chain.misses(*_chain({})) == []
    for e in EDGES:
        for k in CHAIN_FIGURES:
            for side, v in past(CHAIN_GATE[k.split()[0]]):
                got = chain.misses(*_chain({(e, k): v}))
                assert len(got) == 1 and got[0].startswith(f"input {e}, {k}:"), (e, k, side, got)
                assert got[0].endswith(f"past {CHAIN_GATE[k.split()[0]].name}"), got


def test_chain_reference_converged_one_figure_past():
    g = gates.CHAIN_CONVERGED
    held = dict(gate=lambda k: g, names=("4x finer run", "run"))
    assert chain.misses(*_chain({}, g), **held) == []
    for e in EDGES:
        for k in CHAIN_FIGURES:
            for side, v in past(g):
                got = chain.misses(*_chain({(e, k): v}, g), **held)
                assert len(got) == 1 and got[0].startswith(f"input {e}, {k}:"), (e, k, side, got)


# -- TRUTH: one state -------------------------------------------------------------------------

TRUTH_CELLS = [c for c in arcs.CELLS if len(arcs.CELLS[c].inputs) == 2][:1] + \
              [c for c in arcs.CELLS if len(arcs.CELLS[c].inputs) == 1][:1]
VDD = 1.6


def _states(cell: arcs.Cell, planted: dict[int, float], beyond: bool) -> dc.States:
    """Every input state's DC output off its rail by the planted fraction of
    VDD (toward the other rail, or beyond its own when `beyond`), the others
    1 % inside the gate, toward the other rail and beyond in turn."""
    out = []
    for k, st in enumerate(arcs.states(cell.inputs)):
        rail = VDD if cell.value(st) else 0.0
        toward = -1.0 if rail else 1.0
        d = planted.get(k, inside(gates.TRUTH, 0))
        s = (-toward if beyond else toward) if k in planted else toward * (-1) ** k
        out.append(dc.State(st, rail + s * d * VDD, 1e-12))
    return dc.States(cell, "tt_085C_1v60", VDD, out)


@pytest.mark.parametrize("cell", TRUTH_CELLS, ids=lambda c: arcs.cell(c).short)
@pytest.mark.parametrize("beyond", [False, True], ids=["toward_other_rail", "beyond_rail"])
def test_truth_one_state_past(cell, beyond):
    c = arcs.cell(cell)
    dc.check_function(c, _states(c, {}, beyond))
    for k, st in enumerate(arcs.states(c.inputs)):
        for side, v in past(gates.TRUTH):
            with pytest.raises(arcs.FunctionError,
                               match=rf" at {re.escape(arcs.condition(st))}, the netlist gives"):
                dc.check_function(c, _states(c, {k: v}, beyond))


# -- LEAK_KIT: one cell ----------------------------------------------------------------------

def _leak(planted: dict[str, float]) -> tuple[dict, dict]:
    """The kit's cell_leakage_power 1-6 nW, ours by the planted ratio or 1 %
    inside the gate, its limits in turn."""
    kit = {c: (1 + i) * 1e-9 for i, c in enumerate(arcs.CELLS)}
    return {c: kit[c] * planted.get(c, inside(gates.LEAK_KIT, i))
            for i, c in enumerate(arcs.CELLS)}, kit


def test_leak_kit_one_cell_past():
    assert dc.leakage_misses(*_leak({})) == []
    for c in arcs.CELLS:
        for side, v in past(gates.LEAK_KIT):
            got = dc.leakage_misses(*_leak({c: v}))
            assert len(got) == 1 and got[0].startswith(f"{c}:"), (c, side, got)
    ours, kit = _leak({})
    with pytest.raises(KeyError, match="no cell_leakage_power of the kit's"):
        dc.leakage_misses(ours, {c: w for c, w in kit.items() if c != next(iter(kit))})


# -- PIN_CAP_KIT: one pin, one edge ------------------------------------------------------------

PIN_KEYS = [(arcs.CELLS[c].short, p, e) for c in arcs.CELLS for p in arcs.CELLS[c].inputs
            for e in ("rise", "fall")]


def _pin_caps(planted: dict[tuple, float]) -> tuple[dict, dict]:
    """The kit's pin capacitance 1.5-3.4 fF; our whole-edge charge off it by
    the planted error or 1 % inside the gate, its sides in turn."""
    kit = {k: (1.5 + 0.1 * i) * 1e-15 for i, k in enumerate(PIN_KEYS)}
    return {k: kit[k] * (1 + planted.get(k, inside(gates.PIN_CAP_KIT, i)))
            for i, k in enumerate(PIN_KEYS)}, kit


def test_pin_cap_kit_one_pin_past():
    assert checks.pin_cap_misses(*_pin_caps({})) == []
    for k in PIN_KEYS:
        for side, v in past(gates.PIN_CAP_KIT):
            got = checks.pin_cap_misses(*_pin_caps({k: v}))
            assert len(got) == 1 and got[0].startswith(f"{' '.join(k)}:"), (k, side, got)


# -- MAX_CAP_MEASURED: one cell, both sides --------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_max_capacitance_one_cell_past(corner):
    """The limits measured are each cell's as arcs.CELLS carries them; the
    written ones off them by the planted ratio or 1 % inside the gate."""
    measured = {c: arcs.CELLS[c].max_capacitance[(corner, "driver")] for c in arcs.CELLS}

    def written(planted):
        return {c: measured[c] * (1 + planted.get(c, inside(gates.MAX_CAP_MEASURED, i)))
                for i, c in enumerate(measured)}

    assert limits.misses(written({}), measured) == []
    for c in measured:
        for side, v in past(gates.MAX_CAP_MEASURED):
            got = limits.misses(written({c: v}), measured)
            assert len(got) == 1 and got[0].startswith(f"{c}:"), (c, side, got)
    with pytest.raises(limits.LimitError, match="no measured max_capacitance"):
        limits.misses(written({}), {c: m for c, m in measured.items() if c != next(iter(measured))})
