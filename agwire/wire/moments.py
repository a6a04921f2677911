"""RC tree and the moments of its node voltage transfers.

The tree is driven at `driver` by an ideal voltage source behind `rdrv`
(rdrv = 0 ties the driver node to the source).  Capacitors are grounded.
For H(s) = m0 + m1 s + m2 s^2 + ... at node i (eqs. 5 and 6 of "An Explicit
RC-Circuit Delay Approximation Based on the First Three Moments of the Impulse
Response", Tutuianu, Dartu and Pileggi, Section 2):

    m0 = 1,   m_k(i) = - sum_j R_ij C_j m_{k-1}(j)

with R_ij the resistance shared by the source->i and source->j paths.  So
m1 = -Elmore (its eq. 2), m2 > 0, m3 < 0 (Section 3.1).  Each order is one
upward pass (sum of C_j m_{k-1}(j) below every edge) and one downward pass
(drop R * that sum along every edge): linear in the tree size, on arrays
(agwire.wire.engine).
"""
from __future__ import annotations

from collections import deque
from dataclasses import dataclass, field

import numpy as np

class TreeError(ValueError):
    """The network is not a grounded-capacitor RC tree hanging off its driver."""


@dataclass
class RCTree:
    """Nodes, resistors (a, b, ohm) and grounded capacitors (node -> farad)."""

    name: str
    driver: str
    resistors: list[tuple[str, str, float]]
    caps: dict[str, float]
    rdrv: float = 0.0
    # filled by __post_init__: BFS order from the driver, parent of each node
    # and the resistance of the edge to that parent
    order: list[str] = field(init=False, repr=False)
    parent: dict[str, str | None] = field(init=False, repr=False)
    r_up: dict[str, float] = field(init=False, repr=False)

    def __post_init__(self) -> None:
        where = f"net {self.name!r}"
        if not (np.isfinite(self.rdrv) and self.rdrv >= 0.0):
            raise TreeError(f"{where}: driver resistance {self.rdrv!r} is not a finite value >= 0")
        adj: dict[str, list[tuple[str, float, int]]] = {}
        for k, (a, b, r) in enumerate(self.resistors):
            if a == b:
                raise TreeError(f"{where}: resistor {k} connects node {a!r} to itself (a loop)")
            if not (np.isfinite(r) and r >= 0.0):
                raise TreeError(
                    f"{where}: resistor {k} {a!r}-{b!r} has value {r!r}, not finite >= 0")
            adj.setdefault(a, []).append((b, r, k))
            adj.setdefault(b, []).append((a, r, k))
        for n, c in self.caps.items():
            if not (np.isfinite(c) and c >= 0.0):
                raise TreeError(f"{where}: capacitor at {n!r} has value {c!r}, not finite >= 0")
        adj.setdefault(self.driver, [])
        parent: dict[str, str | None] = {self.driver: None}
        r_up = {self.driver: self.rdrv}
        order = [self.driver]
        used_edge: set[int] = set()
        queue = deque([self.driver])
        while queue:
            n = queue.popleft()
            for m, r, k in adj[n]:
                if k in used_edge:
                    continue
                used_edge.add(k)
                if m in parent:
                    raise TreeError(
                        f"{where}: resistor {k} {n!r}-{m!r} closes a loop; "
                        f"only RC trees are supported")
                parent[m] = n
                r_up[m] = r
                order.append(m)
                queue.append(m)
        floating = sorted((set(adj) | set(self.caps)) - set(parent))
        if floating:
            more = f" and {len(floating) - 5} more" if len(floating) > 5 else ""
            raise TreeError(
                f"{where}: nodes not connected to driver {self.driver!r} through resistors "
                f"(floating part): {', '.join(floating[:5])}{more}")
        self.order, self.parent, self.r_up = order, parent, r_up

    @property
    def nodes(self) -> list[str]:
        return list(self.order)

    def cap(self, n: str) -> float:
        return self.caps.get(n, 0.0)

    def moments(self, order: int = 3) -> dict[str, np.ndarray]:
        """{node: array [m0 .. m_order]} of the source-to-node voltage transfer
        (agwire.wire.engine: two triangular solves per order, O(n))."""
        from .engine import from_tree
        m = from_tree(self).moments(order)
        return {n: m[:, i].copy() for i, n in enumerate(self.order)}

    def elmore(self) -> dict[str, float]:
        return {n: -v[1] for n, v in self.moments(1).items()}
