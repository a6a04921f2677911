"""Independent reference simulations: what every Liberty value is checked against.

Nothing here shares the characterisation's code path: the decks are
ref_*.sp (not char.sp, char_point.sp or dc_states.sp), the window and time
step are sized here (not tables._window), and every number is measured by
ngspice's own `meas` in the control loop and read from its log (not by
measure.py, tables._measure or dc.operating_points).  Python never reads a
waveform: it picks, by the measured direction of each output edge, which of
ngspice's numbers is which Liberty value, and sums supply currents.

Each input edge runs in a transient of its own, from the operating point of
the state before it: the settled cell, as a Liberty entry states it, with no
earlier edge in the run (an edge a few hundred picoseconds after the opposite
one finds the isolation cells still settling: tests/test_history.py).

The input edges are the ones the Liberty file under test says its tables
were made with (its normalized_driver_waveform, read by liberty.read_drive):
the reference builds its PWL source from the waveform's raw table with its
own lookup (_edge), not with driver.Drive.points, so that a fault in the
characterisation's builder cannot hide; a file whose waveform is not the one
its tables were made with fails the held-out check.

A measurement that fails or is missing is an error naming the deck and the
point; there are no defaults.
"""
from __future__ import annotations

import math
import re
import tempfile
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import dc, netlist, spice, tables
from .. import arcs
from ..decks import render
from .driver import Drive, Waveform
from .kit import Corner, Header, Kit

RELTOL = 1e-4         # delays to well under 1 % (ngspice's default 1e-3 is not)
SETTLE = 0.02         # output within 2 % of its rail before the next edge
CHUNK = 60            # points per ngspice process at most
MIN_PER_PROC = 4      # a point costs 0.5-4 s here (long windows, fine steps),
                      # model loading ~5 s: a process pays from a few points on

# Window and step, sized from the cell's own max_load (arcs.CELLS): there its
# slowest 20-80 % output transition is MAX_TRANSITION, and an RC edge takes
# ln(4) time constants between 20 and 80 %, so tau(load) scales from it.
MAX_TRANSITION = 1.5e-9
LEAD = 0.1e-9         # quiet time before each input edge
HOLD_MIN = 0.3e-9     # after each edge: covers a two-stage cell's internal delay
HOLD_TAUS = 10        # and this many estimated output time constants, so that
                      # the output ends at the rail (e^-10), not merely within
                      # the 2 % the settle check asks; a corner 2.5x slower
                      # than the estimate still passes that check
EDGE_MIN = 10e-12     # the fastest output edge any of these cells makes
FAST = 0.25           # a cell's strong edge can be 4x faster than its slowest
                      # (isobufsrc_1 falls in 0.35 ns where it rises in 1.5 ns)
STEPS_PER_EDGE = 20   # max time step: this fraction of the fastest output
                      # edge.  ngspice's own step control at reltol 1e-4 is
                      # not enough: against a run at 200 steps and reltol 1e-5
                      # (isobufsrc_1/_8, clkinvkapwr_2, 10 points), 20 steps
                      # are off by up to 1.1e-3, and leaving the input ramp out
                      # of the step (its corners are breakpoints) costs 1e-3 on
                      # delays at fast slews: 2e-3 in all, 25x inside the 5 %
                      # the reference judges, at a fifth of the time of 50
                      # steps on the ramp (whose 0.3 ps steps at 10 ps slews
                      # ran through whole heavy-load windows).  With driver
                      # edges (PWL corners, all breakpoints): worst 2.1e-3 over
                      # 10 seeded points of every arc at both corners (99th
                      # percentile 1.2e-3), against the same finer run.
CHARGE_STEPS_PER_EDGE = 160   # pin capacitance integrates the input current
                      # from the edge's start to the input threshold: the step
                      # is this fraction of that time.  At 20 steps (over a
                      # whole ramp) isobufsrc_1's fall charge was 0.24 % off a
                      # 8x finer run.  At 160, driver edges: worst 2.7e-4 over
                      # every pin at both corners against 8x finer steps at
                      # reltol 1e-5 (plain netlists, CAP_SLEW, CAP_LOAD)
# The PWL as applied: ngspice's own time from an edge's start to the input
# threshold (meas TRIG AT= .. TARG) must be the reference's PWL's, to this
# fraction.  The PWL is linear between its corners, which are breakpoints,
# so only ngspice's time grid near a corner remains: measured worst 9.4e-5
# (4e-16 s on a 5 ps falling edge 11 ns into its run).  Otherwise the source
# is not the waveform (an alter that did not take), and the charge integral,
# which ends there, would be over the wrong interval.
PWL_MATCH = 1e-3

# Leakage: the first point of a DC sweep of one supply, down from the corner's
# voltage, which ngspice solves from scratch; the second point is there only
# because meas cannot FIND at a sweep's last point.  Not the alternatives,
# which fail at dc.py's numerics (measured):
# - a static .tran: "timestep too small" on an input source's branch current
#   (isobufsrc_8, !A&SLEEP, tt_085C_1v60, at 10 ns and 1 ns steps);
# - a sweep up from 0 V: each point's Newton starts within reltol of its
#   answer and stops there, leaving 1.5e-14 A of KCL error on the output
#   (clkinvkapwr_2, !A, tt_025C_1v80: +50 % leakage);
# - supplies fed from one master source through 0 V ammeters: gmin and source
#   stepping fail, ngspice falls back to its "transient op" and lands on a
#   false solution (isobufsrc_8, !A&SLEEP, tt_025C_1v80: -612 nW).  So a
#   state that needed that fallback is an error here.
LEAK_STEP = 1e-3       # of the corner's voltage
_FALLBACK = re.compile(r"Transient op started", re.I)


# Every reference run in this Python process takes a slot first, so that callers
# who run many references in their own pools (tables.pool of transient calls)
# still never have more ngspice processes at once than tables.workers().
_SLOTS = threading.BoundedSemaphore(tables.workers())


class ReferenceError(RuntimeError):
    """A reference run or measurement that cannot be used."""


@dataclass
class RefPoints:
    """One arc at many (slew, load) points, SI units, in the order given."""
    points: list
    cell_rise: np.ndarray
    cell_fall: np.ndarray
    rise_transition: np.ndarray
    fall_transition: np.ndarray
    sense: str            # of the output's direction on a rising input, measured
    # internal energy [J] by the output's edge, when leakage was given
    rise_power: np.ndarray | None = None
    fall_power: np.ndarray | None = None

    def take(self, sl: slice) -> "RefPoints":
        """The points of `sl`, with their values."""
        cut = lambda v: None if v is None else v[sl]  # noqa: E731
        return RefPoints(self.points[sl], *(cut(getattr(self, n)) for n in
                                            ("cell_rise", "cell_fall", "rise_transition",
                                             "fall_transition")),
                         self.sense, cut(self.rise_power), cut(self.fall_power))


@dataclass
class RefHidden:
    """An input pin's edges in a state meant to hold the output, per point:
    internal energy [J] by the input's edge, and whether the output held."""
    points: list
    rise_power: np.ndarray
    fall_power: np.ndarray
    held: np.ndarray


# -- decks ---------------------------------------------------------------------

def _supplies(cell: arcs.Cell, vdd: float) -> str:
    return "\n".join(f"Vref_sup_{p} {p} 0 {vdd}" for p in cell.power)


def _edge(w: Waveform, slew: float) -> np.ndarray:
    """Times [s] from the edge's start at which w's fractions are reached, for
    a Liberty slew: Liberty's lookup in index_1, linear in slew between two
    rows (column by column); outside the index the end row is stretched in
    proportion to the slew (a shape, not a trend)."""
    s = np.asarray(w.slews, dtype=float)
    rows = np.asarray(w.times, dtype=float)
    if slew < s[0]:
        return rows[0] * (slew / s[0])
    if slew > s[-1]:
        return rows[-1] * (slew / s[-1])
    return np.array([np.interp(slew, s, col) for col in rows.T])


def _edges(drive: Drive, slew: float) -> dict:
    """The rising and falling input edges at `slew`: each (times from the
    edge's start, fractions of the swing completed).  A table that does not
    run from rail to rail, or whose times do not start at 0 and grow, makes
    no PWL: an error naming the waveform."""
    out = {}
    for key, w in (("rise", drive.rise), ("fall", drive.fall)):
        fr = np.asarray(w.fractions, dtype=float)
        t = _edge(w, slew)
        bad = ("fractions do not run from 0 to 1" if fr[0] != 0 or fr[-1] != 1
               else "fractions do not grow" if np.any(np.diff(fr) <= 0)
               else "times do not start at 0" if t[0] != 0
               else "times do not grow" if np.any(np.diff(t) <= 0) else "")
        if bad:
            raise ReferenceError(f"{key} waveform {w.name!r} at slew {slew:.4g} s: {bad}")
        out[key] = (t, fr)
    return out


def _timing(cell: arcs.Cell, slew: float, load: float, edges: dict, lv: dict,
            vdd: float, on_edge: bool = False) -> dict[str, float]:
    (rt, rfr), (ft, ffr) = edges["rise"], edges["fall"]
    tr, tf = rt[-1], ft[-1]
    # time from each edge's start to the input threshold, on the PWL itself
    # (linear between its corners): where the pin-capacitance charge ends
    xr = float(np.interp(lv["in_rise"] / vdd, rfr, rt))
    xf = float(np.interp(1 - lv["in_fall"] / vdd, ffr, ft))
    tau = MAX_TRANSITION / math.log(4) * load / cell.max_load
    hold = HOLD_MIN + HOLD_TAUS * tau
    edge = EDGE_MIN + FAST * math.log(4) * tau
    steps = STEPS_PER_EDGE
    if on_edge:     # a charge integral over the input edge: resolve it too
        edge, steps = min(edge, xr, xf), CHARGE_STEPS_PER_EDGE
    # each edge in its own transient, LEAD after its start
    t_rise = t_fall = LEAD
    t_end_a, t_end_b = t_rise + tr + hold, t_fall + tf + hold
    # ngspice's meas cannot FIND at the run's very last time point ("out of
    # interval", measured), so each run goes a little past its window's end.
    return dict(tr=tr, tf=tf, hold=hold, t_rise=t_rise, t_rise_x=t_rise + xr,
                t_rise_end=t_rise + tr, t_fall=t_fall, t_fall_x=t_fall + xf,
                t_fall_end=t_fall + tf, t_end_a=t_end_a, t_end_b=t_end_b,
                tstop_a=t_end_a + 0.01 * hold, tstop_b=t_end_b + 0.01 * hold,
                tmax=edge / steps)


def _pwl(edges: dict, tm: dict, vdd: float, rising: bool) -> str:
    """The input source's PWL for one edge: at its starting rail from 0 (the
    transient's operating point), the edge from its start (v = vdd x rising,
    vdd (1 - x) falling), then at the other rail."""
    t, fr = edges["rise" if rising else "fall"]
    t0 = tm["t_rise" if rising else "t_fall"]
    lv = (lambda x: vdd * x) if rising else (lambda x: vdd * (1 - x))
    pts = [(0.0, lv(0.0))] + [(t0 + ti, lv(x)) for ti, x in zip(t, fr)]
    return " ".join(f"{_g(ti)} {_g(v)}" for ti, v in pts)


def _levels(hdr: Header, vdd: float) -> dict[str, float]:
    pct = lambda k: vdd * getattr(hdr, k) / 100
    return dict(in_rise=pct("input_threshold_pct_rise"), in_fall=pct("input_threshold_pct_fall"),
                out_rise=pct("output_threshold_pct_rise"),
                out_fall=pct("output_threshold_pct_fall"),
                lo_rise=pct("slew_lower_threshold_pct_rise"),
                hi_rise=pct("slew_upper_threshold_pct_rise"),
                lo_fall=pct("slew_lower_threshold_pct_fall"),
                hi_fall=pct("slew_upper_threshold_pct_fall"))


def _g(x: float) -> str:
    return f"{x:.9g}"


def _energy_meas(cell: arcs.Cell, n: int, tm: dict, e: str) -> str:
    """Each supply's charge over edge `e`'s window ("a" rising, "b" falling):
    from the edge's start to its window's end."""
    t0, t1 = (tm["t_rise"], tm["t_end_a"]) if e == "a" else (tm["t_fall"], tm["t_end_b"])
    return "\n".join(
        f"meas tran p{n}_e{e}_{p.lower()} INTEG i(vref_sup_{p.lower()}) FROM={_g(t0)} TO={_g(t1)}"
        for p in cell.power)


def _tran_deck(kit: Kit, cell: arcs.Cell, arc, cor: Corner, subckt: str,
               pts: list, hdr: Header, drive: Drive, on_edge: bool) -> tuple[str, list]:
    """The deck's text and each point's timing (the PWL's threshold times).
    `arc` is an arcs.Arc, or an arcs.Hidden (the output held: no timing)."""
    hidden = isinstance(arc, arcs.Hidden)
    vdd = cor.voltage
    levels = _levels(hdr, vdd)
    lv = {k: _g(v) for k, v in levels.items()}
    blocks, timings = [], []
    for n, pt in enumerate(pts):
        edges = _edges(drive, pt.slew)
        tm = _timing(cell, pt.slew, pt.load, edges, levels, vdd, on_edge)
        timings.append(tm)
        if hidden:
            blocks.append(render(
                "ref_hidden_point.sp", n=n, slew=_g(pt.slew), load=_g(pt.load),
                pin=arc.pin.lower(), pwl_a=_pwl(edges, tm, vdd, True),
                pwl_b=_pwl(edges, tm, vdd, False), energy_a=_energy_meas(cell, n, tm, "a"),
                energy_b=_energy_meas(cell, n, tm, "b"),
                **{k: _g(tm[k]) for k in ("t_rise", "t_fall", "t_end_a", "t_end_b", "tstop_a",
                                          "tstop_b", "tmax")}))
            continue
        blocks.append(render(
            "ref_point.sp", n=n, slew=_g(pt.slew), load=_g(pt.load),
            related=arc.related.lower(), pin=arc.pin.lower(), pwl_a=_pwl(edges, tm, vdd, True),
            pwl_b=_pwl(edges, tm, vdd, False), energy_a=_energy_meas(cell, n, tm, "a"),
            energy_b=_energy_meas(cell, n, tm, "b"),
            **{k: _g(tm[k]) for k in ("t_rise", "t_rise_x", "t_rise_end", "t_fall",
                                      "t_fall_x", "t_fall_end", "t_end_a", "t_end_b",
                                      "tstop_a", "tstop_b", "tmax")},
            **lv))
    side = "\n".join(f"Vref_side_{p} {p} 0 {vdd if v else 0}" for p, v in arc.side)
    return render(
        "ref_tran.sp", cell=cell.name, related=arc.related, pin=arc.pin, corner=cor.name,
        models=kit.models, process=cor.process, temperature=f"{cor.temperature:g}",
        reltol=RELTOL, subckt=subckt.strip(), supplies=_supplies(cell, vdd), vdd=vdd,
        side=side, input=drive.kind,
        dut=netlist.instance("ref", subckt, netlist.connections(subckt, cell.ground)),
        points="\n".join(blocks)), timings


# -- running and reading meas results -----------------------------------------

# a meas result line: its name, and the whole token after "=" (judged as a
# number by _results, so that a garbled value is not read by its first digits)
_RESULT = re.compile(r"^\s*([a-z]\d+_\w+)\s*=\s*(\S+)", re.M)
_FAILED = re.compile(r"^\s*meas\s+(?:tran|dc)\s+([a-z]\d+_\w+)\b.*failed", re.M | re.I)
_MARK = re.compile(r"^@@ref (point|state) (\d+)", re.M)


def _run(deck_text: str, rundir: Path, name: str, kit: Kit, what) -> str:
    """Run one deck; a failed run names the point it was at (`what(n)`)."""
    rundir.mkdir(parents=True, exist_ok=True)
    deck = rundir / name
    deck.write_text(deck_text)
    try:
        with _SLOTS:
            return spice.run(deck, rundir, [], kit.combined)
    except spice.SpiceError as e:
        log = rundir / (deck.stem + ".log")
        marks = _MARK.findall(log.read_text(errors="replace")) if log.exists() else []
        at = f" at {what(int(marks[-1][1]))}" if marks else ""
        raise ReferenceError(f"{e}{at}") from None


def _results(log: str, want: list[str], deck: Path, what) -> dict[str, float]:
    """The meas values `want` from a log; any failed or absent one is an error
    naming the deck and the point (`what(name)`)."""
    failed = [m.lower() for m in _FAILED.findall(log)]
    got: dict[str, float] = {}
    for k, v in _RESULT.findall(log):
        k = k.lower()
        if k in got:
            raise ReferenceError(f"deck {deck}: measurement {k} printed twice")
        got[k] = v
    bad = [k for k in want if k in failed or k not in got]
    if bad:
        why = "failed" if bad[0] in failed else "missing from the log"
        raise ReferenceError(f"deck {deck}: measurement {bad[0]} {why} at {what(bad[0])}"
                             + (f" (and {len(bad) - 1} more)" if len(bad) > 1 else ""))
    out = {}
    for k in want:
        try:
            out[k] = float(got[k])
        except ValueError:
            out[k] = math.nan
        if not math.isfinite(out[k]):
            raise ReferenceError(f"deck {deck}: measurement {k} reads {got[k]!r}, not a "
                                 f"finite number, at {what(k)}")
    return out


_POINT_MEAS = ("v_start", "v_mid", "v_before_b", "v_end", "a_dr", "a_df", "a_sr", "a_sf",
               "b_dr", "b_df", "b_sr", "b_sf", "x_a", "x_b", "q_a", "q_b", "qe_a", "qe_b")


def _point_values(m: dict[str, float], n: int, vdd: float, hdr: Header, tm: dict,
                  where: str, cell: arcs.Cell):
    """Liberty's four values, the sense, the two pin capacitances of point n,
    and the two whole-edge charges over VDD."""
    g = lambda k: m[f"p{n}_{k}"]
    # the source is the PWL built here: it crosses the input threshold where
    # the PWL says (the charge integrals end there)
    for e, t0, tx in (("a", tm["t_rise"], tm["t_rise_x"]), ("b", tm["t_fall"], tm["t_fall_x"])):
        if abs(g(f"x_{e}") / (tx - t0) - 1) > PWL_MATCH:
            raise ReferenceError(f"{where}: the input crosses its threshold "
                                 f"{g(f'x_{e}'):.6g} s into edge {e}, its PWL "
                                 f"{tx - t0:.6g} s: the source is not the waveform")
    v0, v1, v1b, v2 = g("v_start"), g("v_mid"), g("v_before_b"), g("v_end")
    if abs(v1 - v0) < 0.5 * vdd:
        raise ReferenceError(f"{where}: output does not switch on the rising input "
                             f"({v0:.4g} V -> {v1:.4g} V)")
    sense = "positive_unate" if v1 > v0 else "negative_unate"
    neg = sense == "negative_unate"
    for t, v, rail in (("before the rising input", v0, vdd if neg else 0.0),
                       ("after the rising input", v1, 0.0 if neg else vdd),
                       ("before the falling input", v1b, 0.0 if neg else vdd),
                       ("after the falling input", v2, vdd if neg else 0.0)):
        if abs(v - rail) > SETTLE * vdd:
            raise ReferenceError(f"{where}: output at {v:.4g} V {t}, not within "
                                 f"{SETTLE:.0%} of {rail:g} V: the window is too short")
    derate = hdr.slew_derate_from_library
    out = {}
    for e, out_rising in (("a", not neg), ("b", neg)):
        d = g(f"{e}_dr") if out_rising else g(f"{e}_df")
        s = g(f"{e}_sr") if out_rising else g(f"{e}_sf")
        # The transition measured for the other direction must be negative:
        # otherwise the edge is not monotonic through the slew thresholds.
        other = g(f"{e}_sf") if out_rising else g(f"{e}_sr")
        if s <= 0 or other >= 0:
            raise ReferenceError(f"{where}: input edge {e} gives output transitions "
                                 f"{s:g} / {other:g} s, not one clean "
                                 f"{'rising' if out_rising else 'falling'} edge")
        # Liberty's transition times the derate is the time between the
        # thresholds (the reference manual's slew_derate_from_library)
        out["rise" if out_rising else "fall"] = (d, s / derate)
    # i(vref_in) is the current into the source's + terminal: charge into the
    # pin is its negative on the rising edge, itself on the falling one.  Each
    # is over the edge's start to the input threshold, so over the swing to it.
    q_rise, q_fall = -g("q_a"), g("q_b")
    if q_rise <= 0 or q_fall <= 0:
        raise ReferenceError(f"{where}: input charge of the wrong sign "
                             f"({q_rise:g}, {q_fall:g} C)")
    lv = _levels(hdr, vdd)
    return (out["rise"], out["fall"], sense, q_rise / lv["in_rise"],
            q_fall / (vdd - lv["in_fall"]), -g("qe_a") / vdd, g("qe_b") / vdd,
            _supply_energy(g, cell, vdd, "ea"), _supply_energy(g, cell, vdd, "eb"),
            tm["t_end_a"] - tm["t_rise"], tm["t_end_b"] - tm["t_fall"])


def _supply_energy(g, cell: arcs.Cell, vdd: float, e: str) -> float:
    """Energy the supplies deliver: i(vref_sup_X) flows into the source's +
    terminal, so a supply delivering energy has a negative integral."""
    return -vdd * sum(g(f"{e}_{p.lower()}") for p in cell.power)


def _hidden_values(m: dict[str, float], n: int, vdd: float, tm: dict, cell: arcs.Cell,
                   hid: arcs.Hidden, where: str):
    """The supplies' energy over each edge's window, the windows, and whether
    the output stayed at its rail before each edge and at the end (a `when`
    that does not hold it is caught by the energies' values, and by this)."""
    g = lambda k: m[f"p{n}_{k}"]
    rail = vdd if cell.value({**dict(hid.side), hid.related: 0}) else 0.0
    held = all(abs(g(k) - rail) <= SETTLE * vdd
               for k in ("v_start", "v_mid", "v_before_b", "v_end"))
    return (_supply_energy(g, cell, vdd, "ea"), _supply_energy(g, cell, vdd, "eb"),
            tm["t_end_a"] - tm["t_rise"], tm["t_end_b"] - tm["t_fall"], held)


def _chunk(kit: Kit, cell: arcs.Cell, arc: arcs.Arc, cor: Corner, subckt: str,
           pts: list, rundir: Path, hdr: Header, drive: Drive, on_edge: bool) -> list[tuple]:
    text, timings = _tran_deck(kit, cell, arc, cor, subckt, pts, hdr, drive, on_edge)
    label = f"{cell.short} {arc.name} {cor.name} ({drive.kind} input)"

    def what(n):
        if isinstance(n, str):
            n = int(re.match(r"p(\d+)_", n).group(1))
        return f"point {n} (slew {pts[n].slew:.4g} s, load {pts[n].load:.4g} F) of {label}"

    log = _run(text, rundir, "ref_tran.sp", kit, what)
    deck = rundir / "ref_tran.sp"
    energy = [f"{e}_{p.lower()}" for p in cell.power for e in ("ea", "eb")]
    if isinstance(arc, arcs.Hidden):
        want = [f"p{n}_{k}" for n in range(len(pts))
                for k in ("v_start", "v_mid", "v_before_b", "v_end", *energy)]
        m = _results(log, want, deck, what)
        return [_hidden_values(m, n, cor.voltage, timings[n], cell, arc,
                               f"deck {deck}: {what(n)}") for n in range(len(pts))]
    want = [f"p{n}_{k}" for n in range(len(pts)) for k in (*_POINT_MEAS, *energy)]
    m = _results(log, want, deck, what)
    return [_point_values(m, n, cor.voltage, hdr, timings[n], f"deck {deck}: {what(n)}", cell)
            for n in range(len(pts))]


def _split(cell: arcs.Cell, points: list, hdr: Header, vdd: float, drive: Drive,
           on_edge: bool = False) -> list[list[int]]:
    """Point indices cut into chunks of at most CHUNK, at least MIN_PER_PROC
    each when there are several, balanced by each point's step count (a fast
    edge into a big load costs 100x a light one): longest first, each to the
    chunk with the least work so far."""
    n = len(points)
    k = max(math.ceil(n / CHUNK), min(tables.workers(), n // MIN_PER_PROC), 1)
    cost = []
    for i, pt in enumerate(points):
        tm = _timing(cell, pt.slew, pt.load, _edges(drive, pt.slew), _levels(hdr, vdd),
                     vdd, on_edge)
        cost.append(((tm["tstop_a"] + tm["tstop_b"]) / tm["tmax"], i))
    chunks: list[list[int]] = [[] for _ in range(k)]
    work = [0.0] * k
    for c, i in sorted(cost, reverse=True):
        j = min((j for j in range(k) if len(chunks[j]) < CHUNK), key=lambda j: work[j])
        chunks[j].append(i)
        work[j] += c
    return [sorted(ch) for ch in chunks if ch]


def _simulate(kit: Kit, cell: arcs.Cell, arc: arcs.Arc, corner: str, subckt: str,
              points: list, drive: Drive, workdir, on_edge: bool = False) -> list[tuple]:
    if not points:
        raise ReferenceError("no points to simulate")
    cor = Corner.parse(corner)
    hdr = kit.header()
    chunks = _split(cell, points, hdr, cor.voltage, drive, on_edge)
    procs = min(tables.workers(), len(chunks))
    rows: dict[int, tuple] = {}
    with tempfile.TemporaryDirectory(prefix="agwire-ref-", dir=workdir) as tmp:
        def task(g: int):
            # Worker g runs chunks g, g+procs, ... one after the other, so that
            # no more than `procs` ngspice processes run at once.
            def run():
                for c in range(g, len(chunks), procs):
                    idx = chunks[c]
                    res = _chunk(kit, cell, arc, cor, subckt, [points[i] for i in idx],
                                 Path(tmp) / f"c{c}", hdr, drive, on_edge)
                    rows.update(zip(idx, res))
            return run
        tables.pool([task(g) for g in range(procs)])
    return [rows[i] for i in range(len(points))]


# -- the API -------------------------------------------------------------------

def _internal(e_supply: float, window: float, leak: float, load: float, vdd: float,
              switching: bool) -> float:
    """The internal energy convention of agwire.char.power, written again
    here: the supplies' energy over the edge's window, less 1/2 C V^2 of the
    load on an edge that switches the output, less the leakage of the state
    after the edge over the window."""
    load_energy = load * vdd ** 2 / 2 if switching else 0.0
    return e_supply - load_energy - window * leak


def _state(cell: arcs.Cell, side, related: str, level: int) -> str:
    st = {**dict(side), related: level}
    return arcs.condition({p: st[p] for p in cell.inputs})


def transient(kit: Kit, cell: arcs.Cell, arc: arcs.Arc, corner: str, subckt: str,
              points, drive: Drive, workdir=None, leak: dict | None = None) -> RefPoints:
    """cell_rise, cell_fall and the transitions of one arc at every point,
    the input driven by `drive`'s edges (the file under test's waveform,
    liberty.read_drive).

    Liberty's rise values belong to the output rising: on a negative_unate arc
    that is the falling input edge.  The sense is measured, and must be the
    same at every point.
    """
    points = list(points)
    rows = _simulate(kit, cell, arc, corner, subckt, points, drive, workdir)
    senses = {r[2] for r in rows}
    if len(senses) != 1:
        raise ReferenceError(f"{cell.short} {arc.name} at {corner}: sense differs "
                             f"between points: {sorted(senses)}")
    col = lambda f: np.array([f(r) for r in rows])
    sense = senses.pop()
    rp = fp = None
    if leak is not None:
        # the output rises on the rising input (window a) unless the arc inverts
        vdd = Corner.parse(corner).voltage
        a_rises = sense == "positive_unate"
        la, lb = (leak[_state(cell, arc.side, arc.related, v)] for v in (1, 0))
        pa = np.array([_internal(r[7], r[9], la, pt.load, vdd, True) for r, pt in zip(rows, points)])
        pb = np.array([_internal(r[8], r[10], lb, pt.load, vdd, True) for r, pt in zip(rows, points)])
        rp, fp = (pa, pb) if a_rises else (pb, pa)
    return RefPoints(points, col(lambda r: r[0][0]), col(lambda r: r[1][0]),
                     col(lambda r: r[0][1]), col(lambda r: r[1][1]), sense, rp, fp)


def hidden(kit: Kit, cell: arcs.Cell, pin: str, when: str, corner: str, subckt: str,
           points, drive: Drive, leak: dict, workdir=None) -> RefHidden:
    """The internal energy of input `pin`'s edges in the state that `when`
    names (read from the file under test), by the input's edge, at every
    point, and whether the output stayed held there."""
    side = arcs.parse_condition(when)
    if set(side) | {pin} != set(cell.inputs) or pin in side:
        raise ReferenceError(f"{cell.short} pin {pin}: when {when!r} does not name the "
                             f"state of its other inputs")
    hid = arcs.Hidden(pin, cell.output, tuple(side.items()))
    points = list(points)
    rows = _simulate(kit, cell, hid, corner, subckt, points, drive, workdir)
    vdd = Corner.parse(corner).voltage
    lr, lf = (leak[_state(cell, hid.side, pin, v)] for v in (1, 0))
    return RefHidden(points,
                     np.array([_internal(r[0], r[2], lr, 0.0, vdd, False) for r in rows]),
                     np.array([_internal(r[1], r[3], lf, 0.0, vdd, False) for r in rows]),
                     np.array([r[4] for r in rows]))


def pin_caps(kit: Kit, cell: arcs.Cell, arc: arcs.Arc, corner: str, subckt: str,
             slew: float, load: float, drive: Drive, workdir=None,
             whole_edge: bool = False) -> tuple[float, float]:
    """(rise, fall) capacitance of arc.related [F]: the charge into the pin
    from the start of the rising / falling input edge (`drive`'s, at `slew`)
    to its crossing of the header's input threshold, over the swing to that
    threshold, with the side inputs at the arc's state and `load` on the
    output.  With `whole_edge`, the charge over the whole edge over VDD (the
    Miller charge of the cell's own output switching included): the kit's
    definition, for comparing with it like for like."""
    row = _simulate(kit, cell, arc, corner, subckt, [tables.Point(slew, load)], drive,
                    workdir, on_edge=True)[0]
    return (row[5], row[6]) if whole_edge else (row[3], row[4])


def leakage(kit: Kit, cell: arcs.Cell, corner: str, subckt: str,
            workdir=None) -> dict[str, float]:
    """{Liberty when: W} for every input state: the power the cell's power
    pins draw at the corner's voltage, read by ngspice's meas from a DC
    sweep's first point.  The inputs' own current is excluded, as their
    drivers pay for it (as in dc.py)."""
    cor = Corner.parse(corner)
    vdd = cor.voltage
    todo = arcs.states(cell.inputs)
    step = vdd * LEAK_STEP
    blocks = []
    for n, st in enumerate(todo):
        meas = "\n".join(render("ref_leak_meas.sp", n=n, sup=p.lower(),
                                src=f"vref_sup_{p.lower()}", vdd=_g(vdd)).strip()
                         for p in cell.power)
        blocks.append(render(
            "ref_leak_state.sp", n=n, when=arcs.condition(st),
            alters="\n".join(f"alter vref_in_{p.lower()} dc = {vdd if v else 0}"
                             for p, v in st.items()),
            sweep=f"vref_sup_{cell.power[0].lower()}", vdd=_g(vdd), vstop=_g(vdd - step),
            vstep=_g(-step), out=cell.output.lower(), meas=meas))
    # The same numerics as dc.operating_points (its gmin, abstol, reltol, itl1):
    # leakage is picoamperes, so the defaults would be as large as the answer,
    # and the two methods must differ only in method, not in tolerance.
    text = render(
        "ref_leak.sp", cell=cell.name, corner=cor.name, n=len(todo), models=kit.models,
        process=cor.process, temperature=f"{cor.temperature:g}", reltol=dc.RELTOL,
        abstol=dc.ABSTOL, gmin=dc.GMIN, itl1=dc.ITL1, subckt=subckt.strip(),
        supplies=_supplies(cell, vdd),
        inputs="\n".join(f"Vref_in_{p} {p} 0 0" for p in cell.inputs),
        dut=netlist.instance("ref", subckt, netlist.connections(subckt, cell.ground)),
        states="\n\n".join(blocks))

    def what(n):
        if isinstance(n, str):
            n = int(re.match(r"s(\d+)_", n).group(1))
        return f"state {n} ({arcs.condition(todo[n])}) of {cell.short} at {corner}"

    with tempfile.TemporaryDirectory(prefix="agwire-refleak-", dir=workdir) as tmp:
        rundir = Path(tmp)
        log = _run(text, rundir, "ref_leak.sp", kit, what)
        deck = rundir / "ref_leak.sp"
        want = [f"s{n}_{k}" for n in range(len(todo))
                for k in ["out"] + [p.lower() for p in cell.power]]
        m = _results(log, want, deck, what)
    # The log cut at each state's marker: what ngspice said while solving it.
    parts = re.split(r"^@@ref state (\d+)\s*$", log, flags=re.M)
    said = {int(k): v for k, v in zip(parts[1::2], parts[2::2])}
    out = {}
    for n, st in enumerate(todo):
        where = f"deck {deck}: {what(n)}"
        if n not in said:
            raise ReferenceError(f"{where}: no marker for it in the log")
        if _FALLBACK.search(said[n]):
            raise ReferenceError(f"{where}: ngspice reached it only by its transient-op "
                                 f"fallback, which lands on false solutions here")
        level = vdd if cell.value(st) else 0.0
        v = m[f"s{n}_out"]
        if abs(v - level) > SETTLE * vdd:
            raise ReferenceError(f"{where}: output at {v:.4g} V, the function "
                                 f"{cell.function!r} gives {level:g} V")
        # i(Vref_sup) flows into the source's + terminal: a supply delivering
        # power has it negative.
        p = -sum(vdd * m[f"s{n}_{q.lower()}"] for q in cell.power)
        if p <= 0:
            raise ReferenceError(f"{where}: the supplies draw {p:.4g} W, not a leakage")
        out[arcs.condition(st)] = p
    return out
