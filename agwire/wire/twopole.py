"""Stable two-pole model from m0..m3 and its explicit delay, after "An
Explicit RC-Circuit Delay Approximation Based on the First Three Moments of the
Impulse Response" (Tutuianu, Dartu and Pileggi), the three-moment paper,
Sections 4 and 5; the equation numbers are that paper's.

Model (Section 4, eq. 23): h(t) = k1 e^{-p1 t} + k2 e^{-p2 t}, p > 0.
    p1 = -m2/m3,  p2 = p1 |(m0/m1 - m1/m2) / (m1/m2 - m2/m3)|       (eq. 26)
    k1 = (m0 + m1 p2) p1^2 / (p1 - p2),  k2 = -(m0 + m1 p1) p2^2 / (p1 - p2)
                                                      (eqs. 27-28, m0 kept general)
Crossing times are measured from the start of the input edge (t = 0).

Explicit delay for a fraction `a` (alpha):
  step (Section 5.1): t1 from eq. 34, one Newton step eq. 35;
  ramp (Section 5.2): (0-100 % time tt) region from y(tt); t <= tt: eq. 37
         from the precomputed table below; t > tt: eq. 38; one Newton step
         eq. 39 on the full y(t) of eq. 36.
Every place where the explicit path leaves the model falls back to a named
method; `Crossing.fallback` says which ("none" when the explicit value stands).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

# Poles closer than this (relative) are "coincident": k1, k2 grow as
# 1/(p2 - p1) and the waveform becomes a difference of huge, nearly equal
# exponentials; at 1e-6 about 10 of 16 significant digits would survive, below
# it the residues are not worth trusting.
COINCIDENT_REL = 1e-6

# A Newton step is accepted when the next Newton correction at t_NR is below
# this fraction of t_NR: the three-moment paper's claim for the explicit formula
# (Abstract) is "within a fraction of 1 percent" of the exact model root, so a
# larger remaining correction means its premise (second exponential negligible
# at t1, Section 5.1) failed.
NR_ACCEPT_REL = 1e-2

# Scan points used to bracket the first crossing of a model waveform before
# brentq; the two-pole step response has at most one extremum, so any
# bracket containing a sign change holds the first crossing once the scan
# step is below the extremum spacing.
_SCAN_POINTS = 4097


@dataclass(frozen=True)
class TwoPole:
    p1: float
    p2: float
    k1: float
    k2: float

    def _terms(self):
        return ((self.p1, self.k1), (self.p2, self.k2))

    def step(self, t):
        """Step response 1 - k1/p1 e^{-p1 t} - k2/p2 e^{-p2 t} (m0 = 1)."""
        t = np.asarray(t, dtype=float)
        y = np.ones_like(t)
        for p, k in self._terms():
            y = y - (k / p) * np.exp(-p * t)
        return y

    def step_slope(self, t):
        t = np.asarray(t, dtype=float)
        return sum(k * np.exp(-p * t) for p, k in self._terms())

    def _ramp_integral(self, t):
        """int_0^t step = t + sum k/p^2 (e^{-p t} - 1)  (written with expm1)."""
        t = np.asarray(t, dtype=float)
        s = t.copy()
        for p, k in self._terms():
            s = s + (k / p ** 2) * np.expm1(-p * t)
        return s

    def ramp(self, t, tt: float):
        """Eq. 36: response to a 0->1 saturated ramp of 0-100 % time tt."""
        t = np.asarray(t, dtype=float)
        late = t > tt
        y = self._ramp_integral(np.minimum(t, tt)) / tt
        if np.any(late):
            # tt - sum k/p^2 e^{-p t}(e^{p tt} - 1), written without overflow
            tl = t[late] if t.ndim else t
            yl = np.ones_like(tl)
            for p, k in self._terms():
                yl = yl - (k / p ** 2) * np.exp(-p * (tl - tt)) * (-np.expm1(-p * tt)) / tt
            if t.ndim:
                y[late] = yl
            else:
                y = yl
        return y

    def ramp_slope(self, t, tt: float):
        t = np.asarray(t, dtype=float)
        return (self.step(t) - np.where(t > tt, self.step(np.maximum(t - tt, 0.0)), 0.0)) / tt

    def wave(self, t, tt: float | None):
        return self.step(t) if tt is None else self.ramp(t, tt)

    def slope(self, t, tt: float | None):
        return self.step_slope(t) if tt is None else self.ramp_slope(t, tt)

    def dominant(self):
        """(p, k) of the slower pole first: the explicit formulas expand about it."""
        return ((self.p1, self.k1), (self.p2, self.k2)) if self.p1 <= self.p2 \
            else ((self.p2, self.k2), (self.p1, self.k1))


class ModelError(ValueError):
    """Moments from which no stable two-pole model can be formed."""


def two_pole(m0: float, m1: float, m2: float, m3: float) -> TwoPole:
    """Eqs. 26-28.  Raises ModelError where the formulas break down."""
    m = (m0, m1, m2, m3)
    if not all(math.isfinite(v) for v in m) or 0.0 in (m1, m2, m3):
        raise ModelError(f"moments {m} are not finite and non-zero")
    p1 = -m2 / m3
    den = m1 / m2 - m2 / m3
    if den == 0.0:
        raise ModelError("degenerate_ratios")
    p2 = p1 * abs((m0 / m1 - m1 / m2) / den)
    if not (math.isfinite(p1) and math.isfinite(p2) and p1 > 0.0 and p2 > 0.0):
        raise ModelError("unstable_poles")
    if abs(p2 - p1) <= COINCIDENT_REL * max(p1, p2):
        raise ModelError("coincident_poles")
    k1 = (m0 + m1 * p2) * p1 * p1 / (p1 - p2)
    k2 = -(m0 + m1 * p1) * p2 * p2 / (p1 - p2)
    return TwoPole(p1, p2, k1, k2)


def single_pole(m0: float, m1: float) -> TwoPole:
    """Elmore single pole H = m0 p/(s + p), p = -m0/m1, as a TwoPole with k2 = 0."""
    p = -m0 / m1
    return TwoPole(p, p, m0 * p, 0.0)


# ---------------------------------------------------------------- eq. 37 table
# Eq. 37, a e^{p1 t'} = t', depends on a and p1 only through c = a p1: with
# u = p1 t' it is u e^{-u} = c.  So the three-moment paper's 2-D table over
# (a, p1) (Section 5.2) is, in normalised variables, this 1-D table u(c).
# The physical root is the one on the rising part of the response, u < 1
# (slope 1 - p1 a e^{p1 t'} > 0), which exists for 0 < c <= 1/e: the table
# covers that whole range.
# It is indexed by w = sqrt(1 - e c) in [0, 1], in which u(w) is smooth at both
# ends (u ~ 1 - sqrt2 w near c = 1/e, u ~ c near c = 0); nodes are exact
# points (u, c(u)), so building it solves nothing.
RAMP_TABLE_POINTS = 2049
RAMP_TABLE_C_RANGE = (0.0, 1.0 / math.e)
_table: tuple[np.ndarray, np.ndarray] | None = None


def _ramp_table() -> tuple[np.ndarray, np.ndarray]:
    global _table
    if _table is None:
        u = np.linspace(0.0, 1.0, RAMP_TABLE_POINTS)
        c = u * np.exp(-u)
        w = np.sqrt(np.clip(1.0 - math.e * c, 0.0, None))
        _table = (w[::-1].copy(), u[::-1].copy())   # w increasing for np.interp
    return _table


def eq37_table(c: float) -> float | None:
    """u = p1 t' solving u e^{-u} = c on the u < 1 branch; None out of range."""
    lo, hi = RAMP_TABLE_C_RANGE
    if not (lo < c <= hi):
        return None
    w_nodes, u_nodes = _ramp_table()
    w = math.sqrt(max(0.0, 1.0 - math.e * c))
    return float(np.interp(w, w_nodes, u_nodes))


def eq37_direct(c: float) -> float:
    """The same root by brentq, for checking the table."""
    return brentq(lambda u: u * math.exp(-u) - c, 0.0, 1.0, xtol=1e-15, rtol=1e-15)


# ---------------------------------------------------------------- crossings
@dataclass(frozen=True)
class Crossing:
    t: float
    fallback: str


def slowest_time_constant(model: TwoPole) -> float:
    """1 / the smaller pole: the slower decay, which a crossing's first bracket spans."""
    return 1.0 / min(model.p1, model.p2)


def exact_crossing(model: TwoPole, alpha: float, tt: float | None = None) -> float:
    """First time the model waveform reaches alpha (brentq), from edge start."""
    if not 0.0 < alpha < 1.0:
        raise ValueError(f"alpha {alpha} not in (0, 1)")
    t_hi = (tt or 0.0) + slowest_time_constant(model)
    for _ in range(200):
        if model.wave(t_hi, tt) > alpha:
            break
        t_hi *= 2.0
    else:
        raise ModelError(f"model never reaches {alpha}")
    grid = np.linspace(0.0, t_hi, _SCAN_POINTS)
    above = np.nonzero(model.wave(grid, tt) >= alpha)[0]
    j = int(above[0])
    if j == 0:
        raise ModelError(f"model starts at or above {alpha}")
    f = lambda t: float(model.wave(t, tt)) - alpha  # noqa: E731
    return brentq(f, grid[j - 1], grid[j], xtol=t_hi * 1e-15, rtol=8.9e-16, maxiter=500)


def _newton(model: TwoPole, t1: float, alpha: float, tt: float | None) -> tuple[float, str]:
    """One Newton step from t1 (eqs. 35/39) with the guards; 'none' if accepted."""
    y1 = float(model.wave(t1, tt))
    s1 = float(model.slope(t1, tt))
    if not (math.isfinite(s1) and s1 > 0.0):
        return math.nan, "nr_slope_nonpositive"
    t_nr = t1 - (y1 - alpha) / s1
    if not math.isfinite(t_nr) or t_nr <= 0.0:
        return math.nan, "nr_negative"
    s2 = float(model.slope(t_nr, tt))
    nxt = (float(model.wave(t_nr, tt)) - alpha) / s2 if s2 > 0.0 else math.inf
    if not abs(nxt) <= NR_ACCEPT_REL * t_nr:
        return math.nan, "nr_inaccurate"
    return t_nr, "none"


def explicit_crossing(model: TwoPole, alpha: float, tt: float | None = None) -> Crossing:
    """Explicit t1 + one Newton step; named fallback to exact_crossing."""
    if not 0.0 < alpha < 1.0:
        raise ValueError(f"alpha {alpha} not in (0, 1)")
    (pd, kd), _ = model.dominant()
    why = "none"
    if kd <= 0.0:
        why = "k1_nonpositive"
    elif tt is None:
        arg = kd / ((1.0 - alpha) * pd)                          # eq. 34
        t1 = math.log(arg) / pd if arg > 0 else -math.inf
        if not t1 > 0.0:
            why = "t1_nonpositive"
    else:
        if float(model.ramp(tt, tt)) >= alpha:                   # region t <= tt
            B = sum(k / p ** 2 for p, k in model._terms())       # eq. 36, = -m1
            t0 = alpha * tt + B
            c = (kd / pd ** 2) * math.exp(-pd * t0) * pd          # c = a p1
            u = eq37_table(c)
            if u is None:
                why = "ramp_table_out_of_range"
            else:
                t1 = t0 - u / pd                                  # t1' = t0 - t1
        else:                                                     # eq. 38, log form
            t1 = tt + (math.log(kd / ((1.0 - alpha) * pd ** 2 * tt))
                       + math.log(-math.expm1(-pd * tt))) / pd
        if why == "none" and not t1 > 0.0:
            why = "t1_nonpositive"
    if why == "none":
        t, why = _newton(model, t1, alpha, tt)
        if why == "none":
            return Crossing(t, "none")
    if why == "k1_nonpositive":
        # The dominant term carries a non-positive residue: the premise of the
        # model (sec. 5) fails and its waveform is not to be trusted (stiff
        # trees, nodes near the source with a slow distant tail); use the
        # Elmore single pole, which still matches m0 and m1 (B = -m1).
        B = sum(k / p ** 2 for p, k in model._terms())
        return Crossing(exact_crossing(single_pole(1.0, -B), alpha, tt), f"{why}->single_pole")
    return Crossing(exact_crossing(model, alpha, tt), f"{why}->exact_twopole")


@dataclass(frozen=True)
class NodeDelay:
    model: TwoPole | None       # eqs. 26-28 model, None where it could not be formed
    crossings: tuple[Crossing, ...]


def node_delay(m, alphas=(0.1, 0.5, 0.9), tt: float | None = None) -> NodeDelay:
    """Delays of one node from its moments m[0..3]; every fallback named."""
    m0, m1, m2, m3 = (float(v) for v in m[:4])
    if not all(math.isfinite(v) for v in (m0, m1, m2, m3)):
        raise ModelError(f"non-finite moments {m0, m1, m2, m3}")
    if m1 == 0.0:
        # a node tied to the ideal source: its transfer is exactly 1
        return NodeDelay(None, tuple(Crossing(a * (tt or 0.0), "source_node") for a in alphas))
    if m1 > 0.0:
        raise ModelError(f"m1 = {m1} > 0: a negative Elmore delay is not an RC response")
    if not (m0 > 0.0 and m2 > 0.0 and m3 < 0.0):
        # RC-tree moments alternate in sign (m_k has sign (-1)^k, every term of
        # the recursion does); anything else is a bug upstream, not a delay.
        raise ModelError(f"moments {m0, m1, m2, m3} do not alternate in sign: "
                         f"not an RC-tree response")
    try:
        model = two_pole(m0, m1, m2, m3)
    except ModelError as e:
        why = str(e) if str(e) in ("degenerate_ratios", "unstable_poles", "coincident_poles") \
            else "bad_moments"
        sp = single_pole(m0, m1)
        return NodeDelay(None, tuple(
            Crossing(exact_crossing(sp, a, tt), f"{why}->single_pole") for a in alphas))
    return NodeDelay(model, tuple(explicit_crossing(model, a, tt) for a in alphas))
