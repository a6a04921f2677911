"""An RC tree as arrays, and its O(n) operators: no per-node Python loop.

Nodes are numbered so that every parent comes before its children (the BFS
order of RCTree); node 0 is the driver, behind `rup[0]` = the driver
resistance from the ideal source (0: the driver node is the source).  Two
operators carry everything:

  subtree sums  D = (I - P)^-1 x   (what flows through the edge above each node)
  path sums     v = (I - P^T)^-1 y (the sum over the edges from the source)

with P the child-to-parent incidence.  I - P is unit upper triangular in
this numbering, so both are one sparse triangular solve each, in compiled
code, O(n).  Applying the tree's inverse conductance G^-1 (source grounded)
to injected currents x is path_sums(rup * subtree_sums(x)); the moment
recursion m_k = -G^-1 C m_{k-1} is that with x = c m_{k-1}.  G x itself is
a sum over edges (np.add.at), also O(n).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np
from scipy.sparse import csr_matrix, identity
from scipy.sparse.linalg import spsolve_triangular


@dataclass
class TreeArrays:
    parent: np.ndarray        # int, parent index (< own index), -1 for node 0
    rup: np.ndarray           # ohm, resistance to the parent (node 0: to the source)
    c: np.ndarray             # F, grounded capacitance per node
    _u: csr_matrix | None = field(default=None, init=False, repr=False)
    _ut: csr_matrix | None = field(default=None, init=False, repr=False)

    def __post_init__(self) -> None:
        n = len(self.c)
        p = np.asarray(self.parent)
        if len(p) != n or len(self.rup) != n or n == 0 or p[0] != -1:
            raise ValueError("parent, rup and c must be arrays of one length, node 0 the root")
        if np.any(p[1:] < 0) or np.any(p[1:] >= np.arange(1, n)):
            raise ValueError("every node's parent must come before it")

    @property
    def n(self) -> int:
        return len(self.c)

    def _mats(self) -> tuple[csr_matrix, csr_matrix]:
        if self._u is None:
            n = self.n
            p = csr_matrix((np.ones(n - 1), (self.parent[1:], np.arange(1, n))), shape=(n, n))
            self._u = (identity(n, format="csr") - p).tocsr()
            self._ut = self._u.T.tocsr()
        return self._u, self._ut

    def subtree_sums(self, x: np.ndarray) -> np.ndarray:
        u, _ = self._mats()
        return spsolve_triangular(u, x, lower=False, unit_diagonal=True)

    def path_sums(self, y: np.ndarray) -> np.ndarray:
        _, ut = self._mats()
        return spsolve_triangular(ut, y, lower=True, unit_diagonal=True)

    def g_inv(self, x: np.ndarray) -> np.ndarray:
        """G^-1 x: node voltages for currents x injected at the nodes, the
        source at 0 V."""
        return self.path_sums(self.rup * self.subtree_sums(x))

    def g_mul(self, v: np.ndarray) -> np.ndarray:
        """G v: the currents out of each node for voltages v, source at 0 V
        (node 0 is skipped when it is the source itself)."""
        y = np.zeros(self.n)
        if self.rup[0] > 0.0:
            y[0] = v[0] / self.rup[0]
        i = np.arange(1, self.n)
        d = (v[i] - v[self.parent[i]]) / self.rup[i]
        np.add.at(y, i, d)
        np.add.at(y, self.parent[i], -d)
        return y

    def moments(self, order: int = 3) -> np.ndarray:
        """[m0 .. m_order] of every node's voltage transfer, shape (order + 1, n)."""
        m = np.empty((order + 1, self.n))
        m[0] = 1.0
        for k in range(1, order + 1):
            m[k] = -self.g_inv(self.c * m[k - 1])
        return m


def from_tree(tree) -> TreeArrays:
    """The arrays of an RCTree, in its BFS order (tree.order)."""
    idx = {n: i for i, n in enumerate(tree.order)}
    parent = np.array([idx[tree.parent[n]] if tree.parent[n] is not None else -1
                       for n in tree.order], dtype=np.int64)
    return TreeArrays(parent, np.array([tree.r_up[n] for n in tree.order], dtype=float),
                      np.array([tree.cap(n) for n in tree.order], dtype=float))
