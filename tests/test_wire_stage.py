"""The explicit delay of a realistic stage net against ngspice, and the
two-pole model played back in ngspice."""
from __future__ import annotations

from pathlib import Path

import pytest

from agwire import gates
from agwire.wire import checks

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    return checks.stage_check(tmp_path_factory.mktemp("stage"), CASES / "stage_net.spef")


def test_stage_net_explicit_vs_ngspice(rows):
    # one row per (driver resistance, input, sink pin): 2 x 2 x 3
    assert len(rows) == len(checks.STAGE_RDRV) * 2 * 3
    for k, pct in enumerate(checks.PCT):
        for inp in ("step", "ramp"):
            sel = [r for r in rows if r.inp == inp]
            w = max(sel, key=lambda r: abs(r.explicit[k] - r.spice[k]) / checks.bound(r.spice[k]))
            print(f"{inp} t{pct}: worst error {100 * w.err(k):+.3f} % "
                  f"({(w.explicit[k] - w.spice[k]) * 1e12:+.3f} ps) at rdrv {w.rdrv:g} {w.pin}")
    for r in rows:
        for k in range(3):
            # The asked accuracy, max(5 %, 2 ps), at 50 % and (this being a
            # driver-dominated net where the two-pole model is at its best)
            # also at the reported 10 % and 90 % points.
            gates.WIRE_DELAY.check(abs(r.explicit[k] - r.spice[k]) / checks.bound(r.spice[k]),
                                   f"{r.inp} rdrv {r.rdrv:g} {r.pin} t{checks.PCT[k]}")


def test_two_pole_playback_in_ngspice(rows):
    worst_tree = max(abs(r.playback - r.spice[1]) / r.spice[1] for r in rows)
    worst_model = max(abs(r.playback - r.model_exact) / r.model_exact for r in rows)
    print(f"playback 50 %: vs full tree {100 * worst_tree:.4f} %, "
          f"vs brentq on the model {100 * worst_model:.2e} %")
    for r in rows:
        # The played-back model is the model: its distance to the full tree is
        # the model's own error, held to the same max(5 %, 2 ps) as the
        # explicit delay.
        gates.WIRE_DELAY.check(abs(r.playback - r.spice[1]) / checks.bound(r.spice[1]), r.pin)
        # and the circuit realises the model: ngspice with our settings is
        # within 0.1 % of exact (test_wire_spice), so the two must agree to it.
        gates.PLAYBACK.check(abs(r.playback - r.model_exact) / r.model_exact, r.pin)
