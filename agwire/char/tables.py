"""NLDM tables of a cell's arcs from ngspice: cell_rise, cell_fall, the two
transitions, and each input pin's rise and fall capacitance.

Each (slew, load) point is one `tran` of an input edge up, then down on the
arc's input (the library's driver waveform or a linear ramp, agwire.char.driver,
as a PWL source), its side inputs held at the arc's state: the rising input
edge gives one output edge, the falling input the other.  Points are cut into
chunks of a fixed size (so that results do not depend on the pool size), and
the chunks of every arc, cell and corner asked for share one worker pool no
larger than the cores; each chunk has its own run folder and one ngspice
process that loops over its points.
"""
from __future__ import annotations

import os
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import driver, measure, netlist, spice
from .. import arcs
from ..decks import render
from .kit import Corner, Header, Kit

# The grid.  Slews run from a fast clock edge to the kit header's
# default_max_transition; loads from a bare pin to the output's max_capacitance
# at the corner (arcs.CELLS), placed by LOAD_STEPS on a log scale between the two.  The
# breakpoints are those of a 17 x 17 log-spaced sweep of every arc at both
# corners that minimise the worst bilinear error against the held-out bound
# max(5 %, 2 ps), common to all cells: 0.59 of the bound on the sweep, where
# 7 x 7 breakpoints gave 1.48 and 9 x 9 gave 0.84.  The hardest table is
# isobufsrc_8 SLEEP->X cell_fall, whose light-load delay turns with slew.
SLEWS = np.array([0.01, 0.0256, 0.0479, 0.0895, 0.168, 0.313, 0.429, 0.586, 0.802,
                  1.1, 1.5]) * 1e-9
MIN_LOAD = 0.5e-15
LOAD_STEPS = np.array([0, 0.25, 0.375, 0.5, 0.5625, 0.625, 0.6875, 0.75, 0.8125,
                       0.875, 1.0])
N_LOADS = len(LOAD_STEPS)

# The window and the time step.  Past its edge the input waits SETTLE_TAUS
# times the slowest output edge's time scale: at a cell's max_load that edge's
# transition is the last slew index (arcs.CELLS), and it scales with the load.
# The settle check below turns a window too short into an error, not a number.
SETTLE_TAUS = 10
# The time step follows the cell's fastest output edge: its strong edge is
# down to a fifth of the slowest one's transition (isobufsrc_8 falls in 354 ps
# at 470 fF where it rises in 1.47 ns), and scales with the load like it.  The
# input's PWL corners are breakpoints, so a fast ramp needs no step of its
# own.  Measured on 96 points of 8 arcs of five cells (fast and slow slews,
# light to max loads): within 0.25 % (1.1 ps) of a run with steps 10x finer
# on the weak cells.  A step from the slower of ramp and output instead erred
# by 9 % on a light load's transition.
EDGE_FRACTION = 0.2
SETTLE = 0.02         # output within 2 % of its rail before the next edge
RELTOL = 1e-4         # tighter than the default 1e-3: delays to ~0.1 %
# Input capacitance: the charge into the pin from the start of the input edge
# until the input crosses the header's input threshold, over the voltage it
# has swung by then.  The pin's driver is timed to that same threshold, and
# the charge it must deliver by then is what sets its delay (the criterion
# Ceff matches on an RC net).  Measured in the chain's context (X1 of
# agwire.chain driving clkinvkapwr_2's A beside 14.85 fF at tt_085C_1v60,
# driver edges): the lumped capacitance that gives X1 the delay of the real
# pin is 4.1 fF (A falling) and 5.33 fF (A rising); this integral gives 4.09
# and 5.33, where the charge over the whole edge gives 5.4-5.5 for both
# (it takes in the Miller charge of the pin's own output switching, after
# the driver's delay is over), 3.7 % slow on X1.
CAP_SLEW = 50e-12     # at this slew
CAP_LOAD = 4e-15      # and this load (about one fanout)
CHUNK = 64            # points per ngspice process at most: a count fixed by the
                      # points alone, so the same points run together on 2 cores or 8


def loads(cell: "arcs.Cell", corner: str) -> np.ndarray:
    """The grid's loads at `corner`: up to the output's measured
    max_capacitance there (arcs.CELLS, agwire.char.limits)."""
    if corner not in cell.max_capacitance:
        raise KeyError(f"{cell.short} has no max_capacitance at {corner}: measure it "
                       f"(python -m agwire.char.limits --corner {corner})")
    return MIN_LOAD * (cell.max_capacitance[corner] / MIN_LOAD) ** LOAD_STEPS


@dataclass
class Point:
    slew: float
    load: float


@dataclass
class Result:
    """Measured values per point, SI units, in the order of the points given."""
    points: list[Point]
    cell_rise: np.ndarray
    cell_fall: np.ndarray
    rise_transition: np.ndarray
    fall_transition: np.ndarray
    cap_rise: np.ndarray     # input pin, from charge on the rising input edge (CAP_SLEW)
    cap_fall: np.ndarray
    sense: str               # measured: negative_unate or positive_unate

    def take(self, sl: slice) -> "Result":
        f = lambda a: a[sl]
        return Result(self.points[sl], f(self.cell_rise), f(self.cell_fall),
                      f(self.rise_transition), f(self.fall_transition),
                      f(self.cap_rise), f(self.cap_fall), self.sense)

    def grid(self, name: str, slews, loads) -> np.ndarray:
        return getattr(self, name).reshape(len(slews), len(loads))


@dataclass
class ArcChar:
    """One arc's grid and its input pin's capacitance point."""
    arc: arcs.Arc
    grid: Result
    cap: Result


@dataclass
class CellChar:
    """Everything measured of one cell at one corner, SI units."""
    cell: arcs.Cell
    corner: str
    slews: np.ndarray
    loads: np.ndarray
    drive: driver.Drive                                       # the input edges
    arcs: dict[str, ArcChar] = field(default_factory=dict)   # by related pin
    dc: "object | None" = None                                # dc.States


def workers() -> int:
    """Worker pool size: the cores this process may run on, or fewer if
    AGWIRE_WORKERS says so; never more ngspice processes than cores."""
    cores = len(os.sched_getaffinity(0))
    n = int(os.environ.get("AGWIRE_WORKERS", cores))
    return max(1, min(n, cores))


def _window(slew: float, load: float, max_load: float, drive: driver.Drive):
    ramp = drive.duration(slew)
    slow = 10e-12 + SLEWS[-1] * load / max_load
    half = ramp + 0.3e-9 + SETTLE_TAUS * slow
    tmax = (10e-12 + EDGE_FRACTION * SLEWS[-1] * load / max_load) / 25
    return ramp, half, tmax


def _deck(kit, cellm, arc, corner, kind, subckt, pts, rundir, drive):
    vdd = corner.voltage
    conn = netlist.connections(subckt, cellm.ground)
    supplies = "\n".join(f"V{p} {p} 0 {vdd}" for p in cellm.power)
    side = "\n".join(f"Vside_{p} {p} 0 {vdd if v else 0}" for p, v in arc.side)
    blocks, raws = [], []
    td = 20e-12
    for n, pt in enumerate(pts):
        _, half, tmax = _window(pt.slew, pt.load, cellm.max_load, drive)
        raw = f"p{n}.raw"
        raws.append(raw)
        blocks.append(render(
            "char_point.sp", n=n, slew=f"{pt.slew:.6g}", load=f"{pt.load:.6g}",
            pwl=driver.pwl_text(drive.points(pt.slew, td, td + half, vdd)),
            tstep=f"{tmax:.6g}", tstop=f"{td + 2 * half:.6g}",
            tmax=f"{tmax:.6g}", raw=raw, related=arc.related.lower(), pin=arc.pin.lower()))
    deck = render(
        "char.sp", cell=cellm.name, related=arc.related, pin=arc.pin, corner=corner.name,
        kind=kind, input=drive.kind, models=kit.models, process=corner.process,
        temperature=f"{corner.temperature:g}", reltol=RELTOL, subckt=subckt.strip(),
        supplies=supplies, vdd=vdd, side=side,
        dut=netlist.instance("dut", subckt, conn), points="\n".join(blocks))
    rundir.mkdir(parents=True, exist_ok=True)
    path = rundir / "char.sp"
    path.write_text(deck)
    return path, raws, td


def _measure(path: Path, raw: Path, pt: Point, td: float, vdd: float, hdr: Header,
             arc: arcs.Arc, max_load: float, drive: driver.Drive):
    w = spice.read_raw(raw)
    t = w["time"]
    vin, vout, iin = w[f"v({arc.related.lower()})"], w[f"v({arc.pin.lower()})"], w["i(vin)"]
    ramp, half, _ = _window(pt.slew, pt.load, max_load, drive)
    what = f"{path} point slew={pt.slew:.3g} load={pt.load:.3g}"
    # Sense from the waveform itself: where does the output go on a rising input?
    v0 = float(np.interp(td, t, vout))
    v1 = float(np.interp(td + half, t, vout))
    if abs(v1 - v0) < 0.5 * vdd:
        raise measure.MeasureError(f"{what}: output does not switch on the input edge")
    sense = "negative_unate" if v1 < v0 else "positive_unate"
    neg = sense == "negative_unate"
    measure.settled(vout, t, td + half, 0.0 if neg else vdd, vdd, SETTLE, what)
    measure.settled(vout, t, td + 2 * half, vdd if neg else 0.0, vdd, SETTLE, what)
    # Rising input edge, then falling input edge.
    d_a, s_a = measure.edge(t, vin, vout, vdd, True, not neg, hdr, td * 0.5, what)
    d_b, s_b = measure.edge(t, vin, vout, vdd, False, neg, hdr, td + half - ramp * 0.01, what)
    # Charge drawn from the input source from each edge's start to the input
    # threshold (CAP_SLEW); i(vin) flows into the source's + terminal, so
    # charge into the pin is its negative.
    f_r, f_f = hdr.input_threshold_pct_rise / 100, hdr.input_threshold_pct_fall / 100
    t_r = measure.crossing(t, vin, vdd * f_r, True, td * 0.5, what + " input")
    t_f = measure.crossing(t, vin, vdd * f_f, False, td + half - ramp * 0.01, what + " input")
    q_r = -measure.charge(t, iin, td, t_r)
    q_f = measure.charge(t, iin, td + half, t_f)
    if q_r <= 0 or q_f <= 0:
        raise measure.MeasureError(f"{what}: input charge of the wrong sign ({q_r:g}, {q_f:g})")
    if neg:   # rising input -> output falls
        rise, rtr, fall, ftr = d_b, s_b, d_a, s_a
    else:
        rise, rtr, fall, ftr = d_a, s_a, d_b, s_b
    return rise, fall, rtr, ftr, q_r / (vdd * f_r), q_f / (vdd * (1 - f_f)), sense


class _Job:
    """One arc's points at one corner, run as chunks of at most CHUNK points."""

    def __init__(self, cell: arcs.Cell, arc: arcs.Arc, corner: str, kind: str,
                 subckt: str, pts: list[Point], drive: driver.Drive):
        self.cell, self.arc, self.corner, self.kind = cell, arc, corner, kind
        self.subckt, self.pts, self.drive = subckt, pts, drive
        self.rows: dict[int, tuple] = {}

    def chunks(self) -> list[list[int]]:
        """Consecutive runs of equal size, at most CHUNK points each."""
        n = -(-len(self.pts) // CHUNK)
        return [a.tolist() for a in np.array_split(np.arange(len(self.pts)), n)]

    @property
    def label(self) -> str:
        return f"{self.cell.short} {self.arc.name} {self.corner}"

    def cost(self, points: int) -> float:
        """Relative cost of a chunk: its points times the netlist's element
        count (the RC-extracted cells cost about ten times a C-only one per
        time point, tools.md)."""
        return points * sum(1 for ln in self.subckt.splitlines() if ln[:1] in "XRC")

    def result(self) -> Result:
        rows = [self.rows[i] for i in range(len(self.pts))]
        senses = {r[6] for r in rows}
        if len(senses) != 1:
            raise measure.MeasureError(f"{self.label}: sense differs between points: {senses}")
        col = lambda j: np.array([r[j] for r in rows])
        return Result(self.pts, col(0), col(1), col(2), col(3), col(4), col(5), senses.pop())


LONGEST_FIRST = True       # agwire.char.bench measures it off and on


class _Account:
    """ngspice's own analysis time (its `rusage totalanalysistime`, one line
    per process) and the points measured, summed over a run's processes."""

    def __init__(self):
        self.reset()

    def reset(self) -> None:
        self.analysis, self.points, self.processes = 0.0, 0, 0

    def add(self, log: str, points: int) -> None:
        import re
        m = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
        if m:
            self.analysis += float(m[-1])
        self.points += points
        self.processes += 1


ACCOUNT = _Account()


# Fault injection for tests/test_bad_input.py: AGWIRE_KILL_AFTER_POINTS=N kills
# this process (SIGKILL, no clean-up) once N points have been measured: a run
# interrupted at a seeded point, a count of points, never a time.
_points_done = 0


def _kill_point(n: int) -> None:
    global _points_done
    _points_done += n
    limit = os.environ.get("AGWIRE_KILL_AFTER_POINTS")
    if limit and _points_done >= int(limit):
        import signal
        os.kill(os.getpid(), signal.SIGKILL)


def pool(tasks: list) -> list:
    """Run callables on a pool of `workers()` threads (each one ngspice at a
    time); results in the order given; the first failure is raised."""
    if not tasks:
        return []
    with ThreadPoolExecutor(min(workers(), len(tasks))) as ex:
        futs = [ex.submit(t) for t in tasks]
        return [f.result() for f in futs]


def _run(kit: Kit, jobs: list[_Job], workdir: Path | None, progress) -> list[Result]:
    hdr = kit.header()
    t0 = time.monotonic()
    lock = threading.Lock()
    with tempfile.TemporaryDirectory(prefix="agwire-char-", dir=workdir) as tmp:
        def task(j: int, c: int, idx: list[int]):
            def run():
                job = jobs[j]
                cor = Corner.parse(job.corner)
                rundir = Path(tmp) / f"j{j}c{c}"
                deck, raws, td = _deck(kit, job.cell, job.arc, cor, job.kind, job.subckt,
                                       [job.pts[i] for i in idx], rundir, job.drive)
                try:
                    log = spice.run(deck, rundir, raws, kit.combined)
                    rows = {i: _measure(deck, rundir / r, job.pts[i], td, cor.voltage, hdr,
                                        job.arc, job.cell.max_load, job.drive)
                            for i, r in zip(idx, raws)}
                except (spice.SpiceError, measure.MeasureError) as e:
                    # the cell, arc and corner first: the deck and point follow
                    raise type(e)(f"{job.label}: {e}") from None
                with lock:
                    job.rows.update(rows)
                    ACCOUNT.add(log, len(rows))
                    _kill_point(len(rows))
                    if progress:
                        progress(f"{job.label}: {len(job.rows)}/{len(job.pts)} points, "
                                 f"{time.monotonic() - t0:.1f} s")
            return run

        tasks = [(job.cost(len(idx)), task(j, c, idx)) for j, job in enumerate(jobs)
                 for c, idx in enumerate(job.chunks())]
        if LONGEST_FIRST:
            # the costliest chunks first, so that no long one is left to run
            # alone at the end (the pool's order does not change any result)
            tasks.sort(key=lambda ct: -ct[0])
        pool([t for _, t in tasks])
    return [job.result() for job in jobs]


def _subckt(kit: Kit, cell: arcs.Cell, kind: str, subckt: str | None) -> str:
    return subckt or netlist.get(kit, cell.name, kind)


def simulate(kit: Kit, cell: str, corner: str, kind: str, pts: list[Point],
             drive: driver.Drive, subckt: str | None = None, related: str | None = None,
             workdir: Path | None = None, progress=None) -> Result:
    """Run every point of one arc (the first, or the one from `related`)
    through ngspice and measure it, with the input edges of `drive`.

    `subckt` overrides the netlist (planted faults); otherwise it is the kit
    cell's `kind` netlist ('extracted' or 'plain').
    """
    cellm = arcs.cell(cell)
    arc = cellm.arc(related) if related else cellm.arcs[0]
    job = _Job(cellm, arc, corner, kind, _subckt(kit, cellm, kind, subckt), pts, drive)
    return _run(kit, [job], workdir, progress)[0]


def grid_points(slews, loads_) -> list[Point]:
    return [Point(s, c) for s in slews for c in loads_]


def drives(kit: Kit, corners, input: str = "driver", workdir: Path | None = None
           ) -> dict[str, driver.Drive]:
    """The input edges of `input` kind at each corner (one pool task each)."""
    corners = list(dict.fromkeys(corners))
    got = pool([(lambda c=c: driver.make(input, kit, c, SLEWS, workdir)) for c in corners])
    return dict(zip(corners, got))


def characterise_many(kit: Kit, todo: list[tuple[str, str]], kind: str = "extracted",
                      subckt: dict[str, str] | None = None, workdir: Path | None = None,
                      progress=None, input: str = "driver",
                      drive: dict[str, driver.Drive] | None = None) -> list[CellChar]:
    """Every arc of every (cell, corner) in `todo`, in one worker pool, and
    each cell's DC states (truth table and leakage).

    The input edges are `input`'s ("driver" or "ramp"), made at each corner
    first, unless `drive` gives them by corner.  `subckt` maps a cell name
    to a netlist that overrides the kit's (planted faults).  Each arc's
    stated timing_sense must be the one simulated, and the stated function
    the DC truth table; otherwise nothing is returned.
    """
    from . import dc

    for c in {cor for _, cor in todo}:
        kit.check_corner(c)
    subckt = subckt or {}
    drive = drive or drives(kit, [c for _, c in todo], input, workdir)
    cells = [arcs.cell(c) for c, _ in todo]
    # one netlist per cell, however many corners ask for it
    names = list(dict.fromkeys(c.name for c in cells))
    subs = dict(zip(names, pool([
        (lambda n=n: _subckt(kit, arcs.cell(n), kind, subckt.get(n))) for n in names])))
    out, jobs = [], []
    for cellm, (_, corner) in zip(cells, todo):
        cc = CellChar(cellm, corner, SLEWS, loads(cellm, corner), drive[corner])
        pts = grid_points(cc.slews, cc.loads) + [Point(CAP_SLEW, CAP_LOAD)]
        jobs += [_Job(cellm, arc, corner, kind, subs[cellm.name], pts, cc.drive)
                 for arc in cellm.arcs]
        out.append(cc)
    states = pool([(lambda c=c, cor=cor: dc.operating_points(kit, c, cor, subs[c.name], workdir))
                   for c, (_, cor) in zip(cells, todo)])
    results = iter(_run(kit, jobs, workdir, progress))
    n = len(SLEWS) * N_LOADS
    for cc, st in zip(out, states):
        dc.check_function(cc.cell, st)
        cc.dc = st
        for arc in cc.cell.arcs:
            res = next(results)
            if res.sense != arc.timing_sense:
                raise measure.MeasureError(
                    f"{cc.cell.short} {arc.name} at {cc.corner}: the function "
                    f"{cc.cell.function!r} gives {arc.timing_sense}, simulated {res.sense}")
            cc.arcs[arc.related] = ArcChar(arc, res.take(slice(0, n)), res.take(slice(n, None)))
    return out


def characterise(kit: Kit, cell: str, corner: str, kind: str = "extracted",
                 subckt: str | None = None, workdir: Path | None = None,
                 progress=None, input: str = "driver",
                 drive: dict[str, driver.Drive] | None = None) -> CellChar:
    """One cell at one corner (see characterise_many)."""
    sub = {arcs.cell(cell).name: subckt} if subckt else None
    return characterise_many(kit, [(cell, corner)], kind, sub, workdir, progress,
                             input, drive)[0]
