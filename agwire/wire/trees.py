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


# -- the four kinds of the every-node check (tests/test_wire_nodes.py) ----------

def _loguniform(rng, lo, hi, size=None):
    return np.exp(rng.uniform(np.log(lo), np.log(hi), size))


def wire_dominated(rng: np.random.Generator, k: int) -> RCTree:
    """Wire resistance comparable to or above the driver's: 10-500 ohm per
    piece, 1-20 fF per node, a driver of 0-100 ohm, 8-40 nodes."""
    return random_tree(rng, int(rng.integers(8, 41)), float(rng.choice([0.0, 20.0, 100.0])),
                       f"wire{k}")


def stiff(rng: np.random.Generator, k: int) -> RCTree:
    """Time constants over decades: R 1 ohm - 10 kohm and C 0.05-50 fF per
    node, log-uniform, a driver of 10 ohm - 2 kohm, 8-30 nodes."""
    n = int(rng.integers(8, 31))
    res = [(f"n{int(rng.integers(0, i))}", f"n{i}", float(_loguniform(rng, 1.0, 1e4)))
           for i in range(1, n)]
    caps = {f"n{i}": float(_loguniform(rng, 0.05e-15, 50e-15)) for i in range(n)}
    return RCTree(f"stiff{k}", "n0", res, caps, rdrv=float(_loguniform(rng, 10.0, 2000.0)))


def chain_with_stubs(rng: np.random.Generator, k: int) -> RCTree:
    """A long line (20-60 pieces of 5-200 ohm, 0.5-10 fF) with stubs of 1-3
    pieces hung off a quarter of its nodes; a driver of 0, 100 or 1000 ohm."""
    n_main = int(rng.integers(20, 61))
    res, caps = [], {"n0": float(rng.uniform(0.5e-15, 10e-15))}
    for i in range(1, n_main):
        res.append((f"n{i - 1}", f"n{i}", float(rng.uniform(5.0, 200.0))))
        caps[f"n{i}"] = float(rng.uniform(0.5e-15, 10e-15))
    nxt = n_main
    for i in rng.choice(n_main, size=n_main // 4, replace=False):
        prev = f"n{int(i)}"
        for _ in range(int(rng.integers(1, 4))):
            res.append((prev, f"n{nxt}", float(rng.uniform(5.0, 200.0))))
            caps[f"n{nxt}"] = float(rng.uniform(0.5e-15, 10e-15))
            prev, nxt = f"n{nxt}", nxt + 1
    return RCTree(f"chain{k}", "n0", res, caps, rdrv=float(rng.choice([0.0, 100.0, 1000.0])))


def h_tree(rng: np.random.Generator, k: int) -> RCTree:
    """A clock H-tree: a binary tree of 3-6 levels whose segments halve in
    length each level (R and C with it, +-20 %), sinks loaded 2-10 fF; a
    driver of 0, 300 or 1000 ohm."""
    levels = int(rng.integers(3, 7))
    r0, c0 = float(rng.uniform(50.0, 400.0)), float(rng.uniform(5e-15, 40e-15))
    res, caps, frontier, nxt = [], {"n0": 0.0}, ["n0"], 1
    for lv in range(levels):
        new = []
        for p in frontier:
            for _ in range(2):
                f = float(rng.uniform(0.8, 1.2))
                res.append((p, f"n{nxt}", r0 / 2 ** lv * f))
                caps[f"n{nxt}"] = c0 / 2 ** lv * f
                new.append(f"n{nxt}")
                nxt += 1
        frontier = new
    for s in frontier:
        caps[s] += float(rng.uniform(2e-15, 10e-15))
    return RCTree(f"htree{k}", "n0", res, caps, rdrv=float(rng.choice([0.0, 300.0, 1000.0])))


KINDS = {"wire-dominated": wire_dominated, "stiff": stiff,
         "chain with stubs": chain_with_stubs, "H-tree": h_tree}
