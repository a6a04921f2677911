"""NLDM tables of a cell's arcs from ngspice: cell_rise, cell_fall, the two
transitions, and each input pin's rise and fall capacitance.

Each (slew, load) point is two `tran`s, one per input edge on the arc's input
(the library's driver waveform or a linear ramp, agwire.char.driver, as a PWL
source), its side inputs held at the arc's state: the rising input edge gives
one output edge, the falling input the other.  Each transient starts from
the operating point of the state before its edge, so each entry is the
settled cell's: an edge measured a few hundred picoseconds after the opposite
one finds a node of the isolation cells still settling (isobufsrc_1 SLEEP->X
cell_rise 3.9 % short at 0.55 ns, still 1 % short at 100 ns;
tests/test_history.py).  Every arc of a cell
at a corner runs in one circuit; its points are cut into chunks of a fixed
size (so that results do not depend on the pool size), the circuit reset
between chunks, and the chunks of every cell and corner asked for share one
worker pool no larger than the cores, one ngspice -b per chunk (RUNNER;
reports/perf.md measures the alternatives).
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

from . import driver, measure, netlist, power, spice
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


def loads(cell: "arcs.Cell", corner: str, max_capacitance: float | None = None,
          kind: str = "driver") -> np.ndarray:
    """The grid's loads at `corner` for a library made with `kind` input
    edges: up to the output's max_capacitance there with those edges,
    measured (agwire.char.limits): given, or the one recorded for the
    committed libraries' corners (arcs.CELLS)."""
    if max_capacitance is None:
        if (corner, kind) not in cell.max_capacitance:
            raise KeyError(f"{cell.short} has no recorded max_capacitance at {corner} with "
                           f"{kind} input edges: "
                           f"`python -m agwire lib --corner {corner}` measures it")
        max_capacitance = cell.max_capacitance[(corner, kind)]
    return MIN_LOAD * (max_capacitance / MIN_LOAD) ** LOAD_STEPS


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
    # Energy [J] the supplies deliver over the window of the rising input
    # edge and of the falling one, and the windows' length [s] (power.py)
    e_in_rise: np.ndarray
    e_in_fall: np.ndarray
    window: np.ndarray

    def take(self, sl: slice) -> "Result":
        f = lambda a: a[sl]
        return Result(self.points[sl], f(self.cell_rise), f(self.cell_fall),
                      f(self.rise_transition), f(self.fall_transition),
                      f(self.cap_rise), f(self.cap_fall), self.sense,
                      f(self.e_in_rise), f(self.e_in_fall), f(self.window))

    def grid(self, name: str, slews, loads) -> np.ndarray:
        return getattr(self, name).reshape(len(slews), len(loads))


@dataclass
class HiddenResult:
    """An input pin's edges with the output held (arcs.Hidden), per point:
    the supplies' energy over each input edge's window [J], its length [s]."""
    points: list[Point]
    e_in_rise: np.ndarray
    e_in_fall: np.ndarray
    window: np.ndarray


@dataclass
class ArcChar:
    """One arc's grid and its input pin's capacitance point; its internal
    energy tables [J] by the output's edge (power.internal)."""
    arc: arcs.Arc
    grid: Result
    cap: Result
    rise_power: np.ndarray | None = None
    fall_power: np.ndarray | None = None


@dataclass
class HiddenChar:
    """An input pin's internal energy [J] per slew, by the input's edge."""
    hidden: arcs.Hidden
    result: HiddenResult
    rise_power: np.ndarray
    fall_power: np.ndarray


@dataclass
class CellChar:
    """Everything measured of one cell at one corner, SI units."""
    cell: arcs.Cell
    corner: str
    slews: np.ndarray
    loads: np.ndarray
    drive: driver.Drive                                       # the input edges
    arcs: dict[str, ArcChar] = field(default_factory=dict)   # by related pin
    hidden: list[HiddenChar] = field(default_factory=list)   # input pins' power
    dc: "object | None" = None                                # dc.States


def workers() -> int:
    """Worker pool size: the cores this process may run on, or fewer if
    AGWIRE_WORKERS says so; never more ngspice processes than cores."""
    cores = len(os.sched_getaffinity(0))
    n = int(os.environ.get("AGWIRE_WORKERS", cores))
    return max(1, min(n, cores))


def _window(slew: float, load: float, max_load: float, drive: driver.Drive,
            stretch: float = 1):
    """(input edge's duration, one input edge's window from its start to the
    end of its transient, the largest time step).  `stretch` lengthens the settling part of the window
    (driver.STRETCH: a chunk made again where an edge missed its rail)."""
    ramp = drive.duration(slew)
    slow = 10e-12 + SLEWS[-1] * load / max_load
    # left to right as at stretch 1, so that its windows are bit for bit the same
    half = ramp + stretch * 0.3e-9 + stretch * SETTLE_TAUS * slow
    tmax = (10e-12 + EDGE_FRACTION * SLEWS[-1] * load / max_load) / 25
    return ramp, half, tmax


TD = 20e-12           # each input edge starts here in its transient


def _circuit(kit, cellm, corner, kind, subckt, drive) -> str:
    """The circuit every arc of `cellm` at `corner` runs in (char_circuit.sp)."""
    vdd = corner.voltage
    conn = netlist.connections(subckt, cellm.ground)
    return render(
        "char_circuit.sp", cell=cellm.name, corner=corner.name, kind=kind, input=drive.kind,
        models=kit.models, process=corner.process, temperature=f"{corner.temperature:g}",
        reltol=RELTOL, subckt=subckt.strip(),
        supplies="\n".join(f"V{p} {p} 0 {vdd}" for p in cellm.power),
        inputs="\n".join(f"Vin_{p} {p} 0 pwl(0 0 1 0)" for p in cellm.inputs),
        dut=netlist.instance("dut", subckt, conn), pin=cellm.output)


def _point(cellm, arc, n: int, pt: "Point", raws: tuple[str, str], vdd: float, drive,
           stretch: float = 1) -> str:
    """One point's lines: the load, then for the arc's rising and its falling
    input edge each, its inputs (the edge from the state before it, the side
    inputs held), a transient and the vectors measured."""
    _, half, tmax = _window(pt.slew, pt.load, cellm.max_load, drive, stretch)
    # a little past the window's end, where the settle check samples (a time
    # step ends at tstop as printed, which may round below td + half)
    tstop = TD + 1.01 * half
    side = dict(arc.side)

    def inputs(rising: bool) -> str:
        waves = {p: driver.pwl_text(drive.edge(pt.slew, TD, vdd, rising)) if p == arc.related
                 else f"0 {vdd if side[p] else 0} {tstop:.6g} {vdd if side[p] else 0}"
                 for p in cellm.inputs}
        return "\n".join(f"alter @vin_{p.lower()}[pwl] = [ {w} ]" for p, w in waves.items())
    return render(
        "char_point.sp", n=n, arc=arc.name, slew=f"{pt.slew:.6g}", load=f"{pt.load:.6g}",
        rise_inputs=inputs(True), fall_inputs=inputs(False),
        tstep=f"{tmax:.6g}", tstop=f"{tstop:.6g}", tmax=f"{tmax:.6g}", raw_rise=raws[0],
        raw_fall=raws[1],
        vectors=" ".join([f"v({arc.related.lower()})", f"v({arc.pin.lower()})",
                          f"i(vin_{arc.related.lower()})"]
                         + [f"i(v{p.lower()})" for p in cellm.power]))


def _sample(t: np.ndarray, v: np.ndarray, at: float, what: str) -> float:
    """A sampled waveform's value at time `at`: linear between the two
    samples around it.  A time outside the record is an error naming `what`
    (np.interp would hold the end sample there)."""
    if not t[0] <= at <= t[-1]:
        raise measure.MeasureError(f"{what}: time {at:.4g} s lies outside the record "
                                   f"{t[0]:.4g}..{t[-1]:.4g} s")
    return float(np.interp(at, t, v))


def _measure(path: Path, raws: tuple[Path, Path], pt: Point, td: float, vdd: float,
             hdr: Header, arc: arcs.Arc, cell: arcs.Cell, drive: driver.Drive,
             stretch: float = 1):
    """A point from its two transients (`raws`: the rising input edge's, the
    falling one's), each from the state before its edge."""
    wr, wf = spice.read_raw(raws[0]), spice.read_raw(raws[1])
    rel = arc.related.lower()
    _, half, _ = _window(pt.slew, pt.load, cell.max_load, drive, stretch)
    what = f"{path} point slew={pt.slew:.3g} load={pt.load:.3g}"
    t, vin, vout = wr["time"], wr[f"v({rel})"], wr[f"v({arc.pin.lower()})"]
    tf, vin_f, vout_f = wf["time"], wf[f"v({rel})"], wf[f"v({arc.pin.lower()})"]
    # Sense from the waveform itself: where does the output go on a rising input?
    v0 = _sample(t, vout, td, what)
    v1 = _sample(t, vout, td + half, what)
    if abs(v1 - v0) < 0.5 * vdd:
        raise measure.WindowError(f"{what}: output does not switch on the input edge "
                                  f"within its window")
    sense = "negative_unate" if v1 < v0 else "positive_unate"
    neg = sense == "negative_unate"
    low, high = (vdd, 0.0) if neg else (0.0, vdd)   # the output with the input low, high
    measure.settled(vout, t, td, low, vdd, SETTLE, what + " (before the rising input)")
    measure.settled(vout, t, td + half, high, vdd, SETTLE, what)
    measure.settled(vout_f, tf, td, high, vdd, SETTLE, what + " (before the falling input)")
    measure.settled(vout_f, tf, td + half, low, vdd, SETTLE, what)
    # Rising input edge, then falling input edge, each in its own transient.
    d_a, s_a = measure.edge(t, vin, vout, vdd, True, not neg, hdr, td * 0.5, what)
    d_b, s_b = measure.edge(tf, vin_f, vout_f, vdd, False, neg, hdr, td * 0.5, what)
    # Charge drawn from the input source from each edge's start to the input
    # threshold (CAP_SLEW); i(vin_<pin>) flows into the source's + terminal, so
    # charge into the pin is its negative.
    f_r, f_f = hdr.input_threshold_pct_rise / 100, hdr.input_threshold_pct_fall / 100
    t_r = measure.crossing(t, vin, vdd * f_r, True, td * 0.5, what + " input")
    t_f = measure.crossing(tf, vin_f, vdd * f_f, False, td * 0.5, what + " input")
    q_r = -measure.charge(t, wr[f"i(vin_{rel})"], td, t_r)
    q_f = measure.charge(tf, wf[f"i(vin_{rel})"], td, t_f)
    if q_r <= 0 or q_f <= 0:
        raise measure.MeasureError(f"{what}: input charge of the wrong sign ({q_r:g}, {q_f:g})")
    if neg:   # rising input -> output falls
        rise, rtr, fall, ftr = d_b, s_b, d_a, s_a
    else:
        rise, rtr, fall, ftr = d_a, s_a, d_b, s_b
    return (rise, fall, rtr, ftr, q_r / (vdd * f_r), q_f / (vdd * (1 - f_f)), sense,
            _energy(wr, cell, vdd, td, half), _energy(wf, cell, vdd, td, half), half)


def _energy(w: dict, cell: arcs.Cell, vdd: float, td: float, half: float) -> float:
    """Energy the power pins' sources deliver over an input edge's window,
    td to td + half.  i(vX) flows into the source's + terminal, so a supply
    delivering energy has it negative."""
    t = w["time"]
    return -vdd * sum(measure.charge(t, w[f"i(v{p.lower()})"], td, td + half)
                      for p in cell.power)


def _measure_hidden(path: Path, raws: tuple[Path, Path], pt: Point, td: float, vdd: float,
                    hid: arcs.Hidden, cell: arcs.Cell, drive: driver.Drive,
                    stretch: float = 1):
    """An input pin's edges that must leave the output held at its rail."""
    ws = [spice.read_raw(r) for r in raws]
    _, half, _ = _window(pt.slew, pt.load, cell.max_load, drive, stretch)
    what = f"{path} point slew={pt.slew:.3g} (output held)"
    rail = vdd if cell.value({**dict(hid.side), hid.related: 0}) else 0.0
    for w in ws:
        for at in (td, td + half):
            measure.settled(w[f"v({hid.pin.lower()})"], w["time"], at, rail, vdd, SETTLE, what)
    return _energy(ws[0], cell, vdd, td, half), _energy(ws[1], cell, vdd, td, half), half


class _Job:
    """One arc's points at one corner."""

    def __init__(self, cell: arcs.Cell, arc: arcs.Arc, corner: str, kind: str,
                 subckt: str, pts: list[Point], drive: driver.Drive):
        self.cell, self.arc, self.corner, self.kind = cell, arc, corner, kind
        self.subckt, self.pts, self.drive = subckt, pts, drive
        self.rows: dict[int, tuple] = {}

    @property
    def label(self) -> str:
        return f"{self.cell.short} {self.arc.name} {self.corner}"

    def result(self) -> "Result | HiddenResult":
        rows = [self.rows[i] for i in range(len(self.pts))]
        col = lambda j: np.array([r[j] for r in rows])
        if isinstance(self.arc, arcs.Hidden):
            return HiddenResult(self.pts, col(0), col(1), col(2))
        senses = {r[6] for r in rows}
        if len(senses) != 1:
            raise measure.MeasureError(f"{self.label}: sense differs between points: {senses}")
        return Result(self.pts, col(0), col(1), col(2), col(3), col(4), col(5), senses.pop(),
                      col(7), col(8), col(9))

    def measure(self, deck: Path, raws: tuple[Path, Path], i: int, vdd: float, hdr: Header,
                stretch: float = 1) -> tuple:
        if isinstance(self.arc, arcs.Hidden):
            return _measure_hidden(deck, raws, self.pts[i], TD, vdd, self.arc, self.cell,
                                   self.drive, stretch)
        return _measure(deck, raws, self.pts[i], TD, vdd, hdr, self.arc, self.cell,
                        self.drive, stretch)


class _Group:
    """Every job of one cell, corner and netlist: one circuit, its points cut
    into chunks."""

    def __init__(self, jobs: list[_Job]):
        self.jobs = jobs
        j = jobs[0]
        self.cell, self.corner, self.kind, self.subckt, self.drive = \
            j.cell, j.corner, j.kind, j.subckt, j.drive
        self.items = [(job, i) for job in jobs for i in range(len(job.pts))]

    def chunks(self) -> list[list[tuple[_Job, int]]]:
        """Consecutive runs of equal size, at most CHUNK points each: a count
        fixed by the points alone, so the same points run together on any
        number of workers."""
        n = -(-len(self.items) // CHUNK)
        return [[self.items[k] for k in a] for a in np.array_split(np.arange(len(self.items)), n)]

    @property
    def label(self) -> str:
        return f"{self.cell.short} {self.corner}"

    def cost(self, points: int) -> float:
        """Relative cost of a chunk: its points times the netlist's element
        count (the RC-extracted cells cost about ten times a C-only one per
        time point, tools.md)."""
        return points * sum(1 for ln in self.subckt.splitlines() if ln[:1] in "XRC")


LONGEST_FIRST = True       # agwire.char.bench measures it off and on

# How chunks reach ngspice (reports/perf.md measures all three):
# "chunk": one ngspice -b per chunk, the costliest first: kept, the fastest
#   by 24-35 % of wall time on 2 workers;
# "batch": one ngspice -b per cell and corner runs all its arcs' chunks (its
#   RC cell's process runs alone at the end);
# "shared": a libngspice worker process per pool thread (agwire.char.ngshared)
#   holds one circuit and takes the next chunk as it frees, one of its own
#   circuit first; it saves model loads but ngspice slows as one process
#   runs on.
# All reset the circuit between chunks: the raw files are the same bytes.
RUNNER = os.environ.get("AGWIRE_RUNNER", "chunk")


class _Account:
    """ngspice's own analysis time (its `rusage totalanalysistime`, one line
    per chunk) and the points measured, summed over a run's processes."""

    def __init__(self):
        self.reset()

    def reset(self) -> None:
        self.analysis, self.points, self.processes, self.loads = 0.0, 0, 0, 0

    def add(self, log: str, points: int, processes: int = 0, loads: int = 0) -> None:
        import re
        m = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
        self.analysis += sum(float(x) for x in m)
        self.points += points
        self.processes += processes
        self.loads += loads


ACCOUNT = _Account()


def pool(tasks: list) -> list:
    """Run callables on a pool of `workers()` threads (each one ngspice at a
    time); results in the order given; the first failure is raised."""
    if not tasks:
        return []
    with ThreadPoolExecutor(min(workers(), len(tasks))) as ex:
        futs = [ex.submit(t) for t in tasks]
        return [f.result() for f in futs]


@dataclass
class _Chunk:
    group: _Group
    c: int                          # its index in the group
    rundir: Path                    # the group's run folder
    items: list                     # (job, point index)
    raws: list[str]                 # two per item: its rising and its falling input edge
    lines: str                      # its control lines (char_chunk.sp)
    text: str                       # the group's circuit (char_circuit.sp)
    stretch: float = 1              # its windows' (driver.STRETCH)

    @property
    def circuit(self) -> Path:
        return self.rundir / "circuit.sp"

    def stretched(self, stretch: float) -> "_Chunk":
        """The same points with windows `stretch` times as long to settle, their
        raw files apart from the first try's."""
        vdd = Corner.parse(self.group.corner).voltage
        raws = [f"c{self.c}s{stretch:g}p{n}{e}.raw" for n in range(len(self.items)) for e in "rf"]
        return _Chunk(self.group, self.c, self.rundir, self.items, raws,
                      _chunk_lines(self.group, self.c, self.items, raws, vdd, stretch),
                      self.text, stretch)


def _groups(jobs: list[_Job]) -> list[_Group]:
    by: dict = {}
    for job in jobs:
        by.setdefault((job.cell.name, job.corner, job.kind, job.subckt, id(job.drive)),
                      []).append(job)
    return [_Group(js) for js in by.values()]


def _chunks(kit: Kit, group: _Group, rundir: Path) -> list[_Chunk]:
    cor = Corner.parse(group.corner)
    rundir.mkdir(parents=True, exist_ok=True)
    circuit = _circuit(kit, group.cell, cor, group.kind, group.subckt, group.drive)
    (rundir / "circuit.sp").write_text(circuit + "\n.end\n")
    out = []
    for c, items in enumerate(group.chunks()):
        raws = [f"c{c}p{n}{e}.raw" for n in range(len(items)) for e in "rf"]
        out.append(_Chunk(group, c, rundir, items, raws,
                          _chunk_lines(group, c, items, raws, cor.voltage), circuit))
    return out


def _chunk_lines(group: _Group, c: int, items, raws, vdd: float, stretch: float = 1) -> str:
    pts = [_point(group.cell, job.arc, n, job.pts[i], raws[2 * n:2 * n + 2], vdd, group.drive,
                  stretch) for n, (job, i) in enumerate(items)]
    return render("char_chunk.sp", c=c, n=len(items), points="\n".join(pts))


def _run(kit: Kit, jobs: list[_Job], workdir: Path | None, progress) -> list[Result]:
    hdr = kit.header()
    t0 = time.monotonic()
    lock = threading.Lock()
    groups = _groups(jobs)
    gcost = {id(g): g.cost(len(g.items)) for g in groups}
    if LONGEST_FIRST:
        # the costliest cells first, so that no long one is left to run alone
        # at the end (the order does not change any result)
        groups.sort(key=lambda g: -gcost[id(g)])

    def measured(ch: _Chunk, log: str, deck: Path, processes: int, loads: int) -> None:
        vdd = Corner.parse(ch.group.corner).voltage
        rows: dict = {}
        try:
            for n, (job, i) in enumerate(ch.items):
                raws = tuple(ch.rundir / r for r in ch.raws[2 * n:2 * n + 2])
                rows.setdefault(id(job), (job, {}))[1][i] = job.measure(
                    deck, raws, i, vdd, hdr, ch.stretch)
        except (spice.SpiceError, measure.MeasureError) as e:
            # the cell, arc and corner first: the deck and point follow
            raise type(e)(f"{job.label}: {e}") from None
        with lock:
            for job, got in rows.values():
                job.rows.update(got)
                if progress:
                    progress(f"{job.label}: {len(job.rows)}/{len(job.pts)} points, "
                             f"{time.monotonic() - t0:.1f} s")
            ACCOUNT.add(log, len(ch.items), processes, loads)

    with tempfile.TemporaryDirectory(prefix="agwire-char-", dir=workdir) as tmp:
        chunks = [_chunks(kit, g, Path(tmp) / f"g{k}") for k, g in enumerate(groups)]
        if RUNNER in ("batch", "chunk"):
            def simulate_chunks(chs: list[_Chunk]) -> tuple[str, Path]:
                name = f"char_c{chs[0].c}" + (f"s{chs[0].stretch:g}" if chs[0].stretch != 1
                                              else "")
                deck = chs[0].rundir / f"{name}.sp"
                deck.write_text(render("char.sp", circuit=chs[0].text,
                                       chunks="\nreset\n".join(ch.lines for ch in chs)))
                try:
                    log = spice.run(deck, chs[0].rundir, [r for ch in chs for r in ch.raws],
                                    kit.combined)
                except spice.SpiceError as e:
                    raise spice.SpiceError(f"{chs[0].group.label}: {e}") from None
                return log, deck

            def longer(ch: _Chunk, err: measure.WindowError) -> None:
                """A chunk with an edge that missed its rail in its window (a
                slow corner): again with each longer window in turn; the last
                error stands."""
                for st in driver.STRETCH[1:]:
                    again = ch.stretched(st)
                    try:
                        return measured(again, *simulate_chunks([again]), 1, 1)
                    except measure.WindowError as e:
                        err = e
                raise err

            def batch(chs: list[_Chunk]):
                def run():
                    log, deck = simulate_chunks(chs)
                    for k, ch in enumerate(chs):     # the process's account once
                        try:
                            measured(ch, log if k == 0 else "", deck, int(k == 0), int(k == 0))
                        except measure.WindowError as e:
                            longer(ch, e)
                return run
            if RUNNER == "batch":
                pool([batch(chs) for chs in chunks])
            else:
                each = [ch for chs in chunks for ch in chs]
                if LONGEST_FIRST:
                    each.sort(key=lambda ch: -ch.group.cost(len(ch.items)))
                pool([batch([ch]) for ch in each])
        elif RUNNER == "shared":
            _shared(kit, [ch for chs in chunks for ch in chs], measured)
        else:
            raise ValueError(f"AGWIRE_RUNNER={RUNNER!r}: not 'shared', 'batch' or 'chunk'")
    return [job.result() for job in jobs]


def _shared(kit: Kit, pending: list[_Chunk], measured) -> None:
    """Chunks on libngspice workers, each taking the next chunk of the
    circuit it holds, else the first pending one."""
    from . import ngshared

    init = spice.spiceinit(kit.combined).splitlines() + ["set rawfmt=binary"]
    lock = threading.Lock()
    failed: list[bool] = []

    def loop(w: ngshared.Worker):
        def run():
            try:
                while True:
                    with lock:
                        if failed or not pending:
                            return
                        ch = next((x for x in pending if str(x.circuit) == w.circuit), pending[0])
                        pending.remove(ch)
                    load = str(ch.circuit) != w.circuit
                    for r in ch.raws:
                        (ch.rundir / r).unlink(missing_ok=True)
                    what = f"{ch.group.label} chunk {ch.c}"
                    try:
                        log = w.run(ch.circuit, ch.rundir,
                                    [ln for ln in ch.lines.splitlines()
                                     if ln.strip() and not ln.startswith("*")], what)
                        spice.judge(log, 0, ch.circuit, ch.rundir, ch.raws, f" (chunk {ch.c})")
                    except spice.SpiceError as e:
                        raise spice.SpiceError(f"{ch.group.label}: {e}") from None
                    measured(ch, log, ch.circuit, int(load), int(load))
            except BaseException:
                failed.append(True)
                raise
            finally:
                w.close()
        return run

    ngshared.library()          # missing: one clear error before any worker starts
    pool([loop(ngshared.Worker(init)) for _ in range(min(workers(), len(pending)))])


def _subckt(kit: Kit, cell: arcs.Cell, kind: str, subckt: str | None) -> str:
    return subckt or netlist.get(kit, cell.name, kind)


def simulate(kit: Kit, cell: str, corner: str, kind: str, pts: list[Point],
             drive: driver.Drive, subckt: str | None = None, related: str | None = None,
             workdir: Path | None = None, progress=None) -> Result:
    """Run every point of one arc (the first, or the one from `related`)
    through ngspice and measure it, with the input edges of `drive`.

    `subckt` is the netlist to simulate where the caller holds it already
    (extracted once for many runs, or a variant measured against the cell's
    own: agwire.char.lod_effect's without sa/sb); otherwise it is the kit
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
    to the netlist to use where the caller holds it already (see simulate);
    other cells get the kit cell's `kind` netlist.  Each arc's
    stated timing_sense must be the one simulated, and the stated function
    the DC truth table; otherwise nothing is returned.
    """
    from . import dc

    kit.check_corners(dict.fromkeys(cor for _, cor in todo))
    subckt = subckt or {}
    drive = drive or drives(kit, [c for _, c in todo], input, workdir)
    cells = [arcs.cell(c) for c, _ in todo]
    caps = _unrecorded_limits(kit, [(c, cor) for c, (_, cor) in zip(cells, todo)], drive,
                              workdir, progress)
    # one netlist per cell, however many corners ask for it
    names = list(dict.fromkeys(c.name for c in cells))
    subs = dict(zip(names, pool([
        (lambda n=n: _subckt(kit, arcs.cell(n), kind, subckt.get(n))) for n in names])))
    out, jobs = [], []
    for cellm, (_, corner) in zip(cells, todo):
        cc = CellChar(cellm, corner, SLEWS,
                      loads(cellm, corner, caps.get((cellm.name, corner)), drive[corner].kind),
                      drive[corner])
        pts = grid_points(cc.slews, cc.loads) + [Point(CAP_SLEW, CAP_LOAD)]
        jobs += [_Job(cellm, arc, corner, kind, subs[cellm.name], pts, cc.drive)
                 for arc in cellm.arcs]
        # input pins' power: every slew, the output held (its load is one fanout)
        jobs += [_Job(cellm, hid, corner, kind, subs[cellm.name],
                      [Point(s, CAP_LOAD) for s in cc.slews], cc.drive)
                 for hid in cellm.hidden]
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
            g = res.take(slice(0, n))
            # the output's rising edge comes from the falling input on an
            # inverting arc
            up, down = ("fall", "rise") if arc.inverting else ("rise", "fall")
            shape = (len(cc.slews), len(cc.loads))
            cc.arcs[arc.related] = ArcChar(arc, g, res.take(slice(n, None)),
                                           _internal(g, st, arc, up, True).reshape(shape),
                                           _internal(g, st, arc, down, True).reshape(shape))
        for hid in cc.cell.hidden:
            res = next(results)
            cc.hidden.append(HiddenChar(hid, res, _internal(res, st, hid, "rise", False),
                                        _internal(res, st, hid, "fall", False)))
    return out


def _unrecorded_limits(kit: Kit, todo: list, drive: dict, workdir: Path | None,
                       progress) -> dict[tuple[str, str], float]:
    """{(cell, corner): max_capacitance [F]} of every (arcs.Cell, corner) in
    `todo` with no limit recorded for its corner and input edges (a corner
    other than the committed libraries'), measured now as
    agwire.char.limits measures it, with the library's own input edges
    there (`drive`): each library's grid ends where its own slowest arc
    reaches max_transition."""
    from . import limits
    missing = list(dict.fromkeys((c.name, cor) for c, cor in todo
                                 if (cor, drive[cor].kind) not in c.max_capacitance))
    if not missing:
        return {}
    got = pool([(lambda c=c, cor=cor: limits.measure(kit, c, cor, drive=drive[cor]))
                for c, cor in missing])
    for (c, cor), v in zip(missing, got):
        if progress:
            progress(f"{arcs.cell(c).short} {cor} max_capacitance {v * 1e15:.1f} fF "
                     f"({drive[cor].kind} input edges, measured)")
    return dict(zip(missing, got))


def _internal(res: "Result | HiddenResult", st, arc, inp: str, switching: bool) -> np.ndarray:
    """Internal energy per point (power.internal) of the edges made by the
    `inp` ("rise" or "fall") edge of arc.related, with the leakage of the
    state after that edge; `switching`: the output switches (its load's
    1/2 C V^2 is the tool's)."""
    leak = st.leak({**dict(arc.side), arc.related: int(inp == "rise")})
    e = getattr(res, f"e_in_{inp}")
    return np.array([power.internal(e[k], res.window[k], leak, pt.load if switching else 0.0,
                                    st.vdd, switching) for k, pt in enumerate(res.points)])


def characterise(kit: Kit, cell: str, corner: str, kind: str = "extracted",
                 subckt: str | None = None, workdir: Path | None = None,
                 progress=None, input: str = "driver",
                 drive: dict[str, driver.Drive] | None = None) -> CellChar:
    """One cell at one corner (see characterise_many)."""
    sub = {arcs.cell(cell).name: subckt} if subckt else None
    return characterise_many(kit, [(cell, corner)], kind, sub, workdir, progress,
                             input, drive)[0]
