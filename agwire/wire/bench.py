"""Benchmark of the O(n) engine: moments m0..m3 and every node's explicit
50 % delay (step input) on random trees of 1e3 .. 1e6 nodes.

    python -m agwire.wire.bench [--sizes 1000 10000 100000 1000000] [--repeat 3]

Prints the time per node and the growth exponent between sizes (the slope of
log time against log size).  The goal: the 1e6-node tree in under 1 s
on one core, exponent at most 1.1.  Not a timed test: a machine's load moves
it; reports/wire.md records a run.
"""
from __future__ import annotations

import sys
import time

import numpy as np

from .. import command
from .engine import TreeArrays

SEED = 20261217


def random_arrays(n: int, seed: int = SEED) -> TreeArrays:
    """A random recursive tree (each node hung from a uniformly chosen earlier
    one, so both chains and bushes occur), 10-500 ohm and 1-20 fF per node,
    a 300 ohm driver."""
    rng = np.random.default_rng(seed)
    parent = np.empty(n, dtype=np.int64)
    parent[0] = -1
    parent[1:] = (rng.random(n - 1) * np.arange(1, n)).astype(np.int64)
    rup = rng.uniform(10.0, 500.0, n)
    rup[0] = 300.0
    return TreeArrays(parent, rup, rng.uniform(1e-15, 20e-15, n))


def explicit_step(m: np.ndarray, alpha: float = 0.5) -> tuple[np.ndarray, np.ndarray]:
    """Eqs. 26-28, 34 and one Newton step (35) for every node at once: (t, ok).
    `ok` is False where a node would take one of node_delay's named
    fallbacks (non-positive dominant residue or t1, a rejected Newton step)."""
    m0, m1, m2, m3 = m
    with np.errstate(all="ignore"):
        p1 = -m2 / m3
        p2 = p1 * np.abs((m0 / m1 - m1 / m2) / (m1 / m2 - m2 / m3))
        k1 = (m0 + m1 * p2) * p1 * p1 / (p1 - p2)
        k2 = -(m0 + m1 * p1) * p2 * p2 / (p1 - p2)
        slow = p1 <= p2
        pd, kd = np.where(slow, p1, p2), np.where(slow, k1, k2)
        t1 = np.log(kd / ((1.0 - alpha) * pd)) / pd
        y = 1.0 - k1 / p1 * np.exp(-p1 * t1) - k2 / p2 * np.exp(-p2 * t1)
        s = k1 * np.exp(-p1 * t1) + k2 * np.exp(-p2 * t1)
        t = t1 - (y - alpha) / s
        ok = (np.isfinite(t) & (kd > 0) & (t1 > 0) & (s > 0) & (t > 0) & (p1 > 0) & (p2 > 0))
    return t, ok


def run(n: int, repeat: int = 3) -> tuple[float, int]:
    """(best seconds of `repeat`, nodes the explicit formula could not take)."""
    arr = random_arrays(n)
    best, bad = np.inf, 0
    for _ in range(repeat):
        arr = TreeArrays(arr.parent, arr.rup, arr.c)    # no cached operators
        t0 = time.perf_counter()
        m = arr.moments(3)
        _, ok = explicit_step(m)
        best = min(best, time.perf_counter() - t0)
        bad = int((~ok).sum())
    return best, bad


def main(argv: list[str] | None = None) -> int:
    return command.run(_main, argv, "agwire.wire.bench")


def _main(argv: list[str]) -> int:
    ap = command.Parser(prog="python -m agwire.wire.bench")
    ap.add_argument("--sizes", type=int, nargs="+", default=[10 ** 3, 10 ** 4, 10 ** 5, 10 ** 6])
    ap.add_argument("--repeat", type=int, default=3)
    a = ap.parse_args(argv)
    rows = [(n, *run(n, a.repeat)) for n in a.sizes]
    print("| nodes | time (s) | per node (ns) | growth exponent | explicit not taken |")
    print("|---|---|---|---|---|")
    for k, (n, t, bad) in enumerate(rows):
        g = (f"{np.log(t / rows[k - 1][1]) / np.log(n / rows[k - 1][0]):.2f}" if k else "-")
        print(f"| {n:.0e} | {t:.4f} | {t / n * 1e9:.0f} | {g} | {bad} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
