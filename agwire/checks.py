"""Sign-off checks of a Liberty arc, each a number against a bound.

All of them read the Liberty file back (liberty.read_arc) so that what is
checked is what a timing tool reads: units, index, sense and all.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import gates
from .liberty import TABLES, ArcTables, lookup

# Held-out bound from the issue: 5 % of the value or 2 ps, whichever is larger
# (2 ps is below what a bilinear table can hold on the fastest edges).
HELD_REL = 0.05
HELD_ABS = 2e-12


@dataclass
class Errors:
    """Relative errors (ours/reference - 1) per table, flattened."""
    per_table: dict[str, np.ndarray]

    def median(self, name: str | None = None) -> float:
        if name:
            return float(np.median(np.abs(self.per_table[name])))
        return float(np.median(np.abs(np.concatenate(list(self.per_table.values())))))

    def worst_table_median(self) -> float:
        return max(self.median(n) for n in self.per_table)


# A grid point more than this far outside the kit's index is not compared:
# the kit's value there would be an extrapolation, not its data.
KIT_RANGE_SLACK = 0.01


def against_kit(ours: ArcTables, kit: dict) -> Errors:
    """Our tables against the kit's, at our grid points inside the kit's grid.

    The kit's table is read at our (slew, load) by the same bilinear lookup
    a timing tool would use.
    """
    out = {}
    for name in TABLES:
        x, y, v = ours.tables[name]
        kx, ky, _ = kit[name]
        inside = lambda q, ax: ax[0] * (1 - KIT_RANGE_SLACK) <= q <= ax[-1] * (1 + KIT_RANGE_SLACK)
        errs = [v[i, j] / lookup(kit[name], s, c) - 1
                for i, s in enumerate(x) for j, c in enumerate(y)
                if inside(s, kx) and inside(c, ky)]
        if not errs:
            raise ValueError(f"{name}: no grid point inside the kit's grid")
        out[name] = np.asarray(errs)
    return Errors(out)


RISE = ("cell_rise", "rise_transition")


def kit_gate(short_strip: bool, table: str) -> gates.Gate:
    """The gate of one table against the kit: the class bound for the rise
    tables of a cell whose output pull-up sits on a short diffusion strip
    (lod.short_pullup; tests/test_lod_class.py measures its reason), the
    10 % gate for every other table."""
    if short_strip and table in RISE:
        return gates.KIT_MEDIAN_SHORT_STRIP
    return gates.KIT_MEDIAN_EXTRACTED


@dataclass
class HeldOut:
    """Table lookups against direct ngspice runs at points no grid holds."""
    abs_err: dict[str, np.ndarray]
    rel_err: dict[str, np.ndarray]
    bound: dict[str, np.ndarray]

    @property
    def worst_ratio(self) -> float:
        """max |error| / bound over every point and table; <= 1 passes."""
        return float(max(np.max(np.abs(self.abs_err[n]) / self.bound[n]) for n in self.abs_err))


def held_out(ours: ArcTables, direct) -> HeldOut:
    """`direct` holds the same netlist's values at points no grid holds: a
    reference.RefPoints (or anything with .points and the four tables)."""
    a, r, b = {}, {}, {}
    for name in TABLES:
        ref = getattr(direct, name)
        got = np.array([lookup(ours.tables[name], p.slew, p.load) for p in direct.points])
        a[name] = got - ref
        r[name] = got / ref - 1
        b[name] = np.maximum(HELD_REL * np.abs(ref), HELD_ABS)
    return HeldOut(a, r, b)


def sense_error(ours: ArcTables, simulated_sense: str) -> int:
    """|sign in Liberty - sign simulated|: 0 when they agree, 2 when they do not."""
    sign = {"negative_unate": -1, "positive_unate": 1}
    if ours.timing_sense not in sign:
        return 2
    return abs(sign[ours.timing_sense] - sign[simulated_sense])
