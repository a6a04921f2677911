"""The fallback behind the three-moment model: a Krylov reduction of the
whole tree whose poles are real and negative by construction.

The step response's error e = 1 - v obeys C e' = -G e, e(0) = 1 (every node
starts at 0 and ends at 1).  A = G^-1 C is self-adjoint in the C inner
product <x, y> = x^T C y, so Lanczos in that inner product, started from
e(0), gives a C-orthonormal basis V of the Krylov space {e0, A e0, A^2 e0,
...} (the moment vectors: A^k e0 = (-1)^k m_k) and the symmetric
positive semi-definite T = V^T C A V.  Its eigenvalues are time constants
theta_j >= 0, so the reduced model

    v_i(t) = 1 - sum_j r_ij exp(-t / theta_j),  r = (V Q) diag(Q^T V^T C e0)

has real negative poles -1/theta_j at every order, and matches 2q moments
at every node (q the basis size).  Each basis vector costs one G^-1 (two
triangular solves, agwire.wire.engine): O(n) per step, O(n q^2) for the
orthogonalisation.

Order: per node, q grows from Q_MIN until the asked crossings move by less
than CONVERGED (of the value, or CONVERGED_ABS) from the order below, up to
Q_MAX.  A node that has not settled by then says so (`krylov:Q_MAX?`).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .engine import TreeArrays
from .exact import ExactRC

Q_MIN = 3
Q_MAX = 12
CONVERGED = 1e-3          # a crossing moving by less than 0.1 % ...
CONVERGED_ABS = 0.02e-12  # ... or 0.02 ps from the order below has settled
_BREAKDOWN = 1e-10        # Lanczos stops when a new direction's C-norm falls this far


@dataclass
class Reduced:
    order: int
    model: ExactRC            # poles 1/theta and residues of every node


def basis(arr: TreeArrays, q: int) -> np.ndarray:
    """Up to q C-orthonormal Lanczos vectors (columns), fewer at breakdown."""
    c = arr.c
    e0 = np.ones(arr.n)
    if arr.rup[0] == 0.0:
        e0[0] = 0.0            # the driver node is the source itself
    scale = np.sqrt(np.sum(c * e0 * e0))
    if scale == 0.0:
        raise ValueError("no capacitance beyond the source: nothing to reduce")
    vs: list[np.ndarray] = []
    w = e0
    while len(vs) < q:
        for _ in range(2):                       # Gram-Schmidt twice: full orthogonality
            for v in vs:
                w = w - np.sum(v * c * w) * v
        nrm = np.sqrt(max(np.sum(c * w * w), 0.0))
        if nrm <= _BREAKDOWN * scale:
            break
        vs.append(w / nrm)
        w = arr.g_inv(c * vs[-1])
    return np.array(vs).T


def reduce(arr: TreeArrays, q: int, nodes: list[str] | None = None, v: np.ndarray | None = None
           ) -> Reduced:
    """The order-q model (the first q columns of `v`, or a basis made now)."""
    v = basis(arr, q) if v is None else v[:, :q]
    c = arr.c
    av = np.column_stack([arr.g_inv(c * v[:, j]) for j in range(v.shape[1])])
    t = v.T @ (c[:, None] * av)
    t = (t + t.T) / 2
    theta, qm = np.linalg.eigh(t)
    keep = theta > theta.max() * 1e-14            # a null direction carries no dynamics
    theta, qm = theta[keep], qm[:, keep]
    e0 = np.ones(arr.n)
    if arr.rup[0] == 0.0:
        e0[0] = 0.0
    b0 = qm.T @ (v.T @ (c * e0))
    res = (v @ qm) * b0[None, :]
    return Reduced(v.shape[1], ExactRC(list(nodes or range(arr.n)), 1.0 / theta, res))


@dataclass
class KrylovDelay:
    times: list[float]        # crossings of the asked fractions [s], from the input's start
    order: int
    converged: bool

    @property
    def label(self) -> str:
        return f"krylov:{self.order}" + ("" if self.converged else "?")


class Fallback:
    """The Krylov models of one tree, built once, read per node."""

    def __init__(self, arr: TreeArrays, nodes: list[str], q_max: int = Q_MAX):
        self.nodes = nodes
        self.v = basis(arr, q_max)
        self.models = {q: reduce(arr, q, nodes, self.v).model
                       for q in range(min(Q_MIN, self.v.shape[1]) - 1, self.v.shape[1] + 1)
                       if q >= 1}

    def delay(self, node: str, alphas, tt: float | None = None) -> KrylovDelay:
        i = self.nodes.index(node)
        prev = None
        for q in sorted(self.models):
            ts = [self.models[q].crossing(i, a, tt) for a in alphas]
            if prev is not None and q >= Q_MIN and all(
                    abs(a - b) <= max(CONVERGED * abs(b), CONVERGED_ABS)
                    for a, b in zip(ts, prev)):
                return KrylovDelay(ts, q, True)
            prev = ts
        top = max(self.models)
        # the basis ran out (breakdown) below Q_MAX: the model is the whole tree's
        return KrylovDelay(prev, top, top < Q_MAX)
