"""The reference module itself: its errors name the deck and the point, its
sense is measured, and it agrees with the characterisation and dc.py within
bounds tight enough to see a swapped table, sense or state.

The kit's plain netlists (no Magic run): agreement does not depend on the
netlist, only on both sides simulating the same one.
"""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from agwire import arcs, dc, reference, tables
from agwire.reference import ReferenceError

INV = arcs.cell("lpflow_clkinvkapwr_2")
ISO = arcs.cell("lpflow_isobufsrc_1")
CORNER = "tt_085C_1v60"
# Delays and transitions, reference vs tables.simulate.  Both run at reltol
# 1e-4; against a run at 200 steps per edge and reltol 1e-5 the reference is
# within 1.6e-4 and the characterisation within 3.3e-3 (its time step at fast
# slews) over 10 points of 20 arcs and corners.  A swapped rise/fall at the
# points below is >= 1.3 %, a factor of 2 is 50 %.
TRAN_REL = 5e-3
# Pin capacitance: the same charge integral on different time grids; measured
# worst 9.1e-4 over every pin at both corners.
CAP_REL = 2e-3
# Leakage: the same DC solution by a different analysis and reader; measured
# worst 3e-7 (meas prints 7 digits).  A state swap on this cell is 2.3x.
LEAK_REL = 1e-4
POINTS = [tables.Point(0.01e-9, 2e-15), tables.Point(0.3e-9, 20e-15),
          tables.Point(1.2e-9, 150e-15)]


def _what(name):
    return f"point {name.split('_')[0][1:]}"


def _parallel(tasks):
    """At most 3 ngspice processes at a time (the cores are shared)."""
    with ThreadPoolExecutor(min(3, tables.workers())) as ex:
        return [f.result() for f in [ex.submit(t) for t in tasks]]


def test_failed_meas_names_the_deck_and_the_point():
    log = ("p0_a_dr             =  3.476976e-11 targ=  7.9e-11 trig=  4.5e-11\n"
           "Error: measure  p1_a_dr  trig(TRIG) : out of interval\n"
           " meas tran p1_a_dr trig v(a) val=0.8 rise=1 targ v(y) val=0.8 cross=1 failed!\n")
    with pytest.raises(ReferenceError, match=r"ref_tran\.sp: measurement p1_a_dr failed "
                                             r"at point 1"):
        reference._results(log, ["p0_a_dr", "p1_a_dr"], Path("/x/ref_tran.sp"), _what)


def test_missing_meas_is_an_error_not_a_default():
    log = "p0_a_dr             =  3.476976e-11 targ=  7.9e-11 trig=  4.5e-11\n"
    with pytest.raises(ReferenceError, match=r"ref_tran\.sp: measurement p0_b_dr missing"):
        reference._results(log, ["p0_a_dr", "p0_b_dr"], Path("/x/ref_tran.sp"), _what)


def test_split_respects_chunk_and_process_limits(kit, monkeypatch):
    monkeypatch.setattr(tables, "workers", lambda: 8)
    pts = [tables.Point(s, c) for s in np.geomspace(1e-11, 1.5e-9, 8)
           for c in np.geomspace(1e-15, 4e-13, 25)]
    chunks = reference._split(INV, pts, kit.header())
    assert sorted(i for ch in chunks for i in ch) == list(range(len(pts)))
    # one process per worker (200 points are enough for 8), none over CHUNK
    assert len(chunks) == 8 and all(len(ch) <= reference.CHUNK for ch in chunks)


def test_too_short_window_raises_naming_deck_and_point(kit, monkeypatch, tmp_path):
    """No hold after the edges: the output cannot settle, and the point fails."""
    monkeypatch.setattr(reference, "HOLD_MIN", 1e-12)
    monkeypatch.setattr(reference, "HOLD_TAUS", 0)
    with pytest.raises(ReferenceError, match=r"ref_tran\.sp.*point 0 \(slew 1e-11 s, load 4e-13 F\)"):
        reference.transient(kit, INV, INV.arcs[0], CORNER, kit.plain_netlist(INV.name),
                            [tables.Point(0.01e-9, 400e-15)], tmp_path)


@pytest.fixture(scope="module")
def inv_runs(kit, tmp_path_factory):
    sub = kit.plain_netlist(INV.name)
    w = tmp_path_factory.mktemp("ref")
    cap = tables.Point(tables.CAP_SLEW, tables.CAP_LOAD)
    return _parallel([
        lambda: reference.transient(kit, INV, INV.arcs[0], CORNER, sub, POINTS, w),
        lambda: reference.pin_caps(kit, INV, INV.arcs[0], CORNER, sub, cap.slew, cap.load, w),
        lambda: tables.simulate(kit, INV.name, CORNER, "plain", POINTS + [cap], sub, workdir=w),
        lambda: reference.leakage(kit, INV, CORNER, sub, w),
        lambda: dc.operating_points(kit, INV, CORNER, sub, w)])


def test_inverter_sense_is_negative_unate(inv_runs):
    assert inv_runs[0].sense == "negative_unate"


def test_transient_agrees_with_tables(inv_runs):
    ref, tab = inv_runs[0], inv_runs[2]
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        rel = getattr(tab, name)[:3] / getattr(ref, name) - 1
        assert np.max(np.abs(rel)) <= TRAN_REL, (name, rel)
    # The bound can see a swap here: rise and fall differ by more than it.
    assert np.all(np.abs(ref.cell_rise / ref.cell_fall - 1) > 2 * TRAN_REL)


def test_pin_caps_agree_with_tables(inv_runs):
    (rise, fall), tab = inv_runs[1], inv_runs[2]
    assert abs(tab.cap_rise[3] / rise - 1) <= CAP_REL and abs(tab.cap_fall[3] / fall - 1) <= CAP_REL


def test_leakage_agrees_with_dc_state_by_state(inv_runs):
    ref, st = inv_runs[3], inv_runs[4]
    assert set(ref) == {arcs.condition(s) for s in arcs.states(INV.inputs)}
    for s in st.states:
        assert abs(s.leakage / ref[s.when] - 1) <= LEAK_REL, (s.when, s.leakage, ref[s.when])
    assert abs(ref["A"] / ref["!A"] - 1) > 100 * LEAK_REL


def test_isolation_cell_senses(kit, tmp_path):
    """A&!SLEEP: A->X positive, SLEEP->X negative, each measured on its own deck."""
    sub = kit.plain_netlist(ISO.name)
    pt = [tables.Point(0.1e-9, 10e-15)]
    a, s = _parallel([
        lambda: reference.transient(kit, ISO, ISO.arc("A"), CORNER, sub, pt, tmp_path),
        lambda: reference.transient(kit, ISO, ISO.arc("SLEEP"), CORNER, sub, pt, tmp_path)])
    assert (a.sense, s.sense) == ("positive_unate", "negative_unate")
