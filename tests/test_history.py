"""Each table entry is the settled cell's: every input edge runs in a
transient of its own, from the operating point of the state before it, in
the characterisation (agwire.char.tables) and in the reference
(agwire.char.reference) alike, so neither carries an earlier edge.

The case: isobufsrc_1 SLEEP->X (A = 1) at the grid's corner (10 ps, 0.5 fF).
An edge measured 0.55 ns after the opposite one finds a node of the cell
still settling: its cell_rise comes out 3.9 % short of the settled cell's
(the case measured 73.69 against 76.66 ps), which the on-grid check must see.
"""
from __future__ import annotations

import numpy as np
import pytest

from agwire import arcs, checks, gates, liberty
from agwire.char import reference, tables
from conftest import TARGET, lib_drive, lib_file
from planted import Sub, import_patched

CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
RELATED = "SLEEP"
POINT = tables.Point(10e-12, 0.5e-15)      # the grid's first slew and load
W = 0.55e-9                                 # the opposite edge this long before


def _as_table(res) -> liberty.ArcTables:
    """A tables.Result at one point as a one-entry table, for checks.on_grid."""
    p = res.points[0]
    return liberty.ArcTables(res.sense, {n: (np.array([p.slew]), np.array([p.load]),
                                             np.array([[getattr(res, n)[0]]]))
                                         for n in liberty.TABLES}, 0.0, 0.0)


@pytest.fixture(scope="module")
def settled(kit, subckts):
    """(the tables' run, the reference) at the point, with the committed
    file's own input edges."""
    c = arcs.cell(CELL)
    drive = lib_drive(TARGET, CELL)
    ours = tables.simulate(kit, CELL, TARGET, "extracted", [POINT], drive, subckts[CELL],
                           related=RELATED)
    ref = reference.transient(kit, c, c.arc(RELATED), TARGET, subckts[CELL], [POINT], drive)
    return ours, ref


def test_the_tables_and_the_committed_file_are_the_settled_cells(settled):
    """The characterisation's run and the committed file's entry meet the
    reference's (from the operating point, no earlier edge) within the
    on-grid bound."""
    ours, ref = settled
    gates.ON_GRID.check(checks.on_grid(_as_table(ours), ref).worst_ratio, "tables.simulate")
    committed = liberty.read_arc(lib_file(TARGET, CELL), CELL, RELATED, "X")
    gates.ON_GRID.check(checks.on_grid(committed, ref).worst_ratio, str(lib_file(TARGET, CELL)))


# Deliberate test bug: each falling input edge measured W after a rising one in
# the same transient (the characterisation before this was mended); the
# rising edges start later too, from a quiet input, which moves nothing.
EARLIER_EDGE = (
    Sub("agwire/char/tables.py", "TD = 20e-12 ", f"TD = {W + 50e-12!r} ",
        "deliberate test bug: each input edge starts later, leaving room for an earlier one"),
    Sub("agwire/char/tables.py", "driver.pwl_text(drive.edge(pt.slew, TD, vdd, rising))",
        "driver.pwl_text(drive.edge(pt.slew, TD, vdd, True) if rising else "
        f"drive.points(pt.slew, TD - {W!r}, TD, vdd))",
        "deliberate test bug: a falling input edge follows a rising one by W in its transient"),
)


def test_an_edge_just_after_its_opposite_is_caught_on_grid(kit, subckts, settled, tmp_path):
    """The tables measured with the falling SLEEP edge 0.55 ns after a rising
    one: X's rising edge comes early (the case: 3.9 % of 76.66 ps) and the
    on-grid check against the reference fails."""
    ours, ref = settled
    faulty = import_patched("agwire.char.tables", EARLIER_EDGE, tmp_path).simulate(
        kit, CELL, TARGET, "extracted", [POINT], lib_drive(TARGET, CELL), subckts[CELL],
        related=RELATED)
    # SLEEP falling raises X: Liberty's cell_rise; the case: 73.69 against 76.66 ps
    assert faulty.cell_rise[0] < ours.cell_rise[0] * (1 - 0.02), (faulty.cell_rise, ours.cell_rise)
    ratio = checks.on_grid(_as_table(faulty), ref).worst_ratio
    assert not gates.ON_GRID.passes(ratio), ratio
