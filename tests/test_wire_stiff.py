"""The stiff 10-capacitor tree (tests/cases/stiff10.spef), in the style of
Figure 1 of "An Explicit RC-Circuit Delay Approximation Based on the First
Three Moments of the Impulse Response" (Tutuianu, Dartu and Pileggi, Section
3.2), the three-moment paper: time constants 50 fs .. 4.5 ns, ideal source."""
from __future__ import annotations

from pathlib import Path

import pytest

from agwire import gates
from agwire.wire import checks

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    return checks.stiff_check(tmp_path_factory.mktemp("stiff"), CASES / "stiff10.spef")


def test_stiff_tree_report_and_bounds(rows):
    for r in rows:
        errs = " ".join(f"t{p}: {100 * (x - e) / e:+7.2f} %" for p, x, e in
                        zip(checks.PCT, r.explicit, r.eigen))
        print(f"{r.node:6s} {errs}   [{', '.join(r.fallback)}]")
    for r in rows:
        for k in range(3):
            # ngspice (tight) on this stiff tree agrees with the eigen
            # solution to the 0.1 % of test_wire_spice: both references hold.
            # (both driven by the same 1 fs edge)
            gates.NGSPICE_RC.check(abs(r.spice[k] - r.eigen_edge[k]) / r.eigen_edge[k], r.node)
            if r.fallback[k] == "none":
                # explicit vs the exact root of the same two-pole model: the
                # three-moment paper's "within a fraction of 1 percent" (Abstract)
                gates.TWOPOLE_ROOT.check(abs(r.explicit[k] - r.model_exact[k]) / r.model_exact[k],
                                         r.node)
    c4 = next(r for r in rows if r.node == "l4:A")
    # At C4, the node the three-moment paper studies (Section 3.2, Figure 2),
    # the 50 % point must meet the max(5 %, 2 ps) asked of the method.
    gates.WIRE_DELAY.check(abs(c4.explicit[1] - c4.eigen[1]) / checks.bound(c4.eigen[1]), "C4")
    for r in rows:
        # Where three moments cannot describe the node (near the source, with
        # slow distant tails) the 50 % result may be far off -- but never
        # silently: any 50 % value outside max(5 %, 2 ps) must carry a fallback.
        if not gates.WIRE_DELAY.passes(abs(r.explicit[1] - r.eigen[1]) / checks.bound(r.eigen[1])):
            assert r.fallback[1] != "none", r
