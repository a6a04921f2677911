"""Exact response of a linear RC tree by eigen-decomposition (the reference).

C v' = -G v + b u(t).  With D = C^{1/2}, D^{-1} G D^{-1} = Q L Q^T is symmetric
positive definite, so for a unit step every node is

    v_i(t) = 1 - sum_j r_ij e^{-l_j t},   r = D^{-1} Q diag(Q^T D 1)

(the DC solution is 1 everywhere: one source, no path to ground but through
capacitors).  Nodes without capacitance are eliminated first (Schur
complement) and recovered algebraically.  The saturated ramp follows from the
step by integration; moments follow from poles and residues:
m0 = 1, m_k = (-1)^k sum_j r_ij / l_j^k.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .moments import RCTree, TreeError

_SCAN_POINTS = 4097


@dataclass
class ExactRC:
    nodes: list[str]
    poles: np.ndarray        # l_j > 0 (1/s)
    res: np.ndarray          # r[i, j] for node i

    def index(self, node: str) -> int:
        return self.nodes.index(node)

    def step(self, i: int, t):
        t = np.asarray(t, dtype=float)
        return 1.0 - np.exp(-np.multiply.outer(t, self.poles)) @ self.res[i]

    def _step_integral(self, i: int, t):
        t = np.asarray(t, dtype=float)
        # int_0^t (1 - sum r e^{-l s}) ds = t + sum r/l (e^{-l t} - 1)
        return t + np.expm1(-np.multiply.outer(t, self.poles)) @ (self.res[i] / self.poles)

    def ramp(self, i: int, t, tt: float):
        t = np.asarray(t, dtype=float)
        return (self._step_integral(i, t)
                - self._step_integral(i, np.maximum(t - tt, 0.0))) / tt

    def wave(self, i: int, t, tt: float | None):
        return self.step(i, t) if tt is None else self.ramp(i, t, tt)

    def crossing(self, i: int, alpha: float, tt: float | None = None) -> float:
        """First time node i reaches alpha, from the start of the input edge."""
        t_hi = (tt or 0.0) + 1.0 / self.poles.min()
        while self.wave(i, t_hi, tt) <= alpha:
            t_hi *= 2.0
        grid = np.linspace(0.0, t_hi, _SCAN_POINTS)
        j = int(np.nonzero(self.wave(i, grid, tt) >= alpha)[0][0])
        if j == 0:
            return 0.0
        return brentq(lambda t: float(self.wave(i, t, tt)) - alpha, grid[j - 1], grid[j],
                      xtol=t_hi * 1e-15, rtol=8.9e-16, maxiter=500)

    def moments(self, i: int, order: int = 3) -> np.ndarray:
        r = self.res[i]
        return np.array([1.0] + [(-1) ** k * np.sum(r / self.poles ** k)
                                 for k in range(1, order + 1)])


def exact(tree: RCTree) -> ExactRC:
    """Poles and step residues of every node of `tree` (the driver included)."""
    nodes = [n for n in tree.order if not (n == tree.driver and tree.rdrv == 0.0)]
    idx = {n: i for i, n in enumerate(nodes)}
    n = len(nodes)
    G = np.zeros((n, n))
    b = np.zeros(n)

    def stamp(a: str | None, c: str | None, g: float) -> None:
        # a or c None / the ideally driven node -> source side
        ia, ic = idx.get(a) if a else None, idx.get(c) if c else None
        for x, y in ((ia, ic), (ic, ia)):
            if x is not None:
                G[x, x] += g
                if y is not None:
                    G[x, y] -= g
                else:
                    b[x] += g

    if tree.rdrv > 0.0:
        stamp(tree.driver, None, 1.0 / tree.rdrv)
    for a, c, r in tree.resistors:
        if r <= 0.0:
            raise TreeError(f"net {tree.name!r}: exact solution needs R > 0, {a}-{c} has {r}")
        stamp(a, c, 1.0 / r)
    cap = np.array([tree.cap(x) for x in nodes])
    cn = np.nonzero(cap > 0.0)[0]
    zn = np.nonzero(cap <= 0.0)[0]
    Gcc = G[np.ix_(cn, cn)]
    if len(zn):
        Gcz, Gzz = G[np.ix_(cn, zn)], G[np.ix_(zn, zn)]
        Gcc = Gcc - Gcz @ np.linalg.solve(Gzz, Gcz.T)
    d = np.sqrt(cap[cn])
    lam, Q = np.linalg.eigh(Gcc / np.outer(d, d))
    if lam.min() <= 0.0:
        raise TreeError(f"net {tree.name!r}: network has a non-positive pole {lam.min()}")
    rc = (Q / d[:, None]) * (Q.T @ d)[None, :]
    res = np.zeros((n, len(lam)))
    res[cn] = rc
    if len(zn):
        res[zn] = -np.linalg.solve(Gzz, Gcz.T @ rc)
    if tree.rdrv == 0.0:
        nodes = [tree.driver] + nodes
        res = np.vstack([np.zeros(len(lam)), res])
    return ExactRC(nodes, lam, res)
