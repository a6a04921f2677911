"""The reference module itself: its errors name the deck and the point, its
sense is measured, and it agrees with the characterisation and dc.py within
bounds tight enough to see a swapped table, sense or state.

The kit's plain netlists (no Magic run): agreement does not depend on the
netlist, only on both sides simulating the same one.  Both sides are driven
by the committed library's driver waveform, each through its own PWL builder.
"""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from agwire import arcs
from agwire.char import dc, driver, reference, tables
from agwire.char.reference import ReferenceError
from conftest import lib_drive

INV = arcs.cell("lpflow_clkinvkapwr_2")
ISO = arcs.cell("lpflow_isobufsrc_1")
CORNER = "tt_085C_1v60"
# Delays and transitions, reference vs tables.simulate, both driven by the
# committed driver waveform.  Both run at reltol 1e-4; against the reference
# at 200 steps per edge and reltol 1e-5 the reference is within 2.1e-3 and the
# characterisation within 2.2e-3 over 10 seeded points of 20 arcs and corners
# (plain netlists), and the two within 2.2e-3 of each other.  A swapped
# rise/fall at the points below is >= 4.4 % (on the delays or the
# transitions; the delays alone are 0.96 % apart at 1.2 ns into 150 fF), a
# factor of 2 is 50 %.
TRAN_REL = 5e-3
# Pin capacitance: the same charge integral (edge start to input threshold) on
# different time grids; measured worst 1.1e-3 over every pin at both corners.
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


def _wave(rows, fractions=(0.0, 0.5, 1.0)):
    return driver.Waveform("w", np.array([1e-10, 2e-10]), np.array(fractions),
                           np.array(rows) * 1e-10)


def test_edge_is_libertys_lookup_in_the_waveform():
    """Linear in slew between index rows, the end row stretched outside."""
    w = _wave([[0, 1, 3], [0, 2, 5]])
    for slew, want in ((1.5e-10, [0, 1.5, 4]), (0.5e-10, [0, 0.5, 1.5]),
                       (4e-10, [0, 4, 10]), (2e-10, [0, 2, 5])):
        assert np.allclose(reference._edge(w, slew), np.array(want) * 1e-10, rtol=1e-12, atol=0)


def test_pwl_is_one_edge_from_its_starting_rail(kit):
    """Each edge's PWL alone, from its starting rail at 0 (where the
    transient's operating point is taken): rising low then up, falling high
    then down, each from its own start."""
    w = _wave([[0, 1, 3], [0, 2, 5]])
    edges = reference._edges(driver.Drive("driver", w, w), 1.5e-10)
    lv = reference._levels(kit.header(), 1.6)
    tm = reference._timing(INV, 1.5e-10, 2e-15, edges, lv, 1.6)
    t0, t1 = tm["t_rise"], tm["t_fall"]
    for rising, want in ((True, [(0, 0), (t0, 0), (t0 + 1.5e-10, 0.8), (t0 + 4e-10, 1.6)]),
                         (False, [(0, 1.6), (t1, 1.6), (t1 + 1.5e-10, 0.8), (t1 + 4e-10, 0)])):
        pts = np.array(reference._pwl(edges, tm, 1.6, rising).split(),
                       dtype=float).reshape(-1, 2)
        assert np.allclose(pts, want, rtol=1e-8, atol=0), rising
    # the pin-capacitance charge ends where this PWL crosses the input threshold
    assert tm["t_rise_x"] == pytest.approx(t0 + 1.5e-10, rel=1e-12)
    assert tm["t_fall_x"] == pytest.approx(t1 + 1.5e-10, rel=1e-12)


@pytest.mark.parametrize("fractions,rows,why", [
    ((0.0, 0.5, 0.9), [[0, 1, 3], [0, 2, 5]], "from 0 to 1"),
    ((0.0, 0.5, 1.0), [[0, 3, 1], [0, 2, 5]], "times do not grow"),
    ((0.0, 0.5, 1.0), [[0.1, 1, 3], [0, 2, 5]], "start at 0"),
])
def test_a_waveform_that_makes_no_pwl_is_an_error(fractions, rows, why):
    w = _wave(rows, fractions)
    with pytest.raises(ReferenceError, match=rf"rise waveform 'w' at slew 1e-10 s: .*{why}"):
        reference._edges(driver.Drive("driver", w, w), 1e-10)


def test_split_respects_chunk_and_process_limits(kit, monkeypatch):
    monkeypatch.setattr(tables, "workers", lambda: 8)
    pts = [tables.Point(s, c) for s in np.geomspace(1e-11, 1.5e-9, 8)
           for c in np.geomspace(1e-15, 4e-13, 25)]
    chunks = reference._split(INV, pts, kit.header(), 1.6,
                              driver.ramp(kit.header(), tables.SLEWS))
    assert sorted(i for ch in chunks for i in ch) == list(range(len(pts)))
    # one process per worker (200 points are enough for 8), none over CHUNK
    assert len(chunks) == 8 and all(len(ch) <= reference.CHUNK for ch in chunks)


def test_too_short_window_raises_naming_deck_and_point(kit, monkeypatch, tmp_path):
    """No hold after the edges: the output cannot settle, and the point fails."""
    monkeypatch.setattr(reference, "HOLD_MIN", 1e-12)
    monkeypatch.setattr(reference, "HOLD_TAUS", 0)
    with pytest.raises(ReferenceError, match=r"ref_tran\.sp.*point 0 \(slew 1e-11 s, load 4e-13 F\)"):
        reference.transient(kit, INV, INV.arcs[0], CORNER, kit.plain_netlist(INV.name),
                            [tables.Point(0.01e-9, 400e-15)], lib_drive(CORNER, INV.name),
                            tmp_path)


def test_a_source_that_is_not_the_waveform_is_an_error(kit, monkeypatch, tmp_path):
    """The PWL applied 1 % slower than the one the window and the charge
    integral are timed by: ngspice's own threshold crossing gives it away."""
    build = reference._pwl

    def slower(edges, tm, vdd, rising):
        stretch = lambda e: (e[0] * 1.01, e[1])
        return build({k: stretch(e) for k, e in edges.items()}, tm, vdd, rising)
    monkeypatch.setattr(reference, "_pwl", slower)
    with pytest.raises(ReferenceError, match=r"ref_tran\.sp.*point 0 .*not the waveform"):
        reference.transient(kit, INV, INV.arcs[0], CORNER, kit.plain_netlist(INV.name),
                            [tables.Point(0.3e-9, 20e-15)], lib_drive(CORNER, INV.name),
                            tmp_path)


@pytest.fixture(scope="module")
def inv_runs(kit, tmp_path_factory):
    sub = kit.plain_netlist(INV.name)
    drive = lib_drive(CORNER, INV.name)
    w = tmp_path_factory.mktemp("ref")
    cap = tables.Point(tables.CAP_SLEW, tables.CAP_LOAD)
    return _parallel([
        lambda: reference.transient(kit, INV, INV.arcs[0], CORNER, sub, POINTS, drive, w),
        lambda: reference.pin_caps(kit, INV, INV.arcs[0], CORNER, sub, cap.slew, cap.load,
                                   drive, w),
        lambda: tables.simulate(kit, INV.name, CORNER, "plain", POINTS + [cap], drive, sub,
                                workdir=w),
        lambda: reference.leakage(kit, INV, CORNER, sub, w),
        lambda: dc.operating_points(kit, INV, CORNER, sub, w)])


def test_inverter_sense_is_negative_unate(inv_runs):
    assert inv_runs[0].sense == "negative_unate"


def test_transient_agrees_with_tables(inv_runs):
    ref, tab = inv_runs[0], inv_runs[2]
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        rel = getattr(tab, name)[:3] / getattr(ref, name) - 1
        assert np.max(np.abs(rel)) <= TRAN_REL, (name, rel)
    # The bound can see a swap here (a swap exchanges both the delays and the
    # transitions): at each point rise and fall differ by more than it in one.
    apart = np.maximum(np.abs(ref.cell_rise / ref.cell_fall - 1),
                       np.abs(ref.rise_transition / ref.fall_transition - 1))
    assert np.all(apart > 2 * TRAN_REL), apart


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
    drive = lib_drive(CORNER, ISO.name)
    pt = [tables.Point(0.1e-9, 10e-15)]
    a, s = _parallel([
        lambda: reference.transient(kit, ISO, ISO.arc("A"), CORNER, sub, pt, drive, tmp_path),
        lambda: reference.transient(kit, ISO, ISO.arc("SLEEP"), CORNER, sub, pt, drive,
                                    tmp_path)])
    assert (a.sense, s.sense) == ("positive_unate", "negative_unate")
