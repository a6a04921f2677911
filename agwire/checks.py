"""Sign-off checks of a Liberty arc, each a number against a bound.

All of them read the Liberty file back (liberty.read_arc) so that what is
checked is what a timing tool reads: units, index, sense and all.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import gates
from .liberty import TABLES, ArcTables, lookup

# Held-out bound, the accuracy required of every table lookup: 5 % of the
# value or 2 ps, whichever is larger (2 ps is below what a bilinear table can
# hold on the fastest edges).
HELD_REL = 0.05
HELD_ABS = 2e-12
# On-grid bound: a table's own entry against the reference deck at that very
# (slew, load), where no interpolation stands between them, so only the two
# simulations' numerics remain; gates.ON_GRID gives the measured reason.
GRID_REL = 0.01
GRID_ABS = 0.1e-12


# -- against the kit's own tables ----------------------------------------------
#
# The method (tests/test_against_kit.py measures its reason): each of our
# tables is read by the timing tool's own bilinear lookup at the kit's own
# index points that lie inside our grid's range, and compared there with the
# kit's value.  The kit's entries are exact at its own points; our grid is the
# finer (11x11 against 7x7), so the interpolation error that remains is the
# smaller one, and it is ours.  The other way (the kit's table interpolated at
# our grid points) counts the kit's interpolation error as our model's.

# A kit point is inside our range to this relative slack (the 7 digits both
# files print).
RANGE_SLACK = 1e-6
# A table is judged only where at least this share of the kit's index points
# lies inside our grid's range: a median over fewer would judge a corner of
# the kit's table, not the table.  Our loads end at the cell's measured
# max_capacitance and the kit's can run past it: every table of the six cells
# is compared at 42 or 49 of the kit's 49 points (tests/test_against_kit.py
# records the count; reports/cells.md).
KIT_POINTS_MIN = 0.5


class KitRangeError(ValueError):
    """Too few of the kit's index points inside our grid's range to judge a table."""


def _within(q: float, ax) -> bool:
    return ax[0] * (1 - RANGE_SLACK) <= q <= ax[-1] * (1 + RANGE_SLACK)


def _kit_points(name: str, kx, ky, x, y=None) -> list[tuple[int, int]]:
    """(i, j) of the kit's index points inside our index (x, y); a 1-D table
    has y None and j 0.  Fewer than KIT_POINTS_MIN of the kit's points is an
    error naming the table and the count."""
    ks = [(i, j) for i, s in enumerate(kx) if _within(s, x)
          for j, c in (enumerate(ky) if y is not None else [(0, None)])
          if y is None or _within(c, y)]
    total = len(kx) * (len(ky) if y is not None else 1)
    if len(ks) < KIT_POINTS_MIN * total:
        raise KitRangeError(f"{name}: {len(ks)} of the kit's {total} index points inside "
                            f"our range, fewer than {KIT_POINTS_MIN:.0%}")
    return ks


@dataclass
class Errors:
    """Relative errors per table at the kit's points, and how many of the
    kit's index points each table was compared at (of how many)."""
    per_table: dict[str, np.ndarray]
    compared: dict[str, tuple[int, int]] = None

    def median(self, name: str | None = None) -> float:
        """Median |error| of one table (of every table without a name).  A NaN
        anywhere (an undecided lookup) makes it NaN, and so does a table with
        no value at all: no gate passes a NaN (gates.Gate.passes)."""
        v = self.per_table[name] if name else np.concatenate(list(self.per_table.values()))
        v = np.abs(np.asarray(v, dtype=float))
        return float(np.median(v)) if v.size else np.nan

    def worst_table_median(self) -> float:
        # np.max, not max(): Python's max keeps a NaN only where it comes first
        m = [self.median(n) for n in self.per_table]
        return float(np.max(m)) if m else np.nan


def against_kit(ours: ArcTables, kit: dict) -> Errors:
    """Our tables against the kit's at the kit's own index points inside our
    grid's range: ours / kit - 1, ours read by the tool's bilinear lookup."""
    out, n = {}, {}
    for name in TABLES:
        kx, ky, kv = kit[name]
        x, y, _ = ours.tables[name]
        ks = _kit_points(name, kx, ky, x, y)
        out[name] = np.array([lookup(ours.tables[name], kx[i], ky[j]) / kv[i, j] - 1
                              for i, j in ks])
        n[name] = (len(ks), kv.size)
    return Errors(out, n)


def pin_cap_misses(ours: dict[tuple, float], kit: dict[tuple, float]) -> list[str]:
    """Every pin and edge of `ours` ({(cell, pin, "rise" | "fall"): the
    netlist's whole-edge charge over VDD [F]}) whose ratio to the kit's pin
    capacitance (same keys) is past gates.PIN_CAP_KIT, on either side, one
    line each naming it.  A key the kit lacks is an error."""
    return gates.PIN_CAP_KIT.ratio_misses(
        ours, kit, lambda k, c, r, e: f"{' '.join(k)}: whole-edge charge {c * 1e15:.4g} fF "
                                      f"against the kit's {r * 1e15:.4g} fF, {e:+.2%}",
        lambda k: KeyError(f"{' '.join(k)}: no pin capacitance of the kit's to hold ours against"))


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
        """max |error| / bound over every point and table; <= 1 passes.  A NaN
        at any point, or no point at all, gives NaN, which no gate passes
        (np.max keeps a NaN wherever it is; Python's max only where it is first)."""
        r = [np.abs(self.abs_err[n]) / self.bound[n] for n in self.abs_err]
        r = np.concatenate(r) if r else np.array([])
        return float(np.max(r)) if r.size else np.nan


def held_out(ours: ArcTables, direct) -> HeldOut:
    """`direct` holds the same netlist's values at points no grid holds: a
    reference.RefPoints (or anything with .points and the four tables)."""
    return _against(ours, direct, lambda t, p: lookup(t, p.slew, p.load), HELD_REL, HELD_ABS)


def on_grid(ours: ArcTables, direct, rel: float = GRID_REL, floor: float = GRID_ABS) -> HeldOut:
    """`direct` holds the same netlist's values at some of the table's own
    index points: each table's entry there against the reference, bound
    max(rel, floor) (the on-grid bound unless given).  A point that is not
    an index point of the table is an error naming it."""
    return _against(ours, direct, _entry, rel, floor)


def _index(ax, q: float, what: str) -> int:
    i = int(np.argmin(np.abs(np.asarray(ax) / q - 1)))
    if not abs(ax[i] / q - 1) <= RANGE_SLACK:
        raise ValueError(f"on-grid point: {what} {q:.6g} is no index point of the table")
    return i


def _entry(table, p) -> float:
    x, y, v = table
    return float(v[_index(x, p.slew, "slew"), _index(y, p.load, "load")])


def _against(ours: ArcTables, direct, read, rel: float, floor: float) -> HeldOut:
    a, r, b = {}, {}, {}
    for name in TABLES:
        ref = np.asarray(getattr(direct, name), dtype=float)
        if ref.shape != (len(direct.points),):
            raise ValueError(f"held-out {name}: {ref.size} reference values for "
                             f"{len(direct.points)} points")
        got = np.array([read(ours.tables[name], p) for p in direct.points])
        a[name] = got - ref
        r[name] = got / ref - 1
        b[name] = np.maximum(rel * np.abs(ref), floor)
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
        r = [np.abs(self.abs_err[n]) / self.bound(n) for n in self.abs_err]
        return np.concatenate(r) if r else np.array([])

    @property
    def worst_ratio(self) -> float:
        """max |error| / bound; NaN (which no gate passes) where any ratio is
        NaN or there is none."""
        r = self.ratios
        return float(np.max(r)) if r.size else np.nan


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
        r[name] = np.asarray(getattr(ref, name), dtype=float)
        if r[name].shape != got.shape:
            raise ValueError(f"held-out {name}: {r[name].size} reference values for "
                             f"{len(got)} points")
        a[name] = got - r[name]
    return PowerHeldOut(a, r)


def power_against_kit(ours: dict, kit: dict, vdd: float, kit_pin: dict | None,
                      inverting: bool) -> Errors:
    """An output's internal energy tables against the kit's, at the kit's own
    index points inside our grid's range: |ours - kit| / max(|kit|, 1/2 C V^2).

    Like for like: the kit's input pins carry internal_power with no `when`,
    which a tool adds on every edge of the pin, so the kit's output tables
    leave that energy out; ours carry it (our input-pin tables hold only in
    the state that holds the output).  `kit_pin` (the related pin's kit
    tables, by the input's edge; both edges required) is added back to the
    kit's output table of the output edge it drives, read at the point's slew
    by the tool's 1-D lookup; None where the kit's input pin has no
    internal_power group (a single-input cell: every edge of its pin switches
    the output, so the output's tables hold it all).  The scale: where an entry crosses zero it is
    the difference of the supply's energy and 1/2 C V^2, and is judged
    against the larger of the two."""
    from .liberty.reader import lookup_1d
    out, n = {}, {}
    for name in POWER:
        kx, ky, kv = kit[name]
        x, y, _ = ours[name]
        # the input's edge that makes this output edge
        in_edge = name if not inverting else ("fall_power" if name == "rise_power" else "rise_power")
        if kit_pin is not None and in_edge not in kit_pin:
            raise KeyError(f"{name}: the kit's input-pin {in_edge} to add back is missing")
        errs = []
        for i, j in _kit_points(name, kx, ky, x, y):
            k = kv[i, j] + (lookup_1d(kit_pin[in_edge], kx[i]) if kit_pin is not None else 0.0)
            errs.append((lookup(ours[name], kx[i], ky[j]) - k)
                        / max(abs(k), 0.5 * ky[j] * vdd * vdd))
        out[name] = np.asarray(errs)
        n[name] = (len(errs), kv.size)
    return Errors(out, n)


def pin_power_against_kit(ours: dict, kit: dict) -> Errors:
    """An input pin's internal energy against the kit's, ours / kit - 1 at
    the kit's own index slews inside our range, ours read by the tool's 1-D
    lookup."""
    from .liberty.reader import lookup_1d
    out, n = {}, {}
    for name in POWER:
        kx, kv = kit[name]
        ks = _kit_points(name, kx, None, ours[name][0])
        out[name] = np.array([lookup_1d(ours[name], kx[i]) / kv[i] - 1 for i, _ in ks])
        n[name] = (len(ks), len(kv))
    return Errors(out, n)
