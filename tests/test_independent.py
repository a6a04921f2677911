"""Every Liberty entry type against an independent simulation: the reference
decks of agwire.char.reference (their own decks and windows, measured by
ngspice's .meas), never the characterisation's deck or measurement code.

Delay and transition at seeded held-out points, at the centre of every
grid cell and at the table's own corners and centre; timing_sense; pin capacitance; leakage per `when` state; the
truth table by DC operating points.  The reference's input edges are the
normalized_driver_waveform that the file under test names (lib_drive).
"""
import os

import numpy as np
import pytest

from agwire import arcs, checks, gates, liberty
from agwire.char import dc, reference, tables
from conftest import ARCS, CELLS, CORNERS, SAMPLE, TARGET, lib_drive, lib_file, short

ARC_CORNERS = [(c, r, k) for c, r in ARCS for k in CORNERS]
IDS = [f"{short(c)}-{r}-{k}" for c, r, k in ARC_CORNERS]
# The dense sweep is the suite's costliest reference (84 points per arc and
# corner, isobufsrc_8's RC netlist the most): CI runs it on the fixed sample
# at the target corner, `make report` (AGWIRE_REPORT) on every arc and corner,
# and reports/cells.md keeps that.
DENSE = ARC_CORNERS if os.environ.get("AGWIRE_REPORT") else \
    [(c, r, k) for c, r, k in ARC_CORNERS if c in SAMPLE and k == TARGET]


def _ours(cell, related, corner):
    return liberty.read_arc(lib_file(corner, cell), cell, related, arcs.cell(cell).output)


@pytest.mark.parametrize("cell,related,corner", ARC_CORNERS, ids=IDS)
def test_held_out_points(held_out, cell, related, corner, figures):
    """Bilinear lookup at 8 seeded off-grid points against the reference deck."""
    h = checks.held_out(_ours(cell, related, corner), held_out[(cell, related, corner)])
    figures.setdefault("held", {})[(cell, related, corner)] = h
    gates.HELD_OUT.check(h.worst_ratio, f"{short(cell)} {related} {corner}: "
                         + str({n: np.round(h.rel_err[n], 4).tolist() for n in liberty.TABLES}))


@pytest.mark.parametrize("cell,related,corner", ARC_CORNERS, ids=IDS)
def test_on_grid_points(on_grid, cell, related, corner, figures):
    """Each table's own entries at its four corners and centre against the
    reference deck at the same points, to max(1 %, 0.1 ps)."""
    h = checks.on_grid(_ours(cell, related, corner), on_grid[(cell, related, corner)])
    figures.setdefault("on_grid", {})[(cell, related, corner)] = h
    gates.ON_GRID.check(h.worst_ratio, f"{short(cell)} {related} {corner}: "
                        + str({n: np.round(h.rel_err[n], 5).tolist() for n in liberty.TABLES}))


@pytest.mark.parametrize("cell,related,corner", ARC_CORNERS, ids=IDS)
def test_sense_is_the_simulated_one(held_out, cell, related, corner):
    gates.SENSE.check(checks.sense_error(_ours(cell, related, corner),
                                         held_out[(cell, related, corner)].sense),
                      f"{short(cell)} {related} {corner}")


# The grid's breakpoints were chosen on a 17 x 17 sweep (agwire/char/tables.py):
# 17 points evenly spaced over each axis's log span (slews over SLEWS, loads
# over the cell's load range), of which the breakpoints are a subset.  A grid
# cell's centre within a quarter of that spacing of a sweep point on both axes
# sat where the breakpoints were judged, so it is left out: every point the
# dense sweep keeps is one the choice of the grid never saw.
SWEEP_STEPS = 16
SEEN_WITHIN = 0.25      # of a sweep step; the other centres lie half a step off


def _sweep_offset(x: float, ax) -> float:
    """Distance of x from the 17-point sweep of axis `ax`, in sweep steps."""
    u = np.log(x / ax[0]) / np.log(ax[-1] / ax[0]) * SWEEP_STEPS
    return float(abs(u - np.round(u)))


def dense_points(slews, loads) -> list[tables.Point]:
    """The centre of every grid cell, in log slew and log load, but those on
    a point of the sweep that chose the breakpoints (SEEN_WITHIN on both
    axes): the centre is where the bilinear error of a smooth table peaks
    (h_s^2 f_ss + h_c^2 f_cc) / 8, and since delay is near linear in load
    (f_cc ~ 0) it equals the error midway along the slew edges.  One point
    per cell keeps the sweep to 84 points per arc and corner (CI: the fixed
    sample, DENSE)."""
    mid = lambda ax: np.exp((np.log(ax[:-1]) + np.log(ax[1:])) / 2)
    return [tables.Point(float(s), float(c)) for s in mid(slews) for c in mid(loads)
            if not (_sweep_offset(s, slews) < SEEN_WITHIN
                    and _sweep_offset(c, loads) < SEEN_WITHIN)]


@pytest.mark.parametrize("cell", CELLS, ids=short)
def test_dense_points_lie_off_the_breakpoint_sweep(cell):
    """No point of the dense sweep lies within a quarter step of a point of
    the 17 x 17 sweep that chose the grid's breakpoints (distance: the larger
    of the two axes' offsets, in steps of that sweep, against its 289 points
    spelt out here), at either corner.  16 of the 100 centres are left out:
    a cell that spans an even number of sweep steps has its centre on the
    sweep, and 4 of the 10 slew cells (the 2nd to 5th) and 4 of the 10 load
    cells (the 1st to 3rd and the last) do."""
    for corner in CORNERS:
        loads = tables.loads(arcs.cell(cell), corner)
        s17 = np.geomspace(tables.SLEWS[0], tables.SLEWS[-1], SWEEP_STEPS + 1)
        c17 = np.geomspace(loads[0], loads[-1], SWEEP_STEPS + 1)
        step_s = np.log(s17[1] / s17[0])
        step_c = np.log(c17[1] / c17[0])
        pts = dense_points(tables.SLEWS, loads)
        assert len(pts) == 84, (cell, corner, len(pts))
        for p in pts:
            d = min(max(abs(np.log(p.slew / s)) / step_s, abs(np.log(p.load / c)) / step_c)
                    for s in s17 for c in c17)
            assert d >= SEEN_WITHIN, (cell, corner, p, d)


@pytest.fixture(scope="module")
def dense(kit, subckts):
    got = tables.pool([
        (lambda c=c, r=r, k=k: reference.transient(
            kit, arcs.cell(c), arcs.cell(c).arc(r), k, subckts[c],
            dense_points(tables.SLEWS, tables.loads(arcs.cell(c), k)), lib_drive(k, c)))
        for c, r, k in DENSE])
    return dict(zip(DENSE, got))


@pytest.mark.parametrize("cell,related,corner", DENSE,
                         ids=[f"{short(c)}-{r}-{k}" for c, r, k in DENSE])
def test_dense_sweep(dense, cell, related, corner, figures):
    """The grid holds the held-out bound everywhere in its range."""
    h = checks.held_out(_ours(cell, related, corner), dense[(cell, related, corner)])
    figures.setdefault("dense", {})[(cell, related, corner)] = h
    gates.DENSE_SWEEP.check(h.worst_ratio, f"{short(cell)} {related} {corner}")


PINS = [(c, a.related, k) for c in CELLS for a in arcs.cell(c).arcs for k in CORNERS]


@pytest.fixture(scope="module")
def ref_caps(kit, subckts):
    got = tables.pool([
        (lambda c=c, r=r, k=k: reference.pin_caps(
            kit, arcs.cell(c), arcs.cell(c).arc(r), k, subckts[c],
            tables.CAP_SLEW, tables.CAP_LOAD, lib_drive(k, c)))
        for c, r, k in PINS])
    return dict(zip(PINS, got))


@pytest.mark.parametrize("cell,pin,corner", PINS, ids=[f"{short(c)}-{p}-{k}" for c, p, k in PINS])
def test_pin_capacitance_against_reference(ref_caps, cell, pin, corner, figures):
    p = liberty.read_cell(lib_file(corner, cell), cell).pins[pin]
    ref = ref_caps[(cell, pin, corner)]
    figures.setdefault("cap_ref", {})[(cell, pin, corner)] = ((p.rise_capacitance, p.fall_capacitance), ref)
    for edge, g, r in zip(("rise", "fall"), (p.rise_capacitance, p.fall_capacitance), ref):
        gates.CAP_REF.check(g / r - 1, f"{short(cell)} {pin} {corner} {edge}_capacitance")


CELL_CORNERS = [(c, k) for c in CELLS for k in CORNERS]


@pytest.mark.parametrize("cell,corner", CELL_CORNERS, ids=[f"{short(c)}-{k}" for c, k in CELL_CORNERS])
def test_leakage_against_reference(ref_leak, cell, corner, figures):
    view = liberty.read_cell(lib_file(corner, cell), cell)
    ref = ref_leak[(cell, corner)]
    assert set(view.leakage) == set(ref)
    figures.setdefault("leak_ref", {})[(cell, corner)] = (view.leakage, ref)
    for when, r in ref.items():
        gates.LEAK_REF.check(view.leakage[when] / r - 1, f"{short(cell)} {corner} when {when}")


@pytest.fixture(scope="module")
def dc_states(kit, subckts):
    got = tables.pool([(lambda c=c: dc.operating_points(kit, arcs.cell(c), TARGET, subckts[c]))
                       for c in CELLS])
    return dict(zip(CELLS, got))


@pytest.mark.parametrize("cell", CELLS, ids=short)
def test_truth_table(dc_states, cell):
    """The stated function is the netlist's, state by state (DC): the check
    characterisation runs (dc.check_function, gates.TRUTH at every state)."""
    c, st = arcs.cell(cell), dc_states[cell]
    assert [s.inputs for s in st.states] == arcs.states(c.inputs)
    dc.check_function(c, st)


@pytest.mark.parametrize("cell", [c for c in CELLS if len(arcs.cell(c).inputs) == 2], ids=short)
def test_a_wrong_function_fails_the_truth_table(dc_states, cell):
    """The function stated with AND and OR exchanged (or an input's polarity
    flipped, for the OR cell's dual) never passes the DC truth table."""
    import dataclasses
    c = arcs.cell(cell)
    wrong = c.function.replace("&", "@").replace("|", "&").replace("@", "|")
    bad = dataclasses.replace(c, function=wrong)
    assert any(bad.value(s) != c.value(s) for s in arcs.states(c.inputs))
    with pytest.raises(arcs.FunctionError, match=r"the netlist gives"):
        dc.check_function(bad, dc_states[cell])
