"""Every node's delay: the three-moment answer where it can be trusted, the
Krylov fallback (agwire.wire.krylov) where it cannot.

The screen decides per node from the tree alone, never from a reference:
the three-moment path is not trusted where it named a fallback of its own
(twopole.node_delay), or where its 50 % point disagrees with the tree's own
order-SCREEN_Q Krylov model (2 SCREEN_Q moments matched) by more than
SCREEN_REL of that model's value (or SCREEN_ABS).  Nodes near the source of
wire-dominated or stiff trees, whose response is a fast resistive jump and a
slow tail, are what three moments cannot describe.  That is the caveat of
"An Explicit RC-Circuit Delay Approximation Based on the First Three Moments
of the Impulse Response" (Tutuianu, Dartu and Pileggi, Section 5.2): its
delay is less precise where the second exponential has not decayed by the
first estimate t1.  The order-4 model sees the jump.  Its false negatives on
our tree sets are measured by tests/test_wire_nodes.py and reported in
reports/wire.md.
"""
from __future__ import annotations

from dataclasses import dataclass

from . import krylov
from .engine import from_tree
from .moments import RCTree
from .twopole import ModelError, node_delay

ALPHAS = (0.1, 0.5, 0.9)
SCREEN_Q = 4
SCREEN_REL = 0.01
SCREEN_ABS = 0.2e-12


@dataclass
class NodeRow:
    node: str
    moments: tuple[float, float, float, float]
    times: list[float]            # crossings of ALPHAS [s], from the input's start
    model: str                    # "explicit", "source_node", or the fallback's "krylov:q"
    fallback: str                 # what the three-moment path named ("none" if nothing)
    explicit: list[float] | None  # the three-moment path's own times, where it gave some


def _named(d) -> str:
    falls = [c.fallback for c in d.crossings]
    return "none" if all(f == "none" for f in falls) else ";".join(
        f"t{int(a * 100)}:{f}" for a, f in zip(ALPHAS, falls) if f != "none")


def tree_delays(tree: RCTree, nodes: list[str] | None = None, tt: float | None = None,
                q_max: int = krylov.Q_MAX, screen: bool = True) -> dict[str, NodeRow]:
    """{node: NodeRow} for `nodes` (every node but an ideally driven one by
    default), under a step (tt None) or a saturated ramp of 0-100 % time tt."""
    arr = from_tree(tree)
    m = arr.moments(3)
    nodes = nodes or [n for n in tree.order if not (n == tree.driver and tree.rdrv == 0.0)]
    idx = {n: i for i, n in enumerate(tree.order)}
    fb = None
    out = {}
    for n in nodes:
        mm = tuple(float(x) for x in m[:, idx[n]])
        try:
            d = node_delay(mm, ALPHAS, tt)
            named, times = _named(d), [c.t for c in d.crossings]
        except ModelError as e:
            d, named, times = None, f"model_error:{e}", None
        if d is not None and all(c.fallback == "source_node" for c in d.crossings):
            out[n] = NodeRow(n, mm, times, "source_node", "none", times)
            continue
        if fb is None:
            fb = krylov.Fallback(arr, list(tree.order), q_max)
        trusted = d is not None and named == "none"
        if trusted and screen:
            q = min(SCREEN_Q, max(fb.models))
            ref = fb.models[q].crossing(idx[n], 0.5, tt)
            trusted = abs(times[1] - ref) <= max(SCREEN_REL * abs(ref), SCREEN_ABS)
        if trusted:
            out[n] = NodeRow(n, mm, times, "explicit", named, times)
        else:
            k = fb.delay(n, ALPHAS, tt)
            out[n] = NodeRow(n, mm, k.times, k.label, named, times)
    return out
