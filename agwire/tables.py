"""NLDM tables of one arc from ngspice: cell_rise, cell_fall, the two
transitions, and the input pin's rise and fall capacitance.

Each (slew, load) point is one `tran` of a linear input ramp up, then down:
the rising input edge gives one output edge, the falling input the other.
Points are split over a worker pool no larger than the cores; each worker has
its own run folder and one ngspice process that loops over its points.
"""
from __future__ import annotations

import os
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import arcs, measure, netlist, spice
from .decks import render
from .kit import Corner, Header, Kit

# The grid.  Slews run from a fast clock edge to the kit header's
# default_max_transition.  Their breakpoints minimise the worst bilinear
# interpolation error over a 41-slew sweep (4 loads, both corners, all four
# tables) of this cell: 0.87 of the held-out bound, where the kit's geometric
# spacing gives 1.77 (light loads at slow slews bend between 0.65 and 1.5 ns).
SLEWS = np.array([0.01, 0.048, 0.13, 0.275, 0.61, 1.06, 1.5]) * 1e-9
# Loads from a bare pin to well past eight fanouts plus wire; geometric,
# because delay is close to linear in load and spans three decades.
LOADS = np.geomspace(0.5e-15, 400e-15, 7)

# Output resistance assumed only to size the simulation window and time step;
# the settle check below turns a wrong guess into an error, not a number.
R_GUESS = 5e3
SETTLE = 0.02         # output within 2 % of its rail before the next edge
RELTOL = 1e-4         # tighter than the default 1e-3: delays to ~0.1 %
CAP_SLEW = 50e-12     # input capacitance: charge over the input ramp, at this slew
CAP_LOAD = 4e-15      # and this load (about one fanout)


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
    cap_rise: np.ndarray     # input pin, from charge on the rising input ramp
    cap_fall: np.ndarray
    sense: str               # measured: negative_unate or positive_unate

    def take(self, sl: slice) -> "Result":
        f = lambda a: a[sl]
        return Result(self.points[sl], f(self.cell_rise), f(self.cell_fall),
                      f(self.rise_transition), f(self.fall_transition),
                      f(self.cap_rise), f(self.cap_fall), self.sense)

    def grid(self, name: str, slews=SLEWS, loads=LOADS) -> np.ndarray:
        return getattr(self, name).reshape(len(slews), len(loads))


def workers() -> int:
    """Worker pool size: the cores this process may run on, or fewer if
    AGWIRE_WORKERS says so; never more ngspice processes than cores."""
    cores = len(os.sched_getaffinity(0))
    n = int(os.environ.get("AGWIRE_WORKERS", cores))
    return max(1, min(n, cores))


def _window(slew: float, load: float, hdr: Header):
    ramp = max(measure.ramp_time(slew, hdr, True), measure.ramp_time(slew, hdr, False))
    out = 10e-12 + R_GUESS * load
    half = ramp + 0.3e-9 + 12 * out
    tmax = max(ramp, out) / 25
    return ramp, half, tmax


def _deck(kit, cellm, arc, corner, kind, subckt, pts, rundir, hdr):
    vdd = corner.voltage
    conn = {p: p for p in netlist.pins(subckt)}
    for p in cellm.ground:
        conn[p] = "0"
    supplies = "\n".join(f"V{p} {p} 0 {vdd}" for p in cellm.power)
    side = "\n".join(f"Vside_{p} {p} 0 {vdd if v else 0}" for p, v in arc.side)
    blocks, raws = [], []
    td = 20e-12
    for n, pt in enumerate(pts):
        ramp, half, tmax = _window(pt.slew, pt.load, hdr)
        raw = f"p{n}.raw"
        raws.append(raw)
        blocks.append(render(
            "char_point.sp", n=n, slew=f"{pt.slew:.6g}", load=f"{pt.load:.6g}", vdd=vdd,
            td=f"{td:.6g}", ramp=f"{ramp:.6g}", pw=f"{half - ramp:.6g}",
            period=f"{4 * half:.6g}", tstep=f"{tmax:.6g}", tstop=f"{td + 2 * half:.6g}",
            tmax=f"{tmax:.6g}", raw=raw, related=arc.related.lower(), pin=arc.pin.lower()))
    deck = render(
        "char.sp", cell=cellm.name, related=arc.related, pin=arc.pin, corner=corner.name,
        kind=kind, models=kit.models, process=corner.process,
        temperature=f"{corner.temperature:g}", reltol=RELTOL, subckt=subckt.strip(),
        supplies=supplies, vdd=vdd, side=side,
        dut=netlist.instance("dut", subckt, conn), points="\n".join(blocks))
    rundir.mkdir(parents=True, exist_ok=True)
    path = rundir / "char.sp"
    path.write_text(deck)
    return path, raws, td


def _measure(path: Path, raw: Path, pt: Point, td: float, vdd: float, hdr: Header,
             arc: arcs.Arc):
    w = spice.read_raw(raw)
    t = w["time"]
    vin, vout, iin = w[f"v({arc.related.lower()})"], w[f"v({arc.pin.lower()})"], w["i(vin)"]
    ramp, half, _ = _window(pt.slew, pt.load, hdr)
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
    # Charge drawn from the input source over each input ramp; i(vin) flows
    # into the source's + terminal, so charge into the pin is its negative.
    q_r = -measure.charge(t, iin, td, td + ramp)
    q_f = measure.charge(t, iin, td + half, td + half + ramp)
    if q_r <= 0 or q_f <= 0:
        raise measure.MeasureError(f"{what}: input charge of the wrong sign ({q_r:g}, {q_f:g})")
    if neg:   # rising input -> output falls
        rise, rtr, fall, ftr = d_b, s_b, d_a, s_a
    else:
        rise, rtr, fall, ftr = d_a, s_a, d_b, s_b
    return rise, fall, rtr, ftr, q_r / vdd, q_f / vdd, sense


def simulate(kit: Kit, cell: str, corner: str, kind: str, pts: list[Point],
             subckt: str | None = None, arc_index: int = 0,
             workdir: Path | None = None) -> Result:
    """Run every point through ngspice and measure it.

    `subckt` overrides the netlist (planted faults); otherwise it is the kit
    cell's `kind` netlist ('extracted' or 'plain').
    """
    cellm = arcs.cell(cell)
    arc = cellm.arcs[arc_index]
    cor = Corner.parse(corner)
    hdr = kit.header()
    sub = subckt or netlist.get(kit, cellm.name, kind)
    nw = min(workers(), len(pts))
    chunks = [list(range(k, len(pts), nw)) for k in range(nw)]

    with tempfile.TemporaryDirectory(prefix="agwire-char-", dir=workdir) as tmp:
        def job(k):
            idx = chunks[k]
            rundir = Path(tmp) / f"w{k}"
            deck, raws, td = _deck(kit, cellm, arc, cor, kind, sub, [pts[i] for i in idx],
                                   rundir, hdr)
            spice.run(deck, rundir, raws, kit.combined)
            return [(i, _measure(deck, rundir / r, pts[i], td, cor.voltage, hdr, arc))
                    for i, r in zip(idx, raws)]

        with ThreadPoolExecutor(nw) as pool:
            done = dict(kv for part in pool.map(job, range(nw)) for kv in part)

    rows = [done[i] for i in range(len(pts))]
    senses = {r[6] for r in rows}
    if len(senses) != 1:
        raise measure.MeasureError(f"{cellm.name} {arc.related}->{arc.pin}: sense differs "
                                   f"between points: {senses}")
    col = lambda j: np.array([r[j] for r in rows])
    return Result(pts, col(0), col(1), col(2), col(3), col(4), col(5), senses.pop())


def characterise(kit: Kit, cell: str, corner: str, kind: str = "extracted",
                 subckt: str | None = None, workdir: Path | None = None):
    """The 7x7 grid plus the input-capacitance point.

    Returns (grid Result, input-capacitance Result).  The arc's stated timing_sense must be
    the one simulated.
    """
    pts = [Point(s, c) for s in SLEWS for c in LOADS] + [Point(CAP_SLEW, CAP_LOAD)]
    res = simulate(kit, cell, corner, kind, pts, subckt=subckt, workdir=workdir)
    arc = arcs.cell(cell).arcs[0]
    if res.sense != arc.timing_sense:
        raise measure.MeasureError(
            f"{cell} {arc.related}->{arc.pin}: stated {arc.timing_sense}, simulated {res.sense}")
    n = len(SLEWS) * len(LOADS)
    return res.take(slice(0, n)), res.take(slice(n, None))
