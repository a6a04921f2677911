"""Limits that agree with each other (issue 16): each output's
max_capacitance is where its slowest arc, at the largest slew, reaches the
header's default_max_transition, measured; the tables, an independent deck
and OpenSTA all agree there."""
from __future__ import annotations

import re

import pytest

from agwire import arcs, checks, gates, liberty, sta
from agwire.char import limits, reference, tables
from agwire.decks import render_file
from conftest import (CELLS, CORNERS, REPO, SAMPLE, TARGET, lib_drive, lib_file, short)

PAIRS = [(c, cor) for c in CELLS for cor in CORNERS]


def _at_limit(path, cell):
    """(max_capacitance, max_transition, worst table transition there) [F, s, s]."""
    c = arcs.cell(cell)
    v = liberty.read_cell(path, cell)
    p = v.pins[c.output]
    worst = max(liberty.lookup(v.arcs[(a.related, c.output)].tables[t], tables.SLEWS[-1],
                               p.max_capacitance)
                for a in c.arcs for t in ("rise_transition", "fall_transition"))
    return p.max_capacitance, p.max_transition, worst


@pytest.mark.parametrize("cell,corner", PAIRS, ids=lambda x: short(x) if "__" in x else x)
def test_tables_at_max_capacitance_meet_max_transition(kit, cell, corner):
    """At max_capacitance and the largest slew every table transition is at
    most max_transition, which is the header's default_max_transition on
    every output, and max_capacitance is the measured limit (arcs.CELLS)."""
    cap, mt, worst = _at_limit(lib_file(corner, cell), cell)
    assert mt == pytest.approx(kit.header().default_max_transition, rel=1e-9)
    assert cap == pytest.approx(arcs.cell(cell).max_capacitance[corner], rel=1e-6)
    assert worst <= mt, (cell, corner, worst)


@pytest.mark.parametrize("cell,corner", PAIRS, ids=lambda x: short(x) if "__" in x else x)
def test_reference_deck_agrees_at_the_limit(kit, subckts, cell, corner, figures):
    """The independent deck at (largest slew, max_capacitance), every arc:
    within the held-out bound of the tables."""
    c = arcs.cell(cell)
    cap = c.max_capacitance[corner]
    for a in c.arcs:
        ref = reference.transient(kit, c, a, corner, subckts[cell],
                                  [tables.Point(tables.SLEWS[-1], cap)], lib_drive(corner, cell))
        h = checks.held_out(liberty.read_arc(lib_file(corner, cell), cell, a.related, c.output), ref)
        figures.setdefault("limit_ref", {})[(cell, a.related, corner)] = h.worst_ratio
        gates.HELD_OUT.check(h.worst_ratio, f"{short(cell)} {a.name} {corner} at max_capacitance")


@pytest.fixture(scope="module")
def remeasured(kit):
    """The CI sample's limits measured afresh at the target corner."""
    got = tables.pool([(lambda c=c: limits.measure(kit, c, TARGET)) for c in SAMPLE])
    return dict(zip(SAMPLE, got))


@pytest.mark.parametrize("cell", SAMPLE, ids=short)
def test_max_capacitance_is_measured(remeasured, cell, figures):
    """max_capacitance as written is the limit measured now, to its 0.1 fF
    rounding (gates.MAX_CAP_MEASURED)."""
    written = liberty.read_cell(lib_file(TARGET, cell), cell).pins[arcs.cell(cell).output]
    figures.setdefault("limit_measured", {})[cell] = (written.max_capacitance, remeasured[cell])
    gates.MAX_CAP_MEASURED.check(written.max_capacitance / remeasured[cell] - 1, short(cell))


@pytest.mark.parametrize("fault", ["five_percent_over", "min_for_max"])
def test_limit_faults_are_caught(remeasured, fault, figures):
    """Planted faults on isobufsrc_1: a max_capacitance 5 % over the measured
    one, and the grid's first load written for the max: both fail the
    measured-limit gate, and the 5 % one leaves the tables past
    max_transition there."""
    cell = SAMPLE[0]
    p = lib_file(TARGET, cell)
    cap, mt, _ = _at_limit(p, cell)
    bad = 1.05 * remeasured[cell] if fault == "five_percent_over" else \
        tables.loads(arcs.cell(cell), TARGET)[0]
    figures.setdefault("limit_faults", {})[fault] = bad / remeasured[cell] - 1
    assert not gates.MAX_CAP_MEASURED.passes(bad / remeasured[cell] - 1)
    if fault == "five_percent_over":
        v = liberty.read_cell(p, cell)
        over = max(liberty.lookup(v.arcs[(a.related, "X")].tables[t], tables.SLEWS[-1], bad)
                   for a in arcs.cell(cell).arcs for t in ("rise_transition", "fall_transition"))
        assert over > mt


@pytest.mark.parametrize("cell", CELLS, ids=short)
def test_opensta_passes_a_net_at_max_capacitance(merged, cell, tmp_path):
    """In OpenSTA, the cell driving a port loaded to exactly its
    max_capacitance, its inputs at max_transition: the capacitance and the
    slew checks both pass (no violator), at the target corner."""
    c = arcs.cell(cell)
    v = tmp_path / "one.v"
    pins = ", ".join(f".{p}({p.lower()})" for p in (*c.inputs, c.output))
    v.write_text(f"module one ({', '.join(p.lower() for p in (*c.inputs, c.output))});\n"
                 + "".join(f"  input {p.lower()};\n" for p in c.inputs)
                 + f"  output {c.output.lower()};\n  {c.name} u ({pins});\nendmodule\n")
    cap = c.max_capacitance[TARGET]
    s = tmp_path / "limits.tcl"
    s.write_text(render_file(REPO / "sta" / "limits.tcl", lib=merged[TARGET], verilog=v,
                             top="one", slew_ns=f"{tables.SLEWS[-1] * 1e9:g}",
                             load_pf=f"{cap * 1e12:.7g}"))
    log = sta.run(s, tmp_path)
    viol = log.split("agwire-violators")[1].split("agwire-verbose")[0]
    assert not re.search(r"VIOLATED|\(VIOL", viol), viol
    slacks = [float(x) for x in re.findall(r"^Slack\s+(-?[0-9.]+)", log, re.M)]
    assert slacks and min(slacks) >= 0, slacks
