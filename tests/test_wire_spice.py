"""ngspice itself on RC trees, against the eigen-exact solution."""
from __future__ import annotations

from agwire import gates
from agwire.wire import checks


def test_ngspice_tight_settings_within_0p1_percent(tmp_path):
    tight = checks.spice_selfcheck(tmp_path, "tight")
    for (inp, pct), (e, tree, node) in sorted(tight.items()):
        print(f"tight   {inp} {pct}%: worst {e:.2e} at {tree}/{node}")
    # The requirement on the deck's settings: < 0.1 % at 10/50/90 % on
    # step and ramp, every node of every reference tree (incl. the stiff one).
    gates.NGSPICE_RC.check(max(e for e, *_ in tight.values()), "tight settings")


def test_ngspice_default_settings_are_not_enough(tmp_path):
    default = checks.spice_selfcheck(tmp_path, "default")
    for (inp, pct), (e, tree, node) in sorted(default.items()):
        print(f"default {inp} {pct}%: worst {e:.2e} at {tree}/{node}")
    # The same comparison must be able to tell bad settings from good ones:
    # with ngspice's defaults it has to exceed the 0.1 % the tight run meets,
    # or the check above would prove nothing.
    assert not gates.NGSPICE_RC.passes(max(e for e, *_ in default.values()))
