"""Planted faults: each must be caught by a value outside its gate on its own
arc (or pin, or state), by the same check that passes the good model, never
by a crash."""
import dataclasses
import json
import os
import re

import numpy as np
import pytest

import planted
from agwire import arcs, checks, gates, liberty
from agwire.char import reference, tables
from agwire.char import lod, lod_effect
from agwire.char.kit import kit_tables
from conftest import (CELL, LIB, RAMP_LIB, REPO, TARGET, VALIDATION, double_nfet_length,
                      held_out_points, lib_drive, lib_file, net_of, short)

LOD_EFFECT = REPO / lod_effect.OUT

ISO = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
ISO8 = "sky130_fd_sc_hd__lpflow_isobufsrc_8"


def _plant(tmp_path, cell, edit, corner=TARGET, root=LIB):
    """Deliberate test bug: a copy of the committed file (cell, corner, root)
    with `edit` applied, written to tmp_path; the committed file is untouched."""
    text = lib_file(corner, cell, root).read_text()
    new = edit(text)
    assert new != text, "the fault was not planted"
    p = tmp_path / f"{arcs.cell(cell).short}.lib"
    p.write_text(new)
    return p


def _in_arc(related: str, edit):
    """Deliberate test bug: `edit` applied only to the timing group whose
    related_pin is `related` (the group's text up to its closing brace)."""
    def run(text):
        m = re.search(rf'timing \(\) {{\n(?:\s*/\*[^\n]*\*/\n)?\s*related_pin : "{related}";', text)
        end = text.index("\n      }\n", m.start())
        return text[:m.start()] + edit(text[m.start():end]) + text[end:]
    return run


def _swap(a, b):
    """Deliberate test bug: the group names `a` and `b` exchanged wherever
    they open a group (`a (` <-> `b (`)."""
    return lambda t: re.sub(rf"\b({a}|{b}) \(", lambda m: (b if m.group(1) == a else a) + " (", t)


def _swap_rise_fall(t):
    """Deliberate test bug: cell_rise <-> cell_fall and rise_transition <->
    fall_transition exchanged."""
    return _swap("rise_transition", "fall_transition")(_swap("cell_rise", "cell_fall")(t))


def _fails(g, value) -> bool:
    return not g.passes(value)


# -- the spine's faults, on clkinvkapwr_2 A->Y ---------------------------------

@pytest.mark.parametrize("fault,edit", [
    ("fault_swap", _swap_rise_fall),
    ("fault_unit", lambda t: t.replace('time_unit : "1ns"', 'time_unit : "1ps"')),
], ids=["rise_fall_swapped", "unit_off_by_1000"])
def test_table_fault_is_caught_by_the_held_out_points(held_out, tmp_path, figures, fault, edit):
    bad = liberty.read_arc(_plant(tmp_path, CELL, edit), CELL, "A", "Y")
    h = checks.held_out(bad, held_out[(CELL, "A", TARGET)])
    figures[fault] = h.worst_ratio
    assert _fails(gates.HELD_OUT, h.worst_ratio)


def test_wrong_timing_sense_is_caught(held_out, tmp_path, figures):
    bad = liberty.read_arc(_plant(tmp_path, CELL, lambda t: t.replace(
        "timing_sense : negative_unate", "timing_sense : positive_unate")), CELL, "A", "Y")
    err = checks.sense_error(bad, held_out[(CELL, "A", TARGET)].sense)
    figures["fault_sense"] = err
    assert _fails(gates.SENSE, err)


def _fault_lib(kit, tmp_path, cell, corner, sub, root=LIB):
    """Deliberate test bug: the cell's file made afresh from `sub`, a planted
    copy of its netlist, written to tmp_path; with the committed file's input
    edges, so that only the netlist differs."""
    ch = tables.characterise(kit, cell, corner, subckt=sub,
                             drive={corner: lib_drive(corner, cell, root)})
    return liberty.write(lib_file(corner, cell, tmp_path), ch, kit)


def test_doubled_nfet_length_is_caught(kit, subckts, tmp_path, figures):
    """Both of the inverter's nfets (its whole pull-down) at twice their
    length slow the falling edge: the kit check, on the gated (ramp) tables
    at the gate the good model passes, fails on cell_fall and
    fall_transition.  One of the two is within that gate (5.5 % median
    cell_fall) and is caught by the on-grid check instead
    (test_one_transistor_length_doubled_is_caught)."""
    f = _fault_lib(kit, tmp_path, CELL, VALIDATION, double_nfet_length(subckts[CELL], nth=None),
                   RAMP_LIB)
    e = checks.against_kit(liberty.read_arc(f, CELL, "A", "Y"),
                           kit_tables(kit, CELL, VALIDATION, "A", "Y"))
    figures["fault_nfet"] = e
    assert _fails(gates.KIT_MEDIAN_EXTRACTED, e.median("cell_fall"))
    assert _fails(gates.KIT_MEDIAN_EXTRACTED, e.median("fall_transition"))


# Deliberate test bug: every transistor's sa/sb stripped from a copy of the
# extracted netlist, as if the length-of-diffusion step had not run.
NO_SA_SB = planted.Sub("netlist", r"[ \t]+s[ab]=\S+", "", "deliberate test bug: sa/sb stripped "
                       "from every transistor", count=None, regex=True)


def test_dropped_sa_sb_is_caught(kit, subckts, short_strip, tmp_path, figures):
    """isobufsrc_1 with the sa/sb of its netlist dropped (what Magic alone
    writes), made as the gated library is: its rise_transition tables fail
    their gate against the kit, the class bound, by value.  The same run is
    the CI sample of tests/cases/kit_medians_without_lod.json (lod_effect), which
    must hold this run's medians."""
    sub = planted.patched_text(subckts[ISO], NO_SA_SB)
    # the netlist tests/cases/kit_medians_without_lod.json was made from (lod_effect)
    assert sub == lod.drop(subckts[ISO])
    f = _fault_lib(kit, tmp_path, ISO, VALIDATION, sub, RAMP_LIB)
    got = lod_effect.medians(kit, f, ISO)
    figures["fault_nolod"] = got
    for related, m in got.items():
        g = checks.kit_gate(short_strip[ISO], "rise_transition")
        assert _fails(g, m["rise_transition"]), (related, m)
    committed = json.loads(LOD_EFFECT.read_text())["medians"][arcs.cell(ISO).short]
    for related, m in got.items():
        for table, v in m.items():
            # the file's ramp is the one read back from lib/ramp (printed digits)
            assert v == pytest.approx(committed[related][table], abs=1e-4), (related, table)


# -- the input waveform: tables made with one, checked with another -------------

# A waveform's groups in the header (its table template and the waveform) and
# the names the cell gives its input edges.
_WAVE_GROUP = re.compile(r'^  (?:lu_table_template \("driver_waveform_[^"]*"\)'
                         r'|normalized_driver_waveform \("[^"]*"\)) \{\n.*?^  \}\n',
                         re.M | re.S)
_WAVE_NAME = re.compile(r'^(\s*driver_waveform_(rise|fall) : )("[^"]*";)', re.M)


def _waveform_of(donor):
    """Deliberate test bug: a file's input waveform (its header groups and
    the cell's driver_waveform_rise/fall) replaced by the donor file's; its
    tables are kept."""
    d = donor.read_text()
    groups = "".join(m.group(0) for m in _WAVE_GROUP.finditer(d))
    names = {m.group(2): m.group(3) for m in _WAVE_NAME.finditer(d)}
    assert groups and set(names) == {"rise", "fall"}, f"{donor} names no waveform"

    def edit(text):
        spans = [m.span() for m in _WAVE_GROUP.finditer(text)]
        block = text[spans[0][0]:spans[-1][1]]
        assert block == "".join(text[a:b] for a, b in spans), "waveform groups not together"
        text = text[:spans[0][0]] + groups + text[spans[-1][1]:]
        return _WAVE_NAME.sub(lambda m: m.group(1) + names[m.group(2)], text)
    return edit


# The arc and corner where the waveform matters most, measured over every arc
# at both corners at its held-out points: driver tables against a ramp-driven
# reference 0.62-3.0 of the bound, ramp tables against a driver-driven one
# 0.66-2.8 (the isolation cells' SLEEP arcs of inputiso0p/1p stay under 1).
# Here 3.0 and 2.28, where the good pairs give 0.30 and 0.39: not at the
# slowest slew (at 0.93 ns into 0.6 fF the output follows the input's shape
# and its 20-80 % time, -4 %), but where a light load makes the output as
# fast as the driver edge's slow tail (124 ps into 7.8 fF: rise_transition
# +15 % / -11 %; 18 ps into 3.4 fF: cell_rise +13 % / -12 %).
WAVE_CELL, WAVE_RELATED, WAVE_CORNER = CELL, "A", TARGET


@pytest.mark.parametrize("fault,tables_root,label_root", [
    ("fault_wave_ramp_label", LIB, RAMP_LIB),
    ("fault_wave_driver_label", RAMP_LIB, LIB),
], ids=["driver_tables_ramp_waveform", "ramp_tables_driver_waveform"])
def test_tables_checked_with_another_waveform_are_caught(kit, subckts, tmp_path, figures,
                                                         fault, tables_root, label_root):
    """A file's tables (`tables_root`'s) under another library's waveform
    (`label_root`'s): the reference reads the waveform from the planted file,
    drives the held-out points with it, and the tables miss.  The same
    reference against the tables that were made with that waveform passes:
    the failure is the mismatch, not the reference."""
    cell, arc = arcs.cell(WAVE_CELL), arcs.cell(WAVE_CELL).arc(WAVE_RELATED)
    donor = lib_file(WAVE_CORNER, WAVE_CELL, label_root)
    f = _plant(tmp_path, WAVE_CELL, _waveform_of(donor), WAVE_CORNER, tables_root)
    drive = liberty.read_drive(f, WAVE_CELL)
    assert drive.kind == lib_drive(WAVE_CORNER, WAVE_CELL, label_root).kind \
        != lib_drive(WAVE_CORNER, WAVE_CELL, tables_root).kind
    ref = reference.transient(kit, cell, arc, WAVE_CORNER, subckts[WAVE_CELL],
                              held_out_points(WAVE_CELL, WAVE_CORNER), drive)
    h = checks.held_out(liberty.read_arc(f, WAVE_CELL, WAVE_RELATED, cell.output), ref)
    figures[fault] = h.worst_ratio
    assert _fails(gates.HELD_OUT, h.worst_ratio)
    own = liberty.read_arc(donor, WAVE_CELL, WAVE_RELATED, cell.output)
    gates.HELD_OUT.check(checks.held_out(own, ref).worst_ratio, f"{donor} against {fault}")


# -- the isolation cells' faults ------------------------------------------------

def _pulldown_gate(cell: str, subckt: str, output: str) -> str:
    """The one internal net that drives the output's pull-down nfets."""
    inner = {net_of(ln.split()[2]) for ln in subckt.splitlines()
             if re.match(r"X\S*\s.*\bsky130_fd_pr__nfet_01v8\b", ln)
             and output in (net_of(ln.split()[1]), net_of(ln.split()[3]))} \
        - set(arcs.cell(cell).inputs)
    assert len(inner) <= 1, inner
    return inner.pop() if inner else None


# One transistor's length doubled: in isobufsrc_8, one of the eight pull-down
# fingers that the inverted A drives (drain on X); in clkinvkapwr_2, one of
# its two nfets.  Each cell's A arc, simulated with that netlist at the
# on-grid check's index points, against the reference runs of the real
# netlist there.  CI plants the first finger of each; `make report` every
# finger in turn (reports/cells.md: what each moves).
FINGERS = {ISO8: 8, CELL: 2}
ONE_TRANSISTOR = [(c, "A", k) for c, n in FINGERS.items()
                  for k in (range(n) if os.environ.get("AGWIRE_REPORT") else [0])]


@pytest.mark.parametrize("cell,related,nth", ONE_TRANSISTOR,
                         ids=[f"{short(c)}-{k}" for c, _, k in ONE_TRANSISTOR])
def test_one_transistor_length_doubled_is_caught(kit, subckts, on_grid, cell, related, nth,
                                                 figures):
    """One nfet at twice its length: the on-grid check (the table's entries
    against the reference at the same index points) fails on the falling
    output's tables.  The same change is also set against the held-out
    bound (max(5 %, 2 ps) of a lookup), which it may pass: one finger of
    isobufsrc_8's eight moves its arc less than 5 % (reports/cells.md)."""
    c = arcs.cell(cell)
    gate_net = _pulldown_gate(cell, subckts[cell], c.output)
    sub = double_nfet_length(subckts[cell], gate_net=gate_net, drain_net=c.output, nth=nth)
    with pytest.raises(AssertionError, match="no nfet found"):     # as many fingers as stated
        double_nfet_length(subckts[cell], gate_net=gate_net, drain_net=c.output,
                           nth=FINGERS[cell])
    assert sub.count("l=0.3 ") == 1 and subckts[cell].count("l=0.3 ") == 0   # one device
    ref = on_grid[(cell, related, TARGET)]
    got = tables.simulate(kit, cell, TARGET, "extracted", ref.points, lib_drive(TARGET, cell),
                          subckt=sub, related=related)
    bad = _table_at(cell, related, ref.points, got)
    grid = checks.on_grid(bad, ref)
    moved = {n: float(np.max(np.abs(grid.rel_err[n]))) for n in liberty.TABLES}
    # the same entries against the held-out bound, max(5 %, 2 ps) of the reference
    held_ratio = checks.on_grid(bad, ref, checks.HELD_REL, checks.HELD_ABS).worst_ratio
    figures.setdefault("fault_one_nfet", {})[(cell, nth)] = (grid.worst_ratio, moved, held_ratio)
    assert _fails(gates.ON_GRID, grid.worst_ratio)
    # the pull-down carries it: the falling output's tables move the most
    fall = max(moved["cell_fall"], moved["fall_transition"])
    assert fall > max(moved["cell_rise"], moved["rise_transition"]), moved


def _table_at(cell: str, related: str, points, got) -> "liberty.ArcTables":
    """The committed arc with its entries at `points` replaced by `got`'s
    (a tables.Result at those points) and every other entry NaN, so that a
    check that read any other entry would fail by itself."""
    good = liberty.read_arc(lib_file(TARGET, cell), cell, related, arcs.cell(cell).output)
    out = {}
    for name, (xi, yi, _v) in good.tables.items():
        v = np.full((len(xi), len(yi)), np.nan)
        for k, p in enumerate(points):
            i, j = int(np.argmin(abs(xi / p.slew - 1))), int(np.argmin(abs(yi / p.load - 1)))
            v[i, j] = getattr(got, name)[k]
        out[name] = (xi, yi, v)
    return dataclasses.replace(good, tables=out)


def test_rise_fall_swapped_on_a_sleep_arc_is_caught(held_out, tmp_path, figures):
    bad = liberty.read_arc(_plant(tmp_path, ISO, _in_arc("SLEEP", _swap_rise_fall)),
                           ISO, "SLEEP", "X")
    h = checks.held_out(bad, held_out[(ISO, "SLEEP", TARGET)])
    figures["fault_sleep_swap"] = h.worst_ratio
    assert _fails(gates.HELD_OUT, h.worst_ratio)
    # and the A arc of the same file is untouched and still passes
    good = liberty.read_arc(tmp_path / f"{arcs.cell(ISO).short}.lib", ISO, "A", "X")
    gates.HELD_OUT.check(checks.held_out(good, held_out[(ISO, "A", TARGET)]).worst_ratio)


def test_wrong_timing_sense_on_a_sleep_arc_is_caught(held_out, tmp_path, figures):
    bad = liberty.read_arc(_plant(tmp_path, ISO, _in_arc("SLEEP", lambda t: t.replace(
        "timing_sense : negative_unate", "timing_sense : positive_unate"))), ISO, "SLEEP", "X")
    err = checks.sense_error(bad, held_out[(ISO, "SLEEP", TARGET)].sense)
    figures["fault_sleep_sense"] = err
    assert _fails(gates.SENSE, err)


@pytest.fixture(scope="module")
def iso_leak(kit, subckts):
    return reference.leakage(kit, arcs.cell(ISO), TARGET, subckts[ISO])


def test_swapped_leakage_state_is_caught(iso_leak, tmp_path, figures):
    """Two `when` states' values exchanged: the reference deck, run at the
    state each `when` names, disagrees."""
    a, b = "A&!SLEEP", "!A&SLEEP"
    swap = lambda t: re.sub(rf'when : "({re.escape(a)}|{re.escape(b)})";',
                            lambda m: f'when : "{b if m.group(1) == a else a}";', t)
    view = liberty.read_cell(_plant(tmp_path, ISO, swap), ISO, )
    worst = max(abs(view.leakage[w] / iso_leak[w] - 1) for w in (a, b))
    figures["fault_when"] = worst
    assert _fails(gates.LEAK_REF, worst)


def test_min_written_where_a_max_belongs_is_caught(tmp_path, figures):
    """max_capacitance set to the first load index and max_transition to the
    first slew index: the limit check against the grid's ends fails on both."""
    view = liberty.read_cell(lib_file(TARGET, ISO), ISO)
    x, y, _ = view.arcs[("A", "X")].tables["cell_rise"]
    ts, cs = 1e-9, 1e-12        # the file's units (checked in test_liberty)

    def edit(t):
        t = re.sub(r"max_capacitance : [0-9.eE+-]+;", f"max_capacitance : {y[0] / cs:.7g};", t)
        return re.sub(r"max_transition : [0-9.eE+-]+;", f"max_transition : {x[0] / ts:.7g};", t)
    bad = liberty.read_cell(_plant(tmp_path, ISO, edit), ISO)
    cap = bad.pins["X"].max_capacitance / y[-1] - 1
    tran = bad.pins["A"].max_transition / x[-1] - 1
    figures["fault_min_for_max"] = (cap, tran)
    assert _fails(gates.LIMIT_AT_GRID_END, cap) and _fails(gates.LIMIT_AT_GRID_END, tran)
