"""A netlist against the kit's own tables at the kit's own points.

Each arc is simulated (tables.simulate, the characterisation's transient) at
every (slew, load) index point of the kit's table, with the linear ramp the
kit's header declares, and compared there with the kit's value: no table of
ours and no interpolation between.  Used for the control cells (arcs.CONTROLS)
that measure what a class of structures does against the kit.
"""
from __future__ import annotations

import numpy as np

from .. import arcs
from . import driver, tables
from .kit import Kit, kit_tables

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def errors(kit: Kit, cell: str, related: str, corner: str, subckt: str) -> dict[str, np.ndarray]:
    """{table: ours / kit - 1 at every index point of the kit's table}, with
    `subckt` the cell's netlist (extracted, with or without sa/sb)."""
    c = arcs.cell(cell)
    kt = kit_tables(kit, cell, corner, related, c.output)
    slews, loads, _ = kt["cell_rise"]
    for name in TABLES:
        if not (np.array_equal(kt[name][0], slews) and np.array_equal(kt[name][1], loads)):
            raise ValueError(f"{cell} {related}: the kit's {name} is on another grid")
    pts = tables.grid_points(slews, loads)
    res = tables.simulate(kit, c.name, corner, "extracted", pts,
                          driver.ramp(kit.header(corner), slews), subckt=subckt, related=related)
    if res.sense != c.arc(related).timing_sense:
        raise ValueError(f"{cell} {related}: simulated {res.sense}, "
                         f"the function gives {c.arc(related).timing_sense}")
    return {n: (res.grid(n, slews, loads) / kt[n][2] - 1).ravel() for n in TABLES}


def medians(errs: dict[str, np.ndarray]) -> dict[str, float]:
    return {n: float(np.median(np.abs(v))) for n, v in errs.items()}
