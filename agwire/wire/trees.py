"""Random RC trees for the checks and the report (fixed seeds by the caller).

Values are sky130-like wire pieces: 10-500 ohm and 1-20 fF per node, each new
node hung from a uniformly chosen earlier one (so both long chains and bushy
branches occur).
"""
from __future__ import annotations

import numpy as np

from .moments import RCTree


def random_tree(rng: np.random.Generator, n: int, rdrv: float, name: str,
                r_range=(10.0, 500.0), c_range=(1e-15, 20e-15)) -> RCTree:
    res = []
    for i in range(1, n):
        p = int(rng.integers(0, i))
        res.append((f"n{p}", f"n{i}", float(rng.uniform(*r_range))))
    caps = {f"n{i}": float(rng.uniform(*c_range)) for i in range(n)}
    return RCTree(name, "n0", res, caps, rdrv=rdrv)
