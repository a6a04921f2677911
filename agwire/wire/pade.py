"""Two-pole Pade (moment matching) of m0..m3 and its stability test, after
"An Explicit RC-Circuit Delay Approximation Based on the First Three Moments
of the Impulse Response" (Tutuianu, Dartu and Pileggi), Section 3.1; the
equation numbers are that paper's.

Eqs. 13-15: D(s) = 1 + d1 s + d2 s^2 with
    d2 = (m1 m3 - m2^2) / (m0 m2 - m1^2),  d1 = (m0 m3 - m1 m2) / (m1^2 - m0 m2).
Eq. 16 shows sign(d2) = sign of (m1/m2 - m0/m1) / (m2/m3 - m1/m2) for moments
that alternate in sign: d2 > 0 exactly when the ratios m0/m1, m1/m2, m2/m3 are
monotone.  Stable means that, plus two real negative roots of D.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Pade2:
    d1: float
    d2: float
    ratios: tuple[float, float, float]   # m0/m1, m1/m2, m2/m3
    monotone: bool                       # Section 3.1's test; equals d2 > 0 (eq. 16)
    stable: bool                         # monotone and both roots real, negative
    poles: tuple[float, float] | None    # roots of D(s) (s-plane, < 0) when stable
    residues: tuple[float, float] | None  # H(s) = sum r_i / (s - pole_i) when stable


def slow_first(a: float, b: float) -> tuple[float, float]:
    """Two negative real poles, the dominant (slower: nearer zero) first."""
    return max(a, b), min(a, b)


def pade2(m0: float, m1: float, m2: float, m3: float) -> Pade2:
    m = np.array([m0, m1, m2, m3], dtype=float)
    if not np.all(np.isfinite(m)) or np.any(m[1:] == 0.0):
        raise ValueError(f"Pade: moments must be finite with m1, m2, m3 != 0, got {m.tolist()}")
    r = (m0 / m1, m1 / m2, m2 / m3)
    # eq. 16: monotone ratio sequence <=> the two steps have the same sign
    monotone = bool((r[1] - r[0]) * (r[2] - r[1]) > 0.0)
    den = m0 * m2 - m1 * m1
    if den == 0.0:
        return Pade2(np.nan, np.nan, r, monotone, False, None, None)
    d2 = (m1 * m3 - m2 * m2) / den
    d1 = (m0 * m3 - m1 * m2) / (-den)
    stable = False
    poles = residues = None
    if d2 > 0.0:
        disc = d1 * d1 - 4.0 * d2
        if disc >= 0.0 and d1 > 0.0:
            sq = np.sqrt(disc)
            # the root formula written to avoid cancellation
            q = -0.5 * (d1 + sq)
            s1, s2 = q / d2, 1.0 / q
            if s1 < 0.0 and s2 < 0.0:
                stable = True
                poles = slow_first(s1, s2)
                # numerator N(s) = b0 + b1 s matches m0, m1
                b0 = m0
                b1 = m1 + m0 * d1
                if poles[0] != poles[1]:
                    res = []
                    for a, b in (poles, poles[::-1]):
                        # N(a) / D'(a), D(s) = d2 (s - a)(s - b)
                        res.append((b0 + b1 * a) / (d2 * (a - b)))
                    residues = (res[0], res[1])
    return Pade2(d1, d2, r, monotone, stable, poles, residues)
