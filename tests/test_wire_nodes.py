"""Wire delay at every node of any RC tree: the three-moment answer
where the screen trusts it, the Krylov fallback elsewhere, held to
max(5 %, 2 ps) at every node of four kinds of random trees under a step and
two saturated ramps, against the exact eigen solution (itself within 0.1 %
of ngspice at our settings: tests/test_wire_spice.py, test_wire_stiff.py)."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

import planted
from agwire import gates, spef
from agwire.wire import checks, krylov, trees
from agwire.wire.delays import tree_delays
from agwire.wire.exact import exact

CASES = Path(__file__).parent / "cases"
SETS = [(k, i) for k in trees.KINDS for i in checks.NODE_INPUTS]


@pytest.fixture(scope="module")
def results():
    return {(k, i): checks.every_node(k, checks.NODE_INPUTS[i]) for k, i in SETS}


@pytest.mark.parametrize("kind,inp", SETS)
def test_every_node_within_bound(results, kind, inp, figures):
    """t50 within max(5 %, 2 ps) of the exact solution at every node."""
    r = results[(kind, inp)]
    figures.setdefault("wire_nodes", {})[(kind, inp)] = r
    assert len(r.t50) == len(r.ratio), (kind, inp)     # every node judged
    bad = checks.node_misses(r.t50)
    assert not bad, f"{kind}, {inp}, t50:\n" + "\n".join(bad)


def test_the_sets_are_hard(results):
    """The sets hold nodes that three moments miss (else the fallback is
    untested): the three-moment path alone leaves nodes outside the bound
    in every kind but the H-trees, whose response is near one pole."""
    for kind in trees.KINDS:
        worst = max(float(np.max(results[(kind, i)].before)) for i in checks.NODE_INPUTS)
        if kind != "H-tree":
            assert worst > 1.0, (kind, worst)


def test_the_screen_lets_no_bad_node_through(results):
    """Its false negatives on our sets: none."""
    assert sum(r.false_negatives for r in results.values()) == 0


@pytest.mark.parametrize("rdrv", [0.0, 964.0])
def test_stiff_tree_every_node(rdrv):
    """The stiff 10-node tree (tests/cases/stiff10.spef: the kind of Figure 1
    of "An Explicit RC-Circuit Delay Approximation Based on the First Three
    Moments of the Impulse Response", Section 3.2), ideal and through 964 ohm:
    every node within the bound, step and 50 ps ramp."""
    tree = spef.read(CASES / "stiff10.spef").net("stiff").tree(rdrv)
    ex = exact(tree)
    for tt in (None, 50e-12):
        got = tree_delays(tree, tt=tt)
        bad = checks.node_misses({f"{n} {r.model}": (r.times[1],
                                                     ex.crossing(ex.index(n), 0.5, tt))
                                  for n, r in got.items()})
        assert not bad, "\n".join(bad)


# Deliberate test bug: the Krylov fallback (and the screen's model) capped at
# order 1, the Elmore single pole, in a copy of agwire/wire.
ORDER_ONE = planted.Sub("agwire/wire/krylov.py", "\nQ_MAX = 12\n", "\nQ_MAX = 1\n",
                        "deliberate test bug: the Krylov fallback capped at order 1")


def test_fallback_of_order_one_fails(results, tmp_path):
    """The fallback forced to order 1 (ORDER_ONE, a patched copy) misses the
    bound at some node of the stiff set under a step, which the real one meets."""
    gates.WIRE_DELAY.check(float(results[("stiff", "step")].ratio[:, 1].max()), "stiff, step")
    bad = planted.import_patched("agwire.wire.checks", ORDER_ONE, tmp_path)
    assert planted.submodule(bad, "krylov").Q_MAX == 1
    r = bad.every_node("stiff", None)
    assert not gates.WIRE_DELAY.passes(float(r.ratio[:, 1].max()))


def test_fallback_poles_are_real_and_negative():
    """By construction: every order's poles on every tree of the sets."""
    for kind, gen in trees.KINDS.items():
        rng = np.random.default_rng(checks.NODE_SEED)
        for k in range(3):
            t = gen(rng, k)
            fb = krylov.Fallback(__import__("agwire.wire.engine", fromlist=["x"]).from_tree(t),
                                 list(t.order))
            for q, m in fb.models.items():
                assert np.all(np.isfinite(m.poles)) and np.all(m.poles > 0), (kind, q)


def test_vector_explicit_is_node_delays():
    """The benchmark's vectorised explicit delay is node_delay's own where
    node_delay takes no fallback (same formulas, eqs. 26-28, 34, 35)."""
    from agwire.wire import bench
    from agwire.wire.twopole import node_delay
    arr = bench.random_arrays(300)
    m = arr.moments(3)
    t, ok = bench.explicit_step(m)
    assert ok.sum() > 100
    for i in np.nonzero(ok)[0]:
        d = node_delay(m[:, i], (0.5,))
        if d.crossings[0].fallback == "none":
            assert t[i] == pytest.approx(d.crossings[0].t, rel=1e-9), i


def test_json_rows_name_the_model(tmp_path):
    """`agwire wire --json` says which model each row's times came from."""
    import json
    import subprocess
    import sys
    p = subprocess.run([sys.executable, "-m", "agwire", "wire", str(CASES / "stiff10.spef"),
                        "--json"], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    rows = json.loads(p.stdout)
    assert {r["model"].split(":")[0] for r in rows} <= {"explicit", "krylov", "source_node"}
    assert any(r["model"].startswith("krylov:") for r in rows)
