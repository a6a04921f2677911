"""(e) Planted fault: m2 with the wrong sign in the moment recursion.

The fault is injected at agwire.wire.moments._M2_SIGN, so it propagates into
m3 exactly as a slip in the recursion would.  Net: checks.fault_tree(), a
random wire-dominated tree (default_rng(3), 12 nodes, 300 ohm driver) on
which the correct method meets the 50 % check at every node -- a check can
only be shown to catch a fault on a case it passes without it.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from agwire import gates, spef
from agwire.wire import checks, moments
from agwire.wire.twopole import ModelError, node_delay

CASES = Path(__file__).parent / "cases"


def test_m2_sign_fault_fails_the_50pct_check(tmp_path):
    f = checks.fault_check(tmp_path)
    print(f"correct: worst |err|/bound {f['ok_ratio']:.2f}; faulty: worst {f['fault_node']} "
          f"{100 * f['fault_rel']:+.2f} % ({f['fault_abs'] * 1e12:+.2f} ps), "
          f"|err|/bound {f['fault_ratio']:.2f}")
    # un-faulted, every node is inside max(5 %, 2 ps) ...
    gates.WIRE_DELAY.check(f["ok_ratio"], "m2 fault tree, no fault")
    # ... with the fault, the formulas (eqs. 26-28 + explicit delay) miss
    # the ngspice 50 % point of at least one node by more than that bound
    assert not gates.WIRE_DELAY.passes(f["fault_ratio"])
    # and the public path refuses the faulty moments outright (they no
    # longer alternate in sign): the tool itself never prints those numbers
    for n in f["nodes"]:
        with pytest.raises(ModelError, match="alternate"):
            node_delay(f["bad_moments"][n], (0.5,))


def test_m2_sign_fault_on_stage_net_is_screened(monkeypatch):
    # On the driver-dominated stage net the 50 % point hardly depends on m2
    # (the response is nearly one pole), so only the sign screen can catch
    # the fault there; it must.
    monkeypatch.setattr(moments, "_M2_SIGN", -1.0)
    net = spef.read(CASES / "stage_net.spef").net("n_stage")
    bad = net.tree(500.0).moments()
    for c in net.sinks():
        with pytest.raises(ModelError, match="alternate"):
            node_delay(bad[c.name], (0.5,))
