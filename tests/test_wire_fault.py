"""Planted fault: m2 with the wrong sign in the moment recursion.

The fault is tests/faults/wire_m2_wrong_sign.patch, applied by tests/planted.py to a
copy of agwire/wire: the copy's engine gives every node's m2 the wrong sign,
and m3, computed from it, carries the slip as a coding error in the recursion
would.  The product itself is not touched.  Net: a random wire-dominated tree
(default_rng(3), 12 nodes, 300 ohm driver) on which the correct method meets
the 50 % check at every node -- a check can only be shown to catch a fault on
a case it passes without it.  The figures of this run are the report's
(figures["wire_fault"], written to wire_fault.md by agwire.wire.report).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

import planted
from agwire import gates, spef
from agwire.wire import checks, sim
from agwire.wire.trees import random_tree
from agwire.wire.twopole import ModelError, explicit_crossing, node_delay, two_pole

CASES = Path(__file__).parent / "cases"
FAULT_SEED, FAULT_NODES, FAULT_RDRV = 3, 12, 300.0
PATCH = "wire_m2_wrong_sign"


def _fault_tree(trees=None):
    """The fault's tree, made by `trees` (the real module, or a patched copy's)."""
    make = trees.random_tree if trees else random_tree
    return make(np.random.default_rng(FAULT_SEED), FAULT_NODES, FAULT_RDRV, "fault")


@pytest.fixture(scope="module")
def faulty(tmp_path_factory):
    """The patched copy of agwire/wire (its delays module)."""
    return planted.import_patched("agwire.wire.delays", PATCH, tmp_path_factory.mktemp("m2"))


def _bad_moments(faulty, tree) -> dict[str, np.ndarray]:
    """{node: [m0 .. m3]} of `tree` by the copy's engine, as RCTree.moments reads them."""
    m = planted.submodule(faulty, "engine").from_tree(tree).moments(3)
    return {n: m[:, i].copy() for i, n in enumerate(tree.order)}


def test_the_patch_flips_m2_and_so_m3(faulty):
    """The copy differs from the product in the sign of m2 and m3 only, bit
    for bit: the planted fault is the slip it says and nothing else."""
    good = _fault_tree().moments()
    bad = _fault_tree(planted.submodule(faulty, "trees")).moments()
    assert set(bad) == set(good)
    for n in good:
        assert np.array_equal(bad[n], good[n] * [1, 1, -1, -1]), n


def test_a_patch_that_does_not_apply_fails(tmp_path):
    """A fault that cannot be planted is an error, never a pass unplanted:
    a context line that no longer matches, and a patch whose first line does
    not say it is a deliberate test bug."""
    text = (planted.FAULTS / f"{PATCH}.patch").read_text()
    stale = tmp_path / "stale.patch"
    stale.write_text(text.replace("m[0] = 1.0", "m[0] = 2.0"))
    with pytest.raises(planted.PatchError, match="does not match"):
        planted.import_patched("agwire.wire.delays", stale, tmp_path / "a")
    unsaid = tmp_path / "unsaid.patch"
    unsaid.write_text("".join(text.splitlines(keepends=True)[1:]))
    with pytest.raises(planted.PatchError, match="deliberate test bug"):
        planted.import_patched("agwire.wire.delays", unsaid, tmp_path / "b")


def test_m2_sign_fault_fails_the_50pct_check(tmp_path, faulty, figures):
    tree = _fault_tree()
    nodes = checks.probes(tree)
    w = sim.simulate([[sim.Case(tree, None, nodes)]], tmp_path / "fault")[0][0]
    ref = {n: v[0] for n, v in sim.crossings(w, (0.5,)).items()}
    good = tree.moments()
    bad = _bad_moments(faulty, tree)
    ok = {n: node_delay(good[n], (0.5,)).crossings[0].t - ref[n] for n in nodes}
    ko = {n: explicit_crossing(two_pole(*bad[n]), 0.5).t - ref[n] for n in nodes}
    ok_ratio = max(abs(ok[n]) / checks.bound(ref[n]) for n in nodes)
    worst = max(nodes, key=lambda n: abs(ko[n]) / checks.bound(ref[n]))
    ratio = abs(ko[worst]) / checks.bound(ref[worst])
    figures["wire_fault"] = {"seed": FAULT_SEED, "nodes": FAULT_NODES, "rdrv": FAULT_RDRV,
                             "ok_ratio": ok_ratio, "fault_node": worst,
                             "fault_rel": ko[worst] / ref[worst], "fault_abs": ko[worst],
                             "fault_ratio": ratio}
    print(f"correct: worst |err|/bound {ok_ratio:.2f}; faulty: worst {worst} "
          f"{100 * ko[worst] / ref[worst]:+.2f} % ({ko[worst] * 1e12:+.2f} ps), "
          f"|err|/bound {ratio:.2f}")
    # un-faulted, every node is inside max(5 %, 2 ps) ...
    gates.WIRE_DELAY.check(ok_ratio, "m2 fault tree, no fault")
    # ... with the fault, the formulas (eqs. 26-28 + explicit delay) miss
    # the ngspice 50 % point of at least one node by more than that bound
    assert not gates.WIRE_DELAY.passes(ratio)
    # and the public path refuses the faulty moments outright (they no
    # longer alternate in sign) ...
    for n in nodes:
        with pytest.raises(ModelError, match="alternate"):
            node_delay(bad[n], (0.5,))
    # ... so the copy's own delays never report them: every node goes to
    # the Krylov model, which reads no moment
    rows = faulty.tree_delays(tree)
    assert all(r.model.startswith("krylov") and r.fallback.startswith("model_error")
               for r in rows.values()), {n: r.model for n, r in rows.items()}


def test_m2_sign_fault_on_stage_net_is_screened(tmp_path, faulty, figures):
    """On the driver-dominated stage net the 50 % point hardly depends on m2
    (the response is nearly one pole), so the 50 % check alone misses the
    fault there and only the sign screen can catch it; it must, at every
    sink, driver and input."""
    net = spef.read(CASES / "stage_net.spef").net("n_stage")
    pins = [c.name for c in net.sinks()]
    todo = [(rd, tt) for rd in checks.STAGE_RDRV for tt in (None, checks.STAGE_RAMP)]
    waves = sim.simulate([[sim.Case(net.tree(rd), tt, pins) for rd, tt in todo]],
                         tmp_path / "stage")[0]
    worst, refused = (0.0, 0.0), 0
    for (rd, tt), w in zip(todo, waves):
        ref = {n: v[0] for n, v in sim.crossings(w, (0.5,)).items()}
        bad = _bad_moments(faulty, net.tree(rd))
        for p in pins:
            e = explicit_crossing(two_pole(*bad[p]), 0.5, tt).t - ref[p]
            worst = max(worst, (abs(e) / checks.bound(ref[p]), e / ref[p]))
            with pytest.raises(ModelError, match="alternate"):
                node_delay(bad[p], (0.5,), tt)
            refused += 1
    figures["wire_fault_stage"] = {"ratio": worst[0], "rel": worst[1], "refused": refused,
                                   "cases": len(todo) * len(pins)}
    print(f"stage net: faulty formulas worst |err|/bound {worst[0]:.2f} "
          f"({100 * worst[1]:+.2f} %); refused {refused}/{len(todo) * len(pins)}")
    # what the report says of this net: the 50 % check alone passes the fault
    assert gates.WIRE_DELAY.passes(worst[0]), worst
