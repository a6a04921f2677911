"""ngspice transients of RC trees (and played-back two-pole models).

Several trees go into one deck (one ngspice process, one thread) with their
own sources; at most MAX_PROCS decks run at once.  The run folder is the
caller's (pytest tmp_path or a /tmp dir), never the repo.
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from agwire import decks
from agwire.char import spice
from agwire.char.tables import workers
from .moments import RCTree
from .twopole import TwoPole

# Never more ngspice processes than cores (the same pool rule as tables).
MAX_PROCS = workers()
# A "step" is simulated as a PWL edge this short; any delay measured from a
# step differs from the ideal step's by at most STEP_TT/2 = 0.5 fs.
STEP_TT = 1e-15
# Time-step cap: BASE_POINTS steps over the run, or shorter so that no step
# exceeds MIN_STEP_FRACTION of the smallest Elmore delay of a probed node (the
# earliest crossings then still span many steps), but never more than
# MAX_POINTS steps in all.
BASE_POINTS = 20_000
MAX_POINTS = 200_000
MIN_STEP_FRACTION = 1e-3
# Run long enough for the slowest probe: T_P = sum of open-circuit time
# constants (eq. 4 of "An Explicit RC-Circuit Delay Approximation Based on the
# First Three Moments of the Impulse Response", Section 2; the three-moment
# paper) is the sum of all 1/pole, >= the slowest time constant, so
# 1 - v < e^{-TSTOP_TP} * (residue sum) at tt + TSTOP_TP * T_P.
TSTOP_TP = 8.0


def _num(x: float) -> str:
    """A number as ngspice reads it back bit for bit (no numpy repr)."""
    return format(float(x), ".17g")


@dataclass
class Case:
    """One tree (or played-back model) driven by a 0->1 edge of 0-100 % time tt."""

    tree: RCTree | None
    tt: float | None                      # None = step (STEP_TT edge)
    probes: list[str]
    models: dict[str, TwoPole] = field(default_factory=dict)   # played back, key = label

    @property
    def edge(self) -> float:
        return STEP_TT if self.tt is None else self.tt


def _tp(tree: RCTree) -> float:
    """Sum of open-circuit time constants R_kk C_k (the three-moment paper,
    Section 2, eq. 4) incl. the driver."""
    return sum(_rkk(tree, n) * tree.cap(n) for n in tree.order)


def _rkk(tree: RCTree, n: str) -> float:
    r = 0.0
    while n is not None:
        r += tree.r_up[n]
        n = tree.parent[n]
    return r


def build_deck(cases: list[Case], settings: str, title: str) -> tuple[str, list[list[str]]]:
    """Deck text and, per case, the saved vector names matching its probes."""
    R = decks.render
    lines: list[str] = []
    vecs: list[list[str]] = []
    tstop = 0.0
    scale = math.inf
    for k, c in enumerate(cases):
        src = f"t{k}_src"
        lines.append(R("rc_pwl.sp", id=f"in{k}", a=src, tt=_num(c.edge)))
        names: dict[str, str] = {}
        if c.tree is not None:
            t = c.tree
            names = {n: f"t{k}_{i}" for i, n in enumerate(t.order)}
            if t.rdrv > 0.0:
                lines.append(R("rc_res.sp", id=f"drv{k}", a=src, b=names[t.driver],
                               value=_num(t.rdrv)))
            else:
                names[t.driver] = src
            for j, (a, b, r) in enumerate(t.resistors):
                lines.append(R("rc_res.sp", id=f"{k}_{j}", a=names[a], b=names[b],
                               value=_num(r)))
            for j, n in enumerate(t.order):
                if t.cap(n) > 0.0 and names[n] != src:
                    lines.append(R("rc_cap.sp", id=f"{k}_{j}", a=names[n], value=_num(t.cap(n))))
            el = t.elmore()
            tstop = max(tstop, c.edge + TSTOP_TP * _tp(t))
            scale = min([scale] + [el[n] for n in c.probes if el.get(n, 0.0) > 0.0])
        for j, (label, m) in enumerate(c.models.items()):
            out = f"t{k}_pb{j}"
            lines.append(R(
                "rc_twopole.sp", id=f"pb{k}_{j}", inp=src, out=out,
                c1=_num(1.0 / m.p1), c2=_num(1.0 / m.p2),
                g1=_num(m.k1 / m.p1), g2=_num(m.k2 / m.p2)))
            names[label] = out
            tstop = max(tstop, c.edge + TSTOP_TP * (1.0 / m.p1 + 1.0 / m.p2))
            scale = min(scale, 1.0 / max(m.p1, m.p2))
        v = [f"v({names[n]})" for n in c.probes]
        for n in c.probes:
            lines.append(R("rc_save.sp", a=names[n]))
        vecs.append(v)
    if settings == "tight":
        tmax = max(min(tstop / BASE_POINTS, MIN_STEP_FRACTION * scale), tstop / MAX_POINTS)
        tran = f"{_num(tmax)} {_num(tstop)} 0 {_num(tmax)}"
    elif settings == "default":
        tran = f"{_num(tstop / 1000)} {_num(tstop)}"
    else:
        raise ValueError(f"settings {settings!r} not 'tight' or 'default'")
    deck = R("rc_tran.sp", title=title, netlist="".join(lines),
             options=R(f"rc_opts_{settings}.sp"), tran=tran, raw="wire.raw")
    return deck, vecs


def crossing(t: np.ndarray, v: np.ndarray, alpha: float) -> float:
    """First time v reaches alpha: inverse cubic through the 4 points around it."""
    j = int(np.argmax(v >= alpha))
    if v[j] < alpha or j == 0:
        raise ValueError(f"waveform does not cross {alpha} inside the run")
    lo = max(0, min(j - 2, len(t) - 4))
    tv, vv = t[lo:lo + 4], v[lo:lo + 4]
    if np.all(np.diff(vv) > 0):
        # t as a cubic in v (Lagrange): exact for a cubic arc, no root search
        out = 0.0
        for a in range(4):
            w = 1.0
            for b in range(4):
                if b != a:
                    w *= (alpha - vv[b]) / (vv[a] - vv[b])
            out += w * tv[a]
        if tv[0] <= out <= tv[-1]:
            return float(out)
    # not strictly rising there: linear between the two bracketing points
    return float(t[j - 1] + (alpha - v[j - 1]) * (t[j] - t[j - 1]) / (v[j] - v[j - 1]))


def _run_one(cases: list[Case], rundir: Path, settings: str, title: str):
    deck_text, vecs = build_deck(cases, settings, title)
    rundir.mkdir(parents=True, exist_ok=True)
    deck = rundir / "wire.sp"
    deck.write_text(deck_text)
    spice.run(deck, rundir, ["wire.raw"])
    raw = spice.read_raw(rundir / "wire.raw")
    t = raw["time"]
    out = []
    for c, vs in zip(cases, vecs):
        out.append({n: (t, raw[v]) for n, v in zip(c.probes, vs)})
    return out


def simulate(batches: list[list[Case]], rundir: Path, settings: str = "tight",
             procs: int = 2) -> list[list[dict[str, tuple[np.ndarray, np.ndarray]]]]:
    """Run each batch as one deck (<= min(procs, MAX_PROCS) at once).

    Returns, per batch and case, {probe: (time, voltage)}.
    """
    procs = max(1, min(procs, MAX_PROCS, len(batches)))
    rundir = Path(rundir)
    with ThreadPoolExecutor(max_workers=procs) as ex:
        futs = [ex.submit(_run_one, b, rundir / f"batch{i}", settings, f"agwire batch {i}")
                for i, b in enumerate(batches)]
        return [f.result() for f in futs]


def crossings(waves: dict[str, tuple[np.ndarray, np.ndarray]],
              alphas=(0.1, 0.5, 0.9)) -> dict[str, list[float]]:
    return {n: [crossing(t, v, a) for a in alphas] for n, (t, v) in waves.items()}
