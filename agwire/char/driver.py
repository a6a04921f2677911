"""The input edges a library is characterised with, as Liberty's
normalized_driver_waveform states them.

A waveform is a table: for each input slew (index_1, the Liberty transition
at the header's slew thresholds and derate) the time (values) at which the
edge has completed each fraction of its swing (index_2, "normalized_voltage";
for a falling edge the fraction is 1 - v/VDD, so that one table form serves
both directions, as the kit's own "ramp" does).  Between two index_1 rows the
times are interpolated linearly, as Liberty defines it; the fractions hold
the slew thresholds, so an interpolated row has exactly its own slew.

Two kinds:
- "ramp": the linear ramp, 0-100 % in slew * derate / (upper - lower).
- "driver": the edge a real cell makes.  A chain of the project's inverter
  (DRIVER_CELL), every stage loaded by the same capacitor, is run in ngspice
  at the corner; the edge at the fourth stage's output, driven by an edge
  three real stages deep and loaded by the fifth stage's input and the
  capacitor, is the shape.  For each index slew the capacitor that gives
  that slew is found (a sweep, then one run at the interpolated loads), and
  the measured edge is scaled in time by (index slew / its measured slew),
  a correction of a few per cent at most (checked).
"""
from __future__ import annotations

import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, netlist, spice
from .. import arcs
from ..decks import render
from .kit import Corner, Header, Kit

KINDS = ("driver", "ramp")

# The driver: the project's own inverter, in its extracted netlist whatever
# netlist the cells under characterisation use (the waveform belongs to the
# corner, not to the cell it drives).
DRIVER_CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
STAGES = 5            # X0..X4; X0 is driven by a linear ramp
PROBE = 4             # node n4: X3's output.  X1 sees a real edge, X3 one three
                      # stages deep; X4 is X3's receiver (a real pin, not a cap)
# Fractions of the swing the table is written at: fine in the tails, where a
# real edge leaves a ramp (the slow approach to the rail past 80 %).  The
# header's slew thresholds are added to these (waveforms()).
FRACTIONS = (0.0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8,
             0.85, 0.9, 0.95, 0.98, 0.99, 1.0)
# The ends: 0 is the last crossing of END before the edge's middle, 1 the
# first crossing of 1 - END after it.  A real edge approaches its rail
# exponentially and starts with a small kick the wrong way (the driver's
# Miller coupling); both ends are cut at 0.1 % of the swing.
END = 1e-3

# The load sweep: from a bare receiver pin to past the load at which this
# inverter's edge reaches the last slew index at any corner of the kit.  Its
# count fixes the work; the loads for the index slews are interpolated (in
# log slew, log load) between its points, then run once.
SWEEP_LOADS = tuple(float(c) for c in np.geomspace(0.1e-15, 1.0e-12, 17))
RELTOL = 1e-4
STEPS_PER_EDGE = 100  # max time step: this fraction of the edge's time scale
SLEW_MATCH = 0.05     # the run at the interpolated load must give the index
                      # slew to 5 %; the shape is then scaled the rest of the way


class DriverError(RuntimeError):
    """A driver waveform that cannot be made or read."""


@dataclass(frozen=True)
class Waveform:
    """One normalized_driver_waveform: times [s] per (slew, fraction)."""
    name: str
    slews: np.ndarray        # index_1 [s]
    fractions: np.ndarray    # index_2, 0..1 of the swing completed
    times: np.ndarray        # values [s], shape (slews, fractions), rows from 0

    def row(self, slew: float) -> np.ndarray:
        """Times at `slew`: linear between index rows; past either end the
        end row scaled to the slew (a shape, not an extrapolated trend)."""
        s = self.slews
        if slew <= s[0]:
            return self.times[0] * (slew / s[0])
        if slew >= s[-1]:
            return self.times[-1] * (slew / s[-1])
        i = int(np.searchsorted(s, slew)) - 1
        f = (slew - s[i]) / (s[i + 1] - s[i])
        return (1 - f) * self.times[i] + f * self.times[i + 1]

    def duration(self, slew: float) -> float:
        return float(self.row(slew)[-1])


@dataclass(frozen=True)
class Drive:
    """The rising and falling input edges of a library."""
    kind: str                # "driver" or "ramp"
    rise: Waveform
    fall: Waveform
    notes: dict = field(default_factory=dict, compare=False)   # how it was made

    def duration(self, slew: float) -> float:
        """The longer of the two edges at `slew` [s]."""
        return max(self.rise.duration(slew), self.fall.duration(slew))

    def points(self, slew: float, t_rise: float, t_fall: float, vdd: float,
               fall_slew: float | None = None) -> list[tuple[float, float]]:
        """A PWL source's (t, v): low, the rising edge from t_rise, high, the
        falling edge (of `fall_slew`, else `slew`) from t_fall, low."""
        r = self.rise.row(slew)
        f = self.fall.row(slew if fall_slew is None else fall_slew)
        if t_rise <= 0 or t_fall < t_rise + r[-1]:
            raise DriverError(f"edges at {t_rise:g} s and {t_fall:g} s overlap or start at 0")
        pts = [(0.0, 0.0)]
        pts += [(t_rise + t, vdd * x) for t, x in zip(r, self.rise.fractions)]
        pts += [(t_fall + t, vdd * (1 - x)) for t, x in zip(f, self.fall.fractions)]
        return pts

    def edge(self, slew: float, t0: float, vdd: float, rising: bool) -> list[tuple[float, float]]:
        """A PWL source's (t, v) for one edge alone: at its starting rail
        from time 0 (where a transient's operating point is taken), the edge
        from t0, then at the other rail."""
        w = self.rise if rising else self.fall
        if t0 <= 0:
            raise DriverError(f"an edge at {t0:g} s starts at 0")
        lv = (lambda x: vdd * x) if rising else (lambda x: vdd * (1 - x))
        return [(0.0, lv(0.0))] + [(t0 + t, lv(x)) for t, x in zip(w.row(slew), w.fractions)]


def pwl_text(pts: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.9g} {v:.9g}" for t, v in pts)


def _thresholds(hdr: Header, rising: bool) -> tuple[float, float]:
    """The slew thresholds as fractions completed, first-reached first
    (rounded, so that 1 - 0.8 is the table's 0.2)."""
    lo = (hdr.slew_lower_threshold_pct_rise if rising else hdr.slew_lower_threshold_pct_fall) / 100
    hi = (hdr.slew_upper_threshold_pct_rise if rising else hdr.slew_upper_threshold_pct_fall) / 100
    return tuple(round(x, 12) for x in ((lo, hi) if rising else (1 - hi, 1 - lo)))


def fractions(hdr: Header, rising: bool) -> np.ndarray:
    """FRACTIONS and the header's slew thresholds, as fractions completed."""
    return np.array(sorted(set(FRACTIONS) | set(_thresholds(hdr, rising))))


def ramp(hdr: Header, slews) -> Drive:
    """The linear ramp of measure.ramp_time, as a waveform table."""
    slews = np.asarray(slews, dtype=float)
    out = {}
    for rising in (True, False):
        full = np.array([measure.ramp_time(s, hdr, rising) for s in slews])
        fr = np.array([0.0, 0.5, 1.0])
        out[rising] = (fr, full[:, None] * fr[None, :])
    same = (np.array_equal(out[True][0], out[False][0])
            and np.array_equal(out[True][1], out[False][1]))
    names = ("ramp", "ramp") if same else ("ramp_rise", "ramp_fall")
    return Drive("ramp", Waveform(names[0], slews, *out[True]),
                 Waveform(names[1], slews, *out[False]))


# -- the driver waveform from ngspice -------------------------------------------

def _slow(load: float, max_load: float) -> float:
    """The inverter's edge time scale at `load`: its max_load is where its
    slow edge reaches 1.5 ns (arcs.CELLS)."""
    return 10e-12 + 1.5e-9 * load / max_load


# Window lengths tried in turn, as multiples of the one sized from the
# inverter's edge at its max_load (_slow): a corner slower than that sizing
# (the ss models at the low end of the supply range) leaves an edge short of
# its rail within the window, which measure reports, and the run is made
# again longer.  A count, not a time; the first that measures is kept.
STRETCH = (1, 2, 4)


def _deck(kit: Kit, cor: Corner, sub: str, cell: arcs.Cell, loads, ramps, rundir: Path,
          hdr: Header, stretch: float = 1):
    vdd = cor.voltage
    conn = netlist.connections(sub, cell.ground)
    chain = []
    for i in range(STAGES):
        c = dict(conn, A=f"n{i}", Y=f"n{i + 1}")
        chain.append(netlist.instance(f"drv{i}", sub, c))
        chain.append(f"Cdrv{i} n{i + 1} 0 1f")
    blocks, raws, windows = [], [], []
    td = 50e-12
    for n, (c, s) in enumerate(zip(loads, ramps)):
        slow = _slow(c, cell.max_load)
        r = max(measure.ramp_time(s, hdr, True), measure.ramp_time(s, hdr, False))
        # every stage's delay, then ten time scales for the last to settle
        # left to right as at stretch 1, so that its windows are bit for bit the same
        half = r + stretch * 0.3e-9 + stretch * (STAGES + 10) * slow
        tmax = min(slow, s) / STEPS_PER_EDGE
        raw = f"d{n}.raw"
        raws.append(raw)
        windows.append((td, half))
        blocks.append(render(
            "driver_point.sp", n=n, load=f"{c:.6g}",
            alters="\n".join(f"alter cdrv{i} = {c:.6g}" for i in range(STAGES)),
            vdd=vdd, td=f"{td:.6g}", ramp=f"{r:.6g}", pw=f"{half - r:.6g}",
            period=f"{4 * half:.6g}", tmax=f"{tmax:.6g}", tstop=f"{td + 2 * half:.6g}",
            raw=raw, nodes=" ".join(f"v(n{i})" for i in range(STAGES + 1))))
    deck = render(
        "driver.sp", stages=STAGES, cell=cell.name, corner=cor.name, models=kit.models,
        process=cor.process, temperature=f"{cor.temperature:g}", reltol=RELTOL,
        subckt=sub.strip(), supplies="\n".join(f"V{p} {p} 0 {vdd}" for p in cell.power),
        vdd=vdd, chain="\n".join(chain), points="\n".join(blocks))
    rundir.mkdir(parents=True, exist_ok=True)
    path = rundir / "driver.sp"
    path.write_text(deck)
    return path, raws, windows


def _shape(t, v, vdd, rising: bool, t0: float, t1: float, fr: np.ndarray, hdr: Header,
           what: str) -> tuple[np.ndarray, float]:
    """Times of the fractions `fr` of one edge in [t0, t1] of the probe,
    from its start, and its Liberty slew."""
    x = v / vdd if rising else 1 - v / vdd
    sel = (t >= t0) & (t <= t1)
    t, x = t[sel], x[sel]
    measure.settled(x, t, t1, 1.0, 1.0, 0.02, what)
    mid = measure.crossing(t, x, 0.5, True, t0, what)
    # start: the last upward crossing of END before the middle
    before = np.nonzero((x[:-1] < END) & (x[1:] >= END) & (t[1:] <= mid))[0]
    if not len(before):
        raise DriverError(f"{what}: the edge never leaves its rail")
    k = before[-1]
    start = float(t[k] + (END - x[k]) * (t[k + 1] - t[k]) / (x[k + 1] - x[k]))
    times = []
    for f in fr:
        level = min(max(f, END), 1 - END)
        times.append(measure.crossing(t, x, level, True, start, what) - start)
    times = np.array(times)
    if np.any(np.diff(times) <= 0):
        raise DriverError(f"{what}: the edge is not monotonic between its ends")
    a, b = _thresholds(hdr, rising)
    ia, ib = int(np.searchsorted(fr, a)), int(np.searchsorted(fr, b))
    slew = (times[ib] - times[ia]) / hdr.slew_derate_from_library
    return times, slew


def _run(kit, cor, sub, cell, loads, ramps, rundir, hdr, rising_fr, falling_fr):
    """Both probe edges at every load: [(rise times, rise slew, fall times,
    fall slew)], in the first window of STRETCH that holds every edge."""
    for k in STRETCH:
        try:
            return _run_in(kit, cor, sub, cell, loads, ramps, rundir, hdr, rising_fr,
                           falling_fr, k)
        except measure.MeasureError:
            if k == STRETCH[-1]:
                raise


def _run_in(kit, cor, sub, cell, loads, ramps, rundir, hdr, rising_fr, falling_fr, stretch):
    deck, raws, windows = _deck(kit, cor, sub, cell, loads, ramps, rundir, hdr, stretch)
    spice.run(deck, rundir, raws, kit.combined)
    out = []
    for raw, c, (td, half) in zip(raws, loads, windows):
        w = spice.read_raw(rundir / raw)
        t, v = w["time"], w[f"v(n{PROBE})"]
        what = f"{deck} load {c:.4g} F, node n{PROBE}"
        # PROBE stages of inversion from the input: the probe rises on the
        # input's rising edge when PROBE is even
        up_first = PROBE % 2 == 0
        e1 = _shape(t, v, cor.voltage, up_first, td, td + half,
                    rising_fr if up_first else falling_fr, hdr, what)
        e2 = _shape(t, v, cor.voltage, not up_first, td + half, td + 2 * half,
                    falling_fr if up_first else rising_fr, hdr, what)
        rise, fall = (e1, e2) if up_first else (e2, e1)
        out.append((*rise, *fall))
    return out


def _log_log(x: float, xs: np.ndarray, ys: np.ndarray) -> float:
    """y at x from the sweep's points (xs increasing): linear in (log x,
    log y) between the two points around x.  Outside [xs[0], xs[-1]] it is an
    error: np.interp would hold the end value there, a load that gives another
    slew."""
    if not xs[0] <= x <= xs[-1]:
        raise DriverError(f"slew {x:.4g} s lies outside the sweep's {xs[0]:.4g}..{xs[-1]:.4g} s")
    return float(np.exp(np.interp(np.log(x), np.log(xs), np.log(ys))))


def generate(kit: Kit, corner: str, slews, workdir: Path | None = None) -> Drive:
    """The driver waveform at `corner` for every slew of `slews` [s]."""
    cor = Corner.parse(corner)
    hdr = kit.header()
    cell = arcs.cell(DRIVER_CELL)
    sub = netlist.get(kit, DRIVER_CELL, "extracted")
    slews = np.asarray(slews, dtype=float)
    fr = {True: fractions(hdr, True), False: fractions(hdr, False)}
    with tempfile.TemporaryDirectory(prefix="agwire-driver-", dir=workdir) as tmp:
        tmp = Path(tmp)
        # 1. the sweep: each load's own edge time scale as the first stage's ramp
        sweep = _run(kit, cor, sub, cell, SWEEP_LOADS,
                     [_slow(c, cell.max_load) for c in SWEEP_LOADS], tmp / "sweep", hdr,
                     fr[True], fr[False])
        loads = np.array(SWEEP_LOADS)
        got = {True: np.array([r[1] for r in sweep]), False: np.array([r[3] for r in sweep])}
        plan = {}
        for rising in (True, False):
            s = got[rising]
            if np.any(np.diff(s) <= 0):
                raise DriverError(f"{corner}: the driver's {'rise' if rising else 'fall'} "
                                  f"slew does not grow with its load: {s}")
            if slews[-1] > s[-1]:
                raise DriverError(f"{corner}: the sweep's largest load gives a "
                                  f"{'rise' if rising else 'fall'} slew of {s[-1]:.4g} s, "
                                  f"short of the last index {slews[-1]:.4g} s")
            plan[rising] = [_log_log(x, s, loads) if x >= s[0] else None for x in slews]
        # 2. one run at each index slew's load; the slews below the bare
        # receiver's reach take the shape of the lightest load
        todo = sorted({c for r in (True, False) for c in plan[r] if c is not None}
                      | {float(loads[0])})
        target = {}
        for rising in (True, False):
            for x, c in zip(slews, plan[rising]):
                if c is not None:
                    target[c] = x
        final = _run(kit, cor, sub, cell, todo, [target.get(c, got[True][0]) for c in todo],
                     tmp / "final", hdr, fr[True], fr[False])
    by_load = dict(zip(todo, final))
    waves, notes = {}, {"loads": {}, "below_reach": {}, "reach": {}}
    for rising, key in ((True, "rise"), (False, "fall")):
        rows, used = [], []
        j0 = 0 if rising else 2
        lightest = by_load[float(loads[0])]
        notes["reach"][key] = float(lightest[j0 + 1])
        for x, c in zip(slews, plan[rising]):
            times, s = lightest[j0:j0 + 2] if c is None else by_load[c][j0:j0 + 2]
            if c is not None and abs(s / x - 1) > SLEW_MATCH:
                raise DriverError(f"{corner}: the load {c:.4g} F gives a {key} slew of "
                                  f"{s:.4g} s for the index {x:.4g} s, past {SLEW_MATCH:.0%}")
            rows.append(times * (x / s))
            used.append(c)
        notes["loads"][key] = used
        notes["below_reach"][key] = [float(x) for x, c in zip(slews, used) if c is None]
        waves[key] = Waveform(f"agwire_driver_{key}", slews, fr[rising], np.array(rows))
    return Drive("driver", waves["rise"], waves["fall"], notes)


def make(kind: str, kit: Kit, corner: str, slews, workdir: Path | None = None) -> Drive:
    """The library's input edges of `kind` ("driver" or "ramp") at `corner`."""
    if kind == "driver":
        return generate(kit, corner, slews, workdir)
    if kind == "ramp":
        return ramp(kit.header(), slews)
    raise DriverError(f"input kind {kind!r} is not one of {', '.join(KINDS)}")
