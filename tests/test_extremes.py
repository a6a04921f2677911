"""Each worst, least or greatest value that a check judges, a report writes or
a figure names, on unequal inputs given in both orders, the answer stated
here: min written for max, or the worst reported at the wrong place, fails.

Each check runs on the product as it is (test_check) and on a copy of the
product file with a deliberate test bug planted (test_teeth: planted.Sub,
applied to a copy only), which must fail it.  Nothing here runs ngspice or
OpenSTA: where a reduction sat inside a run, it is a small pure function of
the product (limits.slowest, chain.worst_error, wire_check.settle, ...)
that the run calls.
"""
from __future__ import annotations

import importlib.util
import itertools
import re
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from agwire import arcs, chain, checks, gates, liberty, report, waveform_check
from agwire.char import limits
from agwire.liberty import TABLES
from agwire.ro import lap, rcx, wire_check
from agwire.ro import report as ro_report
from agwire.spef import Conn, Net
from agwire.wire import checks as wire_checks
from agwire.wire import pade, twopole
from agwire.wire import report as wire_report
from conftest import CORNERS, TARGET, VALIDATION, lib_file, short
from planted import REPO, PatchError, Sub, copy_patched, import_patched

BUG = "deliberate test bug"
_fresh = itertools.count(1)
NAN = float("nan")


def approx(want, rel: float = 1e-12):
    """pytest.approx with no absolute floor (its default 1e-12 would pass any
    femtofarad or picosecond value)."""
    return pytest.approx(want, rel=rel, abs=0)


def both(xs):
    """The items in the order given and reversed."""
    xs = list(xs)
    return (xs, xs[::-1])


def rev(d: dict) -> dict:
    return dict(reversed(list(d.items())))


def file_patched(module: str, patch, tmp_path):
    """A copy of one module's file with the patch applied, imported as a fresh
    sibling inside the real package, so that its relative imports resolve to
    the real modules.  For a module at the package's top, which
    planted.import_patched refuses, and for agwire.ro, whose modules import
    agwire.ro by absolute name (a copy of that package would run the real one)."""
    parent, _, name = module.rpartition(".")
    src = REPO.joinpath(*module.split(".")).with_suffix(".py")
    if re.search(rf"^\s*(from|import)\s+{re.escape(module)}\b", src.read_text(), re.M):
        raise PatchError(f"{src} imports itself by absolute name: its copy would run unpatched")
    rel = str(src.relative_to(REPO))
    if {s.path for s in (patch if isinstance(patch, (list, tuple)) else [patch])} != {rel}:
        raise PatchError(f"the patch names other files than {rel}")
    copy = copy_patched(src, patch, tmp_path / f"p{next(_fresh)}")
    full = f"{parent}._planted_{name}_{next(_fresh)}"
    spec = importlib.util.spec_from_file_location(full, copy)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[full] = mod
    spec.loader.exec_module(mod)
    return mod


def patched(module: str, patch, tmp_path):
    """The module with the patch, from a copy: the copied package where
    planted.import_patched can copy it (agwire.char, agwire.wire), else the
    copied file."""
    if module.startswith(("agwire.char.", "agwire.wire.")):
        return import_patched(module, patch, tmp_path)
    return file_patched(module, patch, tmp_path)


# -- max_capacitance: the slowest transition over arcs and edges, the first load past it --

def chk_slowest(m):
    """Per load, the slowest of every arc's rise and fall transition."""
    a = (np.array([1.0, 5.0]), np.array([2.0, 3.0]))       # (rise, fall) of one arc
    b = (np.array([4.0, 1.0]), np.array([0.5, 6.0]))
    for per_arc in both([a, b]):
        for edges in (lambda x: x, lambda x: x[::-1]):       # rise and fall swapped too
            got = m.slowest([edges(x) for x in per_arc], 2)
            # load 0: max(1, 2, 4, 0.5); load 1: max(5, 3, 1, 6)
            assert got.tolist() == [4.0, 6.0], got


def chk_cross(m):
    """The limit is crossed between the last load under it and the first at or
    past it (the least such load), by a secant on that pair."""
    loads = [1.0, 2.0, 3.0, 4.0]
    # 2 + (1 - 0.9) / (1.1 - 0.9); the last pair would give 2.75
    assert m._cross(loads, [0.5, 0.9, 1.1, 1.5], 1.0) == approx(2.5)
    # crossed twice: 1 + 0.5 / 0.6, the first
    assert m._cross(loads, [0.5, 1.1, 0.9, 1.5], 1.0) == approx(1 + 0.5 / 0.6)


def chk_round_down(m):
    """Written max_capacitance: the 0.1 fF step at or below the measured load."""
    for c, want in ((60.27e-15, 60.2e-15), (60.29e-15, 60.2e-15), (339.61e-15, 339.6e-15)):
        assert m.round_down(c) == approx(want), c


# -- held-out ratios and kit medians (agwire/checks.py, tested as it is) --

def chk_held(m):
    """HeldOut.worst_ratio: the largest |error| / bound, not the largest error."""
    err = {"cell_rise": [-3e-12, 1e-12], "cell_fall": [5e-12]}
    bnd = {"cell_rise": [2e-12, 4e-12], "cell_fall": [10e-12]}   # ratios 1.5, 0.25; 0.5
    for order in (1, -1):
        for tabs in both(err):
            h = m.HeldOut({n: np.array(err[n][::order]) for n in tabs}, {},
                          {n: np.array(bnd[n][::order]) for n in tabs})
            assert h.worst_ratio == approx(1.5)


def chk_power_held(m):
    """PowerHeldOut.worst_ratio over bounds max(5 % of |ref|, 0.05 fJ)."""
    ref = {"rise_power": [10e-15, 0.1e-15], "fall_power": [100e-15]}
    err = {"rise_power": [0.3e-15, -0.1e-15], "fall_power": [4e-15]}  # 0.6, 2.0; 0.8
    for order in (1, -1):
        for tabs in both(ref):
            h = m.PowerHeldOut({n: np.array(err[n][::order]) for n in tabs},
                               {n: np.array(ref[n][::order]) for n in tabs})
            assert h.worst_ratio == approx(2.0)


def chk_median(m):
    """Errors.median: of |error|, per table and over all; worst_table_median:
    the greatest of the tables' medians."""
    v = {"cell_rise": [-0.01, 0.02, -0.5], "cell_fall": [0.3, -0.04, 0.1]}
    for order in (1, -1):
        for tabs in both(v):
            e = m.Errors({n: np.array(v[n][::order]) for n in tabs})
            assert e.median("cell_rise") == approx(0.02)
            assert e.median("cell_fall") == approx(0.1)
            # |all|: 0.01 0.02 0.04 0.1 0.3 0.5
            assert e.median() == approx(0.07)
            assert e.worst_table_median() == approx(0.1)


def _bound_check(check, value, ref, want, pts, worst):
    """A point check's bound per point (the greater of its share of the
    reference and its floor) and its worst ratio, the references in both orders."""
    ax = np.array([1.0, 2.0])
    ours = liberty.ArcTables("negative_unate", {n: (ax, ax, np.full((2, 2), v))
                                                for n, v in value.items()}, 0.0, 0.0)
    for order in (1, -1):
        h = check(ours, SimpleNamespace(points=pts, **{n: r[::order] for n, r in ref.items()}))
        for n in TABLES:
            assert h.bound[n].tolist() == approx(want[n][::order]), (n, h.bound[n])
        assert h.worst_ratio == approx(worst)


def chk_held_bound(m):
    """held_out's bound per point: the greater of 5 % of the reference and 2 ps."""
    ps = 1e-12
    _bound_check(
        m.held_out,
        {"cell_rise": 11 * ps, "cell_fall": 106 * ps, "rise_transition": 20 * ps,
         "fall_transition": 50 * ps},
        {"cell_rise": [10 * ps, 12 * ps], "cell_fall": [100 * ps, 110 * ps],
         "rise_transition": [20 * ps] * 2, "fall_transition": [50 * ps] * 2},
        {"cell_rise": [2 * ps, 2 * ps], "cell_fall": [5 * ps, 5.5 * ps],
         "rise_transition": [2 * ps] * 2, "fall_transition": [2.5 * ps] * 2},
        [SimpleNamespace(slew=1.5, load=1.5)] * 2, 6 / 5)     # cell_fall: 6 ps over 5 ps


def chk_grid_bound(m):
    """on_grid's bound per point: the greater of 1 % of the reference and 0.1 ps."""
    ps = 1e-12
    _bound_check(
        m.on_grid,
        {"cell_rise": 5.5 * ps, "cell_fall": 106 * ps, "rise_transition": 20 * ps,
         "fall_transition": 50 * ps},
        {"cell_rise": [5 * ps, 6 * ps], "cell_fall": [100 * ps, 110 * ps],
         "rise_transition": [20 * ps] * 2, "fall_transition": [50 * ps] * 2},
        {"cell_rise": [0.1 * ps, 0.1 * ps], "cell_fall": [1 * ps, 1.1 * ps],
         "rise_transition": [0.2 * ps] * 2, "fall_transition": [0.5 * ps] * 2},
        [SimpleNamespace(slew=1.0, load=2.0), SimpleNamespace(slew=2.0, load=1.0)],
        6)                                                       # cell_fall: 6 ps over 1 ps


def chk_wire_bound(m):
    """The wire gate's bound: the greater of 5 % and 2 ps."""
    ps = 1e-12
    for t_ref, want in ((10 * ps, 2 * ps), (100 * ps, 5 * ps), (-100 * ps, 5 * ps)):
        assert m.bound(t_ref) == approx(want), t_ref


# -- the ring's lap: its worst error and its worst pin slew --

def chk_lap_worst(m):
    """lap.worst_error: the key and signed error of the largest |error|."""
    ref = {"rise": 100.0, "fall": 200.0, "period": 300.0}
    for ours, want in (({"rise": 103.0, "fall": 190.0, "period": 293.0}, ("fall", -0.05)),
                       ({"rise": 106.0, "fall": 190.0, "period": 296.0}, ("rise", 0.06))):
        for d in (ours, rev(ours)):
            k, e = m.worst_error(d, ref)
            assert (k, round(e, 12)) == want, (d, k, e)
    # an unread lap (NaN) is the worst wherever it stands: no bound passes it
    for d in both([("rise", 110.0), ("period", NAN), ("fall", 190.0)]):
        k, e = m.worst_error(dict(d), ref)
        assert k == "period" and np.isnan(e), (d, k, e)


def chk_lap_slew(m):
    """Edge.worst_slew: the pin of the largest slew, what max_transition judges."""
    slew = {"lap_in": 100e-12, "s0/A": 100e-12, "s0/X": 350e-12, "s1/A": 352e-12,
            "s1/Y": 90e-12, "lap_out": 200e-12}
    for s in (slew, rev(slew)):
        e = m.Edge(True, {p: 0.0 for p in s}, s)
        assert e.worst_slew() == ("s1/A", 352e-12)
        # a pin whose slew was not read (NaN) is the worst, wherever it stands
        s = {**s, "s0/X": NAN}
        pin, v = m.Edge(True, {p: 0.0 for p in s}, s).worst_slew()
        assert pin == "s0/X" and np.isnan(v), (pin, v)


# -- the ring's wire check: the worst sink, the settled slews, the histogram's range --

def _row(corner, pin, spice_ps, model_ps, rdrv=1e3, net="n1"):
    s, mo = spice_ps * 1e-12, model_ps * 1e-12
    return wire_check.Row(corner, net, pin, "rise", "step", rdrv, None, [mo] * 3, [s] * 3, "none")


def _ring_rows():
    # |error| / max(5 %, 2 ps): A 1/2 = 0.5 (error +10 %), B 6/5 = 1.2 (+6 %),
    # C 1/2.5 = 0.4 (-2 %); D 2/2 = 1.0 (-10 %), E 3/10 = 0.3 (+1.5 %)
    return [_row("c1", "A", 10, 11, 2400), _row("c1", "B", 100, 106, 26000),
            _row("c1", "C", 50, 49, 5000), _row("c2", "D", 20, 18, 3000, "n2"),
            _row("c2", "E", 200, 203, 7000, "n2")]


def chk_ring_worst(m):
    """wire_check.worst: the sink of the largest |error| / bound (B), not of
    the largest relative error (A) nor the least (C)."""
    for rows in both(_ring_rows()[:3]):
        for k in range(3):
            assert m.worst(rows, k).pin == "B"
    # a sink with no model value (NaN) is the worst, wherever it stands
    a, b, c = _ring_rows()[:3]
    for rows in both([a, b, _row("c1", "N", 30, np.nan), c]):
        assert m.worst(rows, 1).pin == "N"


def chk_ring_settle(m):
    """settle stops when no value moves by tol, the slowest one included."""
    tol = 1e-9
    step = lambda x: {"a": 1.0, "b": x["b"] / 2 + 1}    # noqa: E731  a settles at once, b halves
    for start in ({"a": 0.0, "b": 0.0}, {"b": 0.0, "a": 0.0}):
        got = m.settle(step, start, tol, 100, "test")
        # b's distance to 2 equals its last move, under tol
        assert got["a"] == 1.0 and abs(got["b"] - 2.0) < tol, got
    with pytest.raises(RuntimeError, match="test did not settle in 5 laps"):
        m.settle(lambda x: {"a": x["a"] + 1}, {"a": 0.0}, tol, 5, "test")


def chk_ring_axis(m):
    """The histogram spans 1.2 x the largest |error| of every series."""
    for data in both([[-3.0, 1.0], [2.0, -0.5]]):
        assert m.axis_limit(data) == approx(3.6)


def chk_ro_report(m):
    """reports/ro_layout.md: per corner the worst sink and where it is; R_drv
    from least to greatest; the most wire R of any net."""
    want = {"c1": ["c1", "t50", "+6.0000 %", "+6000.00 fs", "1.2e+00", "n1 B rise step"],
            "c2": ["c2", "t50", "-10.0000 %", "-2000.00 fs", "1.0e+00", "n2 D rise step"]}
    rc = {"c1": {"n1": rcx.NetRC(0.0, 100.0, 0.0), "n2": rcx.NetRC(0.0, 330.0, 0.0)},
          "c2": {"n1": rcx.NetRC(0.0, 50.0, 0.0)}}
    for rows in both(_ring_rows()):
        got = m._worst_rows(rows, ["c1", "c2"])
        assert [r for r in got if r[1] == "t50"] == [want["c1"], want["c2"]], got
        for r in (rc, {c: rev(v) for c, v in rev(rc).items()}):
            assert m._dominance(rows, r) == ("R_drv 2.4-26 kohm against at most 0.33 kohm of "
                                             "wire in a net")


def chk_net_rc(m):
    """rcx.net_rc: r_path to the sink furthest in resistance (s2: 100 + 300)."""
    res = [("d:X", "n:1", 100.0), ("n:1", "s1:A", 50.0), ("n:1", "s2:A", 300.0)]
    conns = [Conn("s1:A", "I", "I"), Conn("s2:A", "I", "I")]
    for cs in both(conns):
        for rs in both(res):
            got = m.net_rc(Net("n", 1e-15, [Conn("d:X", "I", "O")] + cs, res=rs))
            assert (got.r_path, got.r_sum) == (400.0, 450.0), got


# -- the driver waveform's own check --

def _measured(m, label, rise_err, fall_err, slew=100e-12):
    row = m.Row(label, None, None, slew, 2 * slew)
    return m.Measured(row, slew * (1 + rise_err), 2 * slew * (1 + fall_err))


def chk_waveform_worst(m):
    """waveform_check.worst: signed error, row and edge of the largest |error|."""
    for errs, want in (([("a", 0.02, -0.01), ("b", 0.01, -0.03)], ("b", "fall", -0.03)),
                       ([("a", 0.02, -0.01), ("c", 0.04, -0.03)], ("c", "rise", 0.04))):
        for es in both(errs):
            e, row, edge = m.worst([_measured(m, *x) for x in es])
            assert (row.row.label, edge, round(e, 12)) == want, (es, e, row, edge)
    # an edge whose slew was not measured (NaN) is the worst, wherever it stands
    for es in both([("a", 0.02, -0.01), ("n", 0.0, NAN), ("b", 0.01, -0.03)]):
        e, row, edge = m.worst([_measured(m, *x) for x in es])
        assert (row.row.label, edge) == ("n", "fall") and np.isnan(e), (es, e, edge)


def chk_waveform_rows(m):
    """rows: as many as the longer waveform, the shorter repeating its last."""
    w = lambda s: SimpleNamespace(slews=np.array(s))                 # noqa: E731
    for r, f, want in (([1.0, 2.0, 3.0], [10.0, 20.0], [(1, 10), (2, 20), (3, 20)]),
                       ([10.0, 20.0], [1.0, 2.0, 3.0], [(10, 1), (20, 2), (20, 3)])):
        got = m.rows("x", SimpleNamespace(rise=w(r), fall=w(f)), None)
        assert [(x.rise_slew, x.fall_slew) for x in got] == want, got


# -- the wire model's poles --

def chk_pade(m):
    """Poles dominant (slower, nearer zero) first: slow_first in both orders,
    and pade2 on the moments of an exact two-pole response (poles -1 and -10)."""
    for a, b in both([-1.0, -10.0]):
        assert m.slow_first(a, b) == (-1.0, -10.0)
    poles, k = (-1.0, -10.0), (0.95, 0.5)     # H(s) = sum k / (s - p), H(0) = 1
    mom = [-sum(ki / p ** (j + 1) for p, ki in zip(poles, k)) for j in range(4)]
    got = m.pade2(*mom)
    assert got.stable
    assert got.poles == approx(poles, rel=1e-9)
    assert got.residues == approx(k, rel=1e-9)


def chk_twopole(m):
    """The slower pole (the smaller p) opens a crossing's bracket and comes first."""
    slow, fast = (1e9, 0.6), (1e10, 0.4)      # (p, k)
    for (p1, k1), (p2, k2) in both([slow, fast]):
        tp = m.TwoPole(p1, p2, k1, k2)
        assert m.slowest_time_constant(tp) == approx(1e-9)
        assert tp.dominant() == (slow, fast)


# -- the three-stage chain (agwire/chain.py, reports/chain.md) --

REF = {"rise": {"path": 100.0, "cell X1": 10.0, "cell X2": 20.0, "slew X1/Y": 30.0},
       "fall": {"path": 200.0, "cell X1": 40.0, "cell X2": 50.0, "slew X1/Y": 60.0}}
# errors: rise +3 %, +5 %, -4 %, +5 % (slew); fall -3 %, +3 %, -8 %, +3 %
OURS = {"rise": {"path": 103.0, "cell X1": 10.5, "cell X2": 19.2, "slew X1/Y": 31.5},
        "fall": {"path": 194.0, "cell X1": 41.2, "cell X2": 46.0, "slew X1/Y": 61.8}}


def _orders(d: dict):
    """The figures with their edges and their names in both orders."""
    return [d, rev(d), {k: rev(v) for k, v in d.items()}, {k: rev(v) for k, v in rev(d).items()}]


def chk_chain_worst(m):
    """chain.worst_error: signed error, figure and edge of the largest |error|."""
    for ours, ref in zip(_orders(OURS), _orders(REF)):
        for prefix, want in (("cell", (-0.08, "cell X2", "fall")),
                             ("slew", (0.05, "slew X1/Y", "rise")),
                             ("", (-0.08, "cell X2", "fall"))):
            v, name, k = m.worst_error(ours, ref, prefix)
            assert (round(v, 12), name, k) == want, (prefix, v, name, k)
    # a figure not measured (NaN) is the worst, wherever it stands
    for ours, ref in zip(_orders(OURS), _orders(REF)):
        bad = {e: {n: NAN if (e, n) == ("rise", "cell X1") else x for n, x in f.items()}
               for e, f in ours.items()}
        v, name, k = m.worst_error(bad, ref, "cell")
        assert (name, k) == ("cell X1", "rise") and np.isnan(v), (v, name, k)


def chk_chain_range(m):
    """chain.cell_error_range: (least, greatest) |cell error| in %."""
    for ours, ref in zip(_orders(OURS), _orders(REF)):
        for insts in both(["X1", "X2"]):
            lo, hi = m.cell_error_range(ours, ref, insts)   # 5, 4, 3, 8
            assert (round(lo, 9), round(hi, 9)) == (3.0, 8.0)


def chk_chain_build(m):
    """A wire of 2.5 pieces gets 3 sections, one under a piece gets 1: at
    least one section, and the ceiling of length / PIECE_UM."""
    segs = [("met1", 2.5 * m.PIECE_UM), ("met2", 0.4 * m.PIECE_UM)]
    for route in both(segs):
        net = m.build(m.Route("n", "X1:Y", "X2:A", tuple(route)))
        assert len(net.res) == 4, net.res
        r = sum(m.WIRE[layer][0] * length for layer, length in segs)
        assert sum(x for *_, x in net.res) == approx(r)


# -- reports/cells.md (agwire/report.py) --

CELL0, CELL1 = list(arcs.CELLS.values())[:2]
ARC0, ARC1 = CELL0.arcs[0], CELL1.arcs[0]


def _errors(compared):
    return checks.Errors({n: np.array([0.01]) for n in TABLES}, compared)


def _held(ratio):
    return checks.HeldOut({"cell_rise": np.array([ratio * 1e-12])}, {},
                          {"cell_rise": np.array([1e-12])})


def chk_bin_edges(m):
    """Histogram bins from the least value of every series to the greatest."""
    for s in both([("a", np.array([3.0, -1.0])), ("b", np.array([7.0, 0.0]))]):
        for order in (1, -1):
            got = m.bin_edges({k: v[::order] for k, v in s}, 5)
            assert got.tolist() == [-1.0, 1.0, 3.0, 5.0, 7.0]


def chk_arc_rows(m):
    """The count of the kit's points compared (least to greatest, of the
    greatest total), and the dense sweep's worst arc and where it is."""
    kr = {(CELL0.name, ARC0.related): _errors({"cell_rise": (42, 49), "cell_fall": (49, 49)}),
          (CELL1.name, ARC1.related): _errors({"cell_rise": (5, 7), "cell_fall": (6, 7)})}
    dense = {(CELL0.name, ARC0.related, TARGET): _held(0.4),
             (CELL1.name, ARC1.related, VALIDATION): _held(0.9),
             (CELL1.name, ARC1.related, TARGET): _held(0.7)}
    for k in (kr, {a: _errors(rev(e.compared)) for a, e in rev(kr).items()}):
        for d in (dense, rev(dense)):
            text = "\n".join(m._arc_rows({"kit_ramp": k, "dense": d}, {}))
            assert "compared at 5 to 49 of the kit's 49 index points" in text, text
            assert (f"0.90 of max(5 %, 2 ps), {CELL1.short} {ARC1.related}->{CELL1.output} "
                    f"at {VALIDATION}.") in text, text


def chk_method_rows(m):
    """The kit method's |method - direct|: median and worst (greatest)."""
    rows = {(CELL0.name, "A", "cell_rise"): (0.10, 0.11, 0.15),     # |b - t| 0.01, |a - t| 0.05
            (CELL0.name, "A", "cell_fall"): (0.20, 0.23, 0.201),    # 0.03, 0.001
            (CELL1.name, "A", "cell_rise"): (0.30, 0.302, 0.32)}    # 0.002, 0.02
    for r in (rows, rev(rows)):
        text = "\n".join(m._method_rows({"kit_method": r}))
        assert "kept 1.00 / 3.00, other 2.00 / 5.00." in text, text


def chk_pin_rows(m):
    """Input pin capacitance: the worst |Liberty / reference - 1| over both corners."""
    caps = {(CELL0.name, "A"): ((1e-15, 1e-15), (1e-15, 1e-15), (1e-15, 1e-15))}
    one = (1e-15, 1e-15)
    for refs in ({TARGET: (1.01e-15, 0.97e-15), VALIDATION: (1.02e-15, 1.0e-15)},
                 {TARGET: (1.0e-15, 1.02e-15), VALIDATION: (0.97e-15, 1.01e-15)}):
        ref = {(CELL0.name, "A", c): (o, one) for c, o in refs.items()}
        text = "\n".join(m._pin_rows({"pin_caps": caps, "cap_ref": ref}))
        assert text.count("| 3.000 % |") == 1, text


def chk_leak_rows(m):
    """Leakage: the worst |ours / second deck - 1| over states and corners."""
    st = ("A", "!A")
    kit = {CELL0.name: (dict.fromkeys(st, 1e-9), dict.fromkeys(st, 1e-9), 1e-9, 1e-9)}
    ones = dict.fromkeys(st, 1.0)
    for o1, o2 in both([{"A": 1.001, "!A": 1.0002}, {"A": 0.9995, "!A": 1.0}]):
        for f in (lambda d: d, rev):
            ref = {(CELL0.name, TARGET): (f(o1), ones), (CELL0.name, VALIDATION): (f(o2), ones)}
            text = "\n".join(m._leak_rows({"leak_kit": kit, "leak_ref": ref}))
            assert text.rstrip().endswith("| 1.0e-03 |"), text


# -- reports/wire.md (agwire/wire/report.py) --

def chk_wire_worst(m):
    """The worst stage-net error, signed: the value of the largest magnitude."""
    for vals, want in (([0.01, -0.05, 0.03], -0.05), ([0.06, -0.05, 0.03], 0.06)):
        for v in both(vals):
            assert m.worst_signed(iter(v)) == want


def _pb(pin, playback, spice50, exact):
    return SimpleNamespace(pin=pin, playback=playback, spice=[0.0, spice50, 0.0],
                           model_exact=exact, rdrv=0.0, inp="step")


def chk_playback(m):
    """The played-back model's worst row against ngspice (Q: -6 %), and its
    largest difference from brentq on the model (Q: 1e-4)."""
    rows = [_pb("P", 102.0, 100.0, 102.000102), _pb("Q", 47.0, 50.0, 47.0047),
            _pb("R", 201.0, 200.0, 201.00201)]    # +2 %, -6 %, +0.5 %; 1e-6, 1e-4, 1e-5
    for rs in both(rows):
        pb, pm = m.playback_worst(rs)
        assert pb.pin == "Q" and pm == approx(1e-4, rel=1e-3), (pb, pm)


def chk_node_row(m):
    """Every-node table: in-bound counts, worst (greatest) and p90 per column."""
    before = [0.5, np.inf, 3.0, 0.2]
    ratio = [[0.2, 0.1, 0.05], [0.4, 0.9, 0.3], [1.6, 2.5, 0.7], [0.1, 0.3, 0.2]]
    models = ["krylov5", "explicit", "krylov3", "explicit"]
    # p90 of 0.1 0.2 0.4 1.6: 0.4 + 0.7 x 1.2 = 1.24; of 0.05 0.2 0.3 0.7: 0.3 + 0.7 x 0.4 = 0.58
    want = "| rc | step | 4 | 2 | 3.00 | 3 | 2.50 | 1.60 / 1.24 | 0.70 / 0.58 | 2 | 0 |"
    for order in (1, -1):
        r = SimpleNamespace(before=np.array(before[::order]), ratio=np.array(ratio[::order]),
                            models=models[::order], false_negatives=0)
        assert m.node_row("rc", "step", r) == want


def chk_in_bound(m):
    """A node is in bound within max(5 % of the reference, 2 ps)."""
    ps = 1e-12
    err = [1.5 * ps, 3 * ps, -3 * ps, 6 * ps]
    ref = [10 * ps, 100 * ps, 10 * ps, 100 * ps]       # bounds 2, 5, 2, 5 ps
    for order in (1, -1):
        got = m.in_bound(np.array(err[::order]), np.array(ref[::order]))
        assert got.tolist() == [True, True, False, False][::order]


def chk_population_row(m):
    """Three-moment path alone: median and worst (greatest) |relative error|."""
    rel, inb = [0.01, -0.2, 0.05, -0.03], [True, False, True, True]
    for order in (1, -1):
        sel = np.ones(4, dtype=bool)
        got = m.population_row("all", np.array(rel[::order]), np.array(inb[::order]), sel)
        assert got == "| all | 4 | 3 | 4.000 % | 20.0 % |"      # median of .01 .03 .05 .2


# -- the registry: each check, the module it takes, and the faults it must catch --

CHECKS = {
    "slowest": ("agwire.char.limits", chk_slowest),
    "cross": ("agwire.char.limits", chk_cross),
    "round_down": ("agwire.char.limits", chk_round_down),
    "held": ("agwire.checks", chk_held),
    "power_held": ("agwire.checks", chk_power_held),
    "median": ("agwire.checks", chk_median),
    "held_bound": ("agwire.checks", chk_held_bound),
    "grid_bound": ("agwire.checks", chk_grid_bound),
    "wire_bound": ("agwire.wire.checks", chk_wire_bound),
    "lap_worst": ("agwire.ro.lap", chk_lap_worst),
    "lap_slew": ("agwire.ro.lap", chk_lap_slew),
    "ring_worst": ("agwire.ro.wire_check", chk_ring_worst),
    "ring_settle": ("agwire.ro.wire_check", chk_ring_settle),
    "ring_axis": ("agwire.ro.wire_check", chk_ring_axis),
    "ro_report": ("agwire.ro.report", chk_ro_report),
    "net_rc": ("agwire.ro.rcx", chk_net_rc),
    "waveform_worst": ("agwire.waveform_check", chk_waveform_worst),
    "waveform_rows": ("agwire.waveform_check", chk_waveform_rows),
    "pade": ("agwire.wire.pade", chk_pade),
    "twopole": ("agwire.wire.twopole", chk_twopole),
    "chain_worst": ("agwire.chain", chk_chain_worst),
    "chain_range": ("agwire.chain", chk_chain_range),
    "chain_build": ("agwire.chain", chk_chain_build),
    "bin_edges": ("agwire.report", chk_bin_edges),
    "arc_rows": ("agwire.report", chk_arc_rows),
    "method_rows": ("agwire.report", chk_method_rows),
    "pin_rows": ("agwire.report", chk_pin_rows),
    "leak_rows": ("agwire.report", chk_leak_rows),
    "wire_worst": ("agwire.wire.report", chk_wire_worst),
    "playback": ("agwire.wire.report", chk_playback),
    "node_row": ("agwire.wire.report", chk_node_row),
    "population_row": ("agwire.wire.report", chk_population_row),
    "in_bound": ("agwire.wire.report", chk_in_bound),
}

REAL = {"agwire.char.limits": limits, "agwire.checks": checks, "agwire.wire.checks": wire_checks,
        "agwire.ro.lap": lap, "agwire.ro.wire_check": wire_check, "agwire.ro.report": ro_report,
        "agwire.ro.rcx": rcx, "agwire.waveform_check": waveform_check, "agwire.wire.pade": pade,
        "agwire.wire.twopole": twopole, "agwire.chain": chain, "agwire.report": report,
        "agwire.wire.report": wire_report}


def swap(path: str, old: str, new: str, what: str, count: int = 1) -> Sub:
    return Sub(path, old, new, f"{BUG}: {what}", count)


LIM, CHK, LAP = "agwire/char/limits.py", "agwire/checks.py", "agwire/ro/lap.py"
WCK, ROR, WFC = "agwire/ro/wire_check.py", "agwire/ro/report.py", "agwire/waveform_check.py"
CHN, REP, WRP = "agwire/chain.py", "agwire/report.py", "agwire/wire/report.py"

TEETH = {
    "slowest_arcs_min": ("slowest", swap(
        LIM, "worst = np.maximum(worst,", "worst = np.minimum(worst,",
        "the fastest arc kept where the slowest belongs")),
    "slowest_edges_min": ("slowest", swap(
        LIM, "np.maximum(rise, fall)", "np.minimum(rise, fall)",
        "the faster edge kept where the slower belongs")),
    "cross_last": ("cross", swap(
        LIM, "    i = above[0]\n", "    i = above[-1]\n",
        "the last load past the limit taken for the first")),
    "round_up": ("round_down", swap(
        LIM, "return math.floor(load / ROUND_F)", "return math.ceil(load / ROUND_F)",
        "max_capacitance rounded up past the measured limit")),
    "held_min": ("held", swap(
        CHK, "r = np.concatenate(r) if r else np.array([])\n        return float(np.max(r))",
        "r = np.concatenate(r) if r else np.array([])\n        return float(np.min(r))",
        "the held-out ratio's least taken for its worst")),
    "held_no_bound": ("held", swap(
        CHK, "r = [np.abs(self.abs_err[n]) / self.bound[n] for n in self.abs_err]",
        "r = [np.abs(self.abs_err[n]) / np.max(self.bound[n]) for n in self.abs_err]",
        "each error over its table's greatest bound, not its own")),
    "power_held_min": ("power_held", swap(
        CHK, "r = self.ratios\n        return float(np.max(r))",
        "r = self.ratios\n        return float(np.min(r))",
        "the power ratio's least taken for its worst")),
    "held_bound_min": ("held_bound", swap(
        CHK, "b[name] = np.maximum(rel * np.abs(ref), floor)",
        "b[name] = np.minimum(rel * np.abs(ref), floor)",
        "the held-out bound the lesser of 5 % and 2 ps")),
    "grid_bound_min": ("grid_bound", swap(
        CHK, "b[name] = np.maximum(rel * np.abs(ref), floor)",
        "b[name] = np.minimum(rel * np.abs(ref), floor)",
        "the on-grid bound the lesser of 1 % and 0.1 ps")),
    "power_bound_min": ("power_held", swap(
        CHK, "return np.maximum(POWER_REL * np.abs(self.ref[name]), POWER_ABS)",
        "return np.minimum(POWER_REL * np.abs(self.ref[name]), POWER_ABS)",
        "the power bound the lesser of 5 % and its floor")),
    "wire_bound_min": ("wire_bound", swap(
        "agwire/wire/checks.py", "return max(0.05 * abs(t_ref), 2e-12)",
        "return min(0.05 * abs(t_ref), 2e-12)", "the wire bound the lesser of 5 % and 2 ps")),
    "median_max": ("median", swap(
        CHK, "return float(np.median(v)) if v.size", "return float(np.max(v)) if v.size",
        "the greatest error taken for the median")),
    "median_signed": ("median", swap(
        CHK, "v = np.abs(np.asarray(v, dtype=float))", "v = np.asarray(v, dtype=float)",
        "the median of signed errors, not of their size")),
    "worst_table_min": ("median", swap(
        CHK, "return float(np.max(m)) if m else np.nan", "return float(np.min(m)) if m else np.nan",
        "the least table median taken for the worst")),
    "lap_worst_min": ("lap_worst", swap(
        LAP, "return max(((k, ours[k] / ref[k] - 1) for k in ours),",
        "return min(((k, ours[k] / ref[k] - 1) for k in ours),",
        "the lap of the least error taken for the worst")),
    "lap_worst_signed": ("lap_worst", swap(
        LAP, "key=lambda kv: (math.isnan(kv[1]), abs(kv[1])))",
        "key=lambda kv: (math.isnan(kv[1]), kv[1]))",
        "the greatest signed lap error taken for the largest |error|")),
    "lap_slew_min": ("lap_slew", swap(
        LAP, "return max(self.slew.items(),", "return min(self.slew.items(),",
        "the least pin slew taken for the worst")),
    "lap_slew_nan_first_only": ("lap_slew", swap(
        LAP, "key=lambda kv: (math.isnan(kv[1]), kv[1]))", "key=lambda kv: kv[1])",
        "the worst pin slew by Python's max alone, which keeps a NaN only where it is first")),
    "lap_worst_nan_first_only": ("lap_worst", swap(
        LAP, "key=lambda kv: (math.isnan(kv[1]), abs(kv[1])))", "key=lambda kv: abs(kv[1]))",
        "the worst lap by Python's max alone, which keeps a NaN only where it is first")),
    "ring_worst_min": ("ring_worst", swap(
        WCK, "return max(rows, key=", "return min(rows, key=",
        "the sink of the least error taken for the worst")),
    "ring_worst_relative": ("ring_worst", swap(
        WCK, "(math.isnan(r.ratio(k)), r.ratio(k))", "(math.isnan(r.err(k)), r.err(k))",
        "the worst sink by relative error, not by error over its bound")),
    "ring_worst_nan_first_only": ("ring_worst", swap(
        WCK, "key=lambda r: (math.isnan(r.ratio(k)), r.ratio(k)))", "key=lambda r: r.ratio(k))",
        "the worst sink by Python's max alone, which keeps a NaN only where it is first")),
    "ring_settle_min": ("ring_settle", swap(
        WCK, "moved = max(abs(new[k] - x[k]) for k in x)",
        "moved = min(abs(new[k] - x[k]) for k in x)",
        "the ring's slews settled when the first of them stops moving")),
    "ring_axis_min": ("ring_axis", swap(
        WCK, "return 1.2 * max(abs(x)", "return 1.2 * min(abs(x)",
        "the histogram's range from the least error")),
    "ro_report_where": ("ro_report", swap(
        ROR, 'f"{w.net} {w.pin} {w.edge} {w.inp}"', 'f"{w.net} {rows[0].pin} {w.edge} {w.inp}"',
        "the worst sink's value reported at the first row's pin")),
    "ro_report_rdrv": ("ro_report", swap(
        ROR, "{min(rdrv) / 1e3:.1f}-{max(rdrv) / 1e3:.0f}",
        "{max(rdrv) / 1e3:.1f}-{min(rdrv) / 1e3:.0f}",
        "R_drv's range written greatest first")),
    "ro_report_wire_r": ("ro_report", swap(
        ROR, "at most {max(x.r_sum", "at most {min(x.r_sum",
        "the least wire R reported as the most")),
    "net_rc_min": ("net_rc", swap(
        "agwire/ro/rcx.py", "NetRC(max(dist[s] for s in sinks)",
        "NetRC(min(dist[s] for s in sinks)",
        "the nearest sink's path R taken for the furthest")),
    "waveform_min": ("waveform_worst", swap(
        WFC, "return max(cand, key=", "return min(cand, key=",
        "the waveform row of the least error taken for the worst")),
    "waveform_nan_first_only": ("waveform_worst", swap(
        WFC, "key=lambda c: (math.isnan(c[0]), abs(c[0])))", "key=lambda c: abs(c[0]))",
        "the worst edge by Python's max alone, which keeps a NaN only where it is first")),
    "waveform_edge": ("waveform_worst", swap(
        WFC, '[(m.fall_error, m, "fall") for m in ms]', '[(m.fall_error, m, "rise") for m in ms]',
        "the worst falling edge reported as rising")),
    "waveform_rows_min": ("waveform_rows", swap(
        WFC, "n = max(len(r), len(f))", "n = min(len(r), len(f))",
        "the rows of the shorter waveform only")),
    "pade_order": ("pade", swap(
        "agwire/wire/pade.py", "return max(a, b), min(a, b)", "return min(a, b), max(a, b)",
        "the fast pole put first")),
    "twopole_pmax": ("twopole", swap(
        "agwire/wire/twopole.py", "return 1.0 / min(model.p1, model.p2)",
        "return 1.0 / max(model.p1, model.p2)", "the crossing's bracket from the fast pole")),
    "twopole_dominant": ("twopole", swap(
        "agwire/wire/twopole.py", "if self.p1 <= self.p2", "if self.p1 >= self.p2",
        "the fast pole put first")),
    "chain_worst_min": ("chain_worst", swap(
        CHN, "    _, name, k, v = max(got, key=", "    _, name, k, v = min(got, key=",
        "the chain's least figure error taken for the worst")),
    "chain_worst_where": ("chain_worst", swap(
        CHN, "    return v, name, k\n", "    return v, name, next(iter(ref))\n",
        "the chain's worst figure reported at the first edge")),
    "chain_worst_nan_first_only": ("chain_worst", swap(
        CHN, "max(got, key=lambda g: (math.isnan(g[0]), g))", "max(got)",
        "the worst figure by Python's max alone, which keeps a NaN only where it is first")),
    "chain_range_swapped": ("chain_range", swap(
        CHN, "return min(e), max(e)", "return max(e), min(e)",
        "the cell error range written greatest first")),
    "chain_build_min": ("chain_build", swap(
        CHN, "n = max(1, int(np.ceil(length / PIECE_UM)))",
        "n = min(1, int(np.ceil(length / PIECE_UM)))",
        "one pi section a wire, however long")),
    "bin_edges_reversed": ("bin_edges", swap(
        REP, "np.linspace(allv.min(), allv.max(), bins)",
        "np.linspace(allv.max(), allv.min(), bins)",
        "histogram bins from the greatest value to the least")),
    "arc_rows_count_min": ("arc_rows", swap(
        REP, "{max(k for k, _ in counts)}", "{min(k for k, _ in counts)}",
        "the fewest points compared written as the most")),
    "arc_rows_total_min": ("arc_rows", swap(
        REP, "{max(t for _, t in counts)}", "{min(t for _, t in counts)}",
        "the least kit total written as the kit's")),
    "arc_rows_dense_min": ("arc_rows", swap(
        REP, "w = max(dense.items(), key=lambda kv: kv[1].worst_ratio)",
        "w = min(dense.items(), key=lambda kv: kv[1].worst_ratio)",
        "the dense sweep's best arc written as its worst")),
    "arc_rows_dense_where": ("arc_rows", swap(
        REP, "(c, r, cor), w = max(dense.items(), key=lambda kv: kv[1].worst_ratio)",
        "(c, r, cor), w = next(iter(dense)), max(dense.values(), key=lambda h: h.worst_ratio)",
        "the dense sweep's worst written at the first arc")),
    "method_rows_min": ("method_rows", swap(
        REP, "{100 * d(1).max():.2f}", "{100 * d(1).min():.2f}",
        "the kept method's least difference written as its worst")),
    "method_rows_median": ("method_rows", swap(
        REP, "{100 * np.median(d(2)):.2f}", "{100 * np.max(d(2)):.2f}",
        "the other method's worst written as its median")),
    "pin_rows_min": ("pin_rows", swap(
        REP, "worst = max((abs(o / r - 1)", "worst = min((abs(o / r - 1)",
        "the pin's least capacitance error written as its worst")),
    "leak_rows_min": ("leak_rows", swap(
        REP, "worst = max((abs(o[w] / r[w] - 1)", "worst = min((abs(o[w] / r[w] - 1)",
        "the least leakage error written as the worst")),
    "wire_worst_min": ("wire_worst", swap(
        WRP, "return max(values, key=abs)", "return min(values, key=abs)",
        "the least stage-net error written as the worst")),
    "playback_row_min": ("playback", swap(
        WRP, "pb = max(stage,", "pb = min(stage,",
        "the played-back model's best row as its worst")),
    "playback_exact_min": ("playback", swap(
        WRP, "pm = max(abs(r.playback", "pm = min(abs(r.playback",
        "the played-back model's least difference from brentq as its worst")),
    "node_row_before_min": ("node_row", swap(
        WRP, "{np.max(r.before[fin]):.2f}", "{np.min(r.before[fin]):.2f}",
        "the best node before the screen written as the worst")),
    "node_row_after_min": ("node_row", swap(
        WRP, "{r.ratio[:, 1].max():.2f}", "{r.ratio[:, 1].min():.2f}",
        "the best node after the screen written as the worst")),
    "in_bound_min": ("in_bound", swap(
        WRP, "return np.abs(err) <= np.maximum(0.05 * ref, 2e-12)",
        "return np.abs(err) <= np.minimum(0.05 * ref, 2e-12)",
        "a node in bound within the lesser of 5 % and 2 ps")),
    "population_row_min": ("population_row", swap(
        WRP, "{100 * np.abs(rel[sel]).max():.1f}", "{100 * np.abs(rel[sel]).min():.1f}",
        "the least three-moment error written as the worst")),
}


@pytest.mark.parametrize("name", list(CHECKS))
def test_check(name):
    module, chk = CHECKS[name]
    chk(REAL[module])


@pytest.mark.parametrize("fault", list(TEETH))
def test_teeth(fault, tmp_path):
    name, sub = TEETH[fault]
    module, chk = CHECKS[name]
    bad = patched(module, sub, tmp_path)
    assert bad is not REAL[module] and bad.__file__ != REAL[module].__file__
    with pytest.raises(AssertionError):
        chk(bad)


def test_every_check_has_teeth():
    assert {n for n, _ in TEETH.values()} == set(CHECKS)


# -- the written limits are the grid's greatest index, not merely its last --

def limits_greatest(path, cell: str) -> None:
    """max_transition of every input and max_capacitance of the output are
    the greatest slew and load of every table (gates.LIMIT_AT_GRID_END): a
    grid written in any order, or a least index written, fails."""
    view = liberty.read_cell(path, cell)
    for (rel, pin), arc in view.arcs.items():
        for name, (x, y, _v) in arc.tables.items():
            gates.LIMIT_AT_GRID_END.check(view.pins[rel].max_transition / max(x) - 1,
                                          f"{short(cell)} {rel} max_transition vs {name}")
            gates.LIMIT_AT_GRID_END.check(view.pins[pin].max_capacitance / max(y) - 1,
                                          f"{short(cell)} {pin} max_capacitance vs {name}")


@pytest.mark.parametrize("corner,cell", [(c, n) for c in CORNERS for n in arcs.CELLS],
                         ids=lambda x: short(x) if "__" in x else x)
def test_written_limits_are_the_greatest(corner, cell):
    limits_greatest(lib_file(corner, cell), cell)


def test_least_index_written_as_the_limit_fails(tmp_path):
    """A copy of one library with every max_transition at the least slew
    index and max_capacitance at the least load index fails the check above."""
    cell = CELL0.name
    src = lib_file(TARGET, cell)
    x, y, _ = liberty.read_cell(src, cell).arcs[(ARC0.related, CELL0.output)].tables["cell_rise"]
    ts, cs = 1e-9, 1e-12        # the file's units (test_liberty checks them)
    sub = [Sub(src.name, r"max_transition : [0-9.eE+-]+;",
               f"max_transition : {min(x) / ts:.7g};", f"{BUG}: the least slew index written "
               "as max_transition", None, regex=True),
           Sub(src.name, r"max_capacitance : [0-9.eE+-]+;",
               f"max_capacitance : {min(y) / cs:.7g};", f"{BUG}: the least load index written "
               "as max_capacitance", None, regex=True)]
    bad = copy_patched(src, sub, tmp_path)
    with pytest.raises(gates.GateFailure):
        limits_greatest(bad, cell)
