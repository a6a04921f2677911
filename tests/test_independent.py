"""Every Liberty entry type against an independent simulation: the reference
decks of agwire.char.reference (their own decks and windows, measured by
ngspice's .meas), never the characterisation's deck or measurement code.

Delay and transition at seeded held-out points and at the centre of every
grid cell; timing_sense; pin capacitance; leakage per `when` state; the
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
# The dense sweep is the suite's costliest reference (100 points per arc and
# corner, isobufsrc_8's RC netlist the most): CI runs it on the fixed sample,
# `make report` (AGWIRE_REPORT) on every arc, and reports/cells.md keeps that.
DENSE = ARC_CORNERS if os.environ.get("AGWIRE_REPORT") else \
    [(c, r, k) for c, r, k in ARC_CORNERS if c in SAMPLE]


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
def test_sense_is_the_simulated_one(held_out, cell, related, corner):
    gates.SENSE.check(checks.sense_error(_ours(cell, related, corner),
                                         held_out[(cell, related, corner)].sense),
                      f"{short(cell)} {related} {corner}")


def dense_points(slews, loads) -> list[tables.Point]:
    """The centre of every grid cell, in log slew and log load: where the
    bilinear error of a smooth table peaks (h_s^2 f_ss + h_c^2 f_cc) / 8, and
    since delay is near linear in load (f_cc ~ 0) it equals the error midway
    along the slew edges.  One point per cell keeps the sweep to 100 points
    per arc and corner (CI: the fixed sample, DENSE)."""
    mid = lambda ax: np.exp((np.log(ax[:-1]) + np.log(ax[1:])) / 2)
    return [tables.Point(float(s), float(c)) for s in mid(slews) for c in mid(loads)]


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
    """The stated function is the netlist's, state by state (DC)."""
    c, st = arcs.cell(cell), dc_states[cell]
    assert [s.inputs for s in st.states] == arcs.states(c.inputs)
    for s in st.states:
        rail = st.vdd if c.value(s.inputs) else 0.0
        gates.TRUTH.check(abs(s.output - rail) / st.vdd, f"{short(cell)} {s.when}")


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
