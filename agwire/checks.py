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


def _inside(q: float, ax) -> bool:
    """q within the kit's index `ax` (to KIT_RANGE_SLACK)."""
    return ax[0] * (1 - KIT_RANGE_SLACK) <= q <= ax[-1] * (1 + KIT_RANGE_SLACK)


def against_kit(ours: ArcTables, kit: dict) -> Errors:
    """Our tables against the kit's, at our grid points inside the kit's grid.

    The kit's table is read at our (slew, load) by the same bilinear lookup
    a timing tool would use.
    """
    out = {}
    for name in TABLES:
        x, y, v = ours.tables[name]
        kx, ky, _ = kit[name]
        errs = [v[i, j] / lookup(kit[name], s, c) - 1
                for i, s in enumerate(x) for j, c in enumerate(y)
                if _inside(s, kx) and _inside(c, ky)]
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


# -- internal power ---------------------------------------------------------------

POWER = ("rise_power", "fall_power")
# Held-out bound of an internal energy: 5 % of the value, or an absolute
# floor where the entry is near zero (a fall_power crosses zero where the
# short-circuit energy equals 1/2 C V^2 of the load).  gates.POWER_HELD_OUT
# gives the floor's measured reason.
POWER_REL = 0.05
POWER_ABS = 0.05e-15


@dataclass
class PowerHeldOut:
    """Energy lookups against the reference deck's (J), per table."""
    abs_err: dict[str, np.ndarray]
    ref: dict[str, np.ndarray]

    def bound(self, name: str) -> np.ndarray:
        return np.maximum(POWER_REL * np.abs(self.ref[name]), POWER_ABS)

    @property
    def ratios(self) -> np.ndarray:
        return np.concatenate([np.abs(self.abs_err[n]) / self.bound(n) for n in self.abs_err])

    @property
    def worst_ratio(self) -> float:
        return float(np.max(self.ratios))


def power_held_out(tabs: dict, ref) -> PowerHeldOut:
    """internal_power tables (reader: {"rise_power": table, ...}) against a
    reference at its points: an output's (2-D, a reference.RefPoints with
    energies) or an input pin's (1-D, a reference.RefHidden)."""
    from .liberty.reader import lookup_1d
    a, r = {}, {}
    for name in POWER:
        t = tabs[name]
        got = np.array([lookup(t, p.slew, p.load) if len(t) == 3 else lookup_1d(t, p.slew)
                        for p in ref.points])
        r[name] = np.asarray(getattr(ref, name))
        a[name] = got - r[name]
    return PowerHeldOut(a, r)


def power_against_kit(ours: dict, kit: dict, vdd: float, kit_pin: dict | None = None,
                      inverting: bool = False) -> Errors:
    """An output's internal energy tables against the kit's at our grid
    points inside the kit's grid: |ours - kit| / max(|kit|, 1/2 C V^2).

    Like for like: the kit's input pins carry internal_power with no `when`,
    which a tool adds on every edge of the pin, so the kit's output tables
    leave that energy out; ours carry it (our input-pin tables hold only in
    the state that holds the output).  `kit_pin` (the related pin's kit
    tables, by the input's edge) is added back to the kit's output table of
    the output edge it drives.  The scale: where an entry crosses zero it is
    the difference of the supply's energy and 1/2 C V^2, and is judged
    against the larger of the two."""
    out = {}
    for name in POWER:
        x, y, v = ours[name]
        kx, ky, _ = kit[name]
        # the input's edge that makes this output edge
        in_edge = name if not inverting else ("fall_power" if name == "rise_power" else "rise_power")
        errs = []
        for i, s in enumerate(x):
            for j, c in enumerate(y):
                if not (_inside(s, kx) and _inside(c, ky)):
                    continue
                k = lookup(kit[name], s, c)
                if kit_pin and in_edge in kit_pin:
                    xi, vi = kit_pin[in_edge]
                    k += float(np.interp(s, xi, vi))
                errs.append((v[i, j] - k) / max(abs(k), 0.5 * c * vdd * vdd))
        if not errs:
            raise ValueError(f"{name}: no grid point inside the kit's grid")
        out[name] = np.asarray(errs)
    return Errors(out)


def pin_power_against_kit(ours: dict, kit: dict) -> Errors:
    """An input pin's internal energy against the kit's, relative, at our
    slews inside the kit's index."""
    out = {}
    for name in POWER:
        x, v = ours[name]
        kx, kv = kit[name]
        errs = [v[i] / float(np.interp(s, kx, kv)) - 1 for i, s in enumerate(x) if _inside(s, kx)]
        out[name] = np.asarray(errs)
    return Errors(out)
