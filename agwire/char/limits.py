"""Each output's max_capacitance, measured: the load at which its slowest
arc's output transition, driven at the largest input slew, reaches the kit
header's default_max_transition.

The transition grows nearly linearly with load there, so a few loads around
a first guess bracket the crossing and a secant step on the bracketing pair
lands on it; a second pass around that load refines it.  Counts, not time:
PASSES passes of SPAN loads, each moved along at most SHIFTS times where it
does not bracket the limit (a corner far from the cell's max_load).  The result is rounded down to ROUND_F, so that
the tables' own value at max_capacitance stays at or under max_transition.

    python -m agwire.char.limits [--corner C ...] [--cell NAME ...] [--input driver|ramp]

prints each output's limit with the given input edges (those of the library
it is for): those arcs.CELLS records for the committed libraries' corners,
measured again; `python -m agwire lib` measures it the same way, with its
own input edges, at a corner with no record.
"""
from __future__ import annotations

import math
import sys

import numpy as np

from .. import arcs, command, gates
from . import driver, tables
from .kit import Kit

PASSES = 2
SPAN = (0.6, 0.8, 1.0, 1.25, 1.6)      # first pass: factors on the guess
REFINE = (0.97, 1.0, 1.03)             # second pass: around the first answer
SHIFTS = 3                             # moves of a span that does not bracket the limit
ROUND_F = 0.1e-15                      # max_capacitance is written to 0.1 fF


class LimitError(RuntimeError):
    pass


def slowest(per_arc, n: int) -> np.ndarray:
    """The slowest output transition over every arc and both edges, per load:
    `per_arc` holds each arc's (rise_transition, fall_transition), n loads each."""
    worst = np.zeros(n)
    for rise, fall in per_arc:
        worst = np.maximum(worst, np.maximum(rise, fall))
    return worst


def _transitions(kit: Kit, cell: arcs.Cell, corner: str, loads, drive) -> np.ndarray:
    """The slower output transition over every arc at the largest slew, per load."""
    slew = tables.SLEWS[-1]
    pts = [tables.Point(slew, c) for c in loads]
    runs = (tables.simulate(kit, cell.name, corner, "extracted", pts, drive, related=arc.related)
            for arc in cell.arcs)
    return slowest(((r.rise_transition, r.fall_transition) for r in runs), len(pts))


def _cross(loads, trans, limit: float) -> float:
    loads, trans = np.asarray(loads), np.asarray(trans)
    above = np.nonzero(trans >= limit)[0]
    if not len(above) or above[0] == 0:
        raise LimitError(f"transitions {trans} at loads {loads} do not bracket {limit:g} s")
    i = above[0]
    (a, b), (ta, tb) = loads[i - 1:i + 1], trans[i - 1:i + 1]
    return float(a + (limit - ta) * (b - a) / (tb - ta))


def measure(kit: Kit, cell: str, corner: str, guess: float | None = None,
            drive: driver.Drive | None = None) -> float:
    """max_capacitance [F] of `cell` at `corner` (see the module's doc)."""
    c = arcs.cell(cell)
    limit = kit.header().default_max_transition
    drive = drive or driver.make("driver", kit, corner, tables.SLEWS)
    load = guess or c.max_load
    for factors in (SPAN, REFINE)[:PASSES]:
        loads = [load * f for f in factors]
        trans = _transitions(kit, c, corner, loads, drive)
        # a corner far from the guess: the span moved along by its own width,
        # up or down, at most SHIFTS times, until it brackets the limit
        for _ in range(SHIFTS):
            if trans[0] < limit <= trans[-1]:
                break
            step = factors[-1] / factors[0]
            loads = [x * (step if trans[-1] < limit else 1 / step) for x in loads]
            trans = _transitions(kit, c, corner, loads, drive)
        load = _cross(loads, trans, limit)
    return round_down(load)


def round_down(load: float) -> float:
    """`load` to the ROUND_F step at or below it: the written limit never
    exceeds the measured one."""
    return math.floor(load / ROUND_F) * ROUND_F


def misses(written: dict[str, float], measured: dict[str, float]) -> list[str]:
    """Every cell of `written` ({cell: max_capacitance as written [F]}) whose
    ratio to the limit measured again ({cell: F}, measure()) is past
    gates.MAX_CAP_MEASURED, on either side, one line each naming the cell.
    A cell not measured is an error."""
    return gates.MAX_CAP_MEASURED.ratio_misses(
        written, measured, lambda c, w, m, e: f"{c}: max_capacitance {w * 1e15:.4g} fF "
                                              f"written, {m * 1e15:.4g} fF measured, {e:+.3%}",
        lambda c: LimitError(f"{c}: no measured max_capacitance to hold the written one against"))


def _main(argv: list[str]) -> int:
    ap = command.Parser(prog="python -m agwire.char.limits")
    ap.add_argument("--corner", action="append", default=None)
    ap.add_argument("--cell", action="append", default=None)
    ap.add_argument("--input", choices=driver.KINDS, default="driver",
                    help="the library's input edges: a real driver's waveform or a linear ramp")
    a = ap.parse_args(argv)
    kit = Kit()
    corners = a.corner or ["tt_085C_1v60", "tt_025C_1v80"]
    kit.check_corners(corners)         # refused before any simulation
    cells = [arcs.cell(c).name for c in (a.cell or arcs.CELLS)]
    drives = tables.drives(kit, corners, a.input)
    todo = [(c, cor) for c in cells for cor in corners]
    got = tables.pool([(lambda c=c, cor=cor: measure(kit, c, cor, drive=drives[cor]))
                       for c, cor in todo])
    for (c, cor), v in zip(todo, got):
        print(f"{arcs.cell(c).short} {cor} {a.input} {v * 1e15:.1f} fF")
    return 0


def main(argv: list[str] | None = None) -> int:
    return command.run(_main, argv, "agwire.char.limits")


if __name__ == "__main__":
    sys.exit(main())
