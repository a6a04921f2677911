"""The three-moment wire model on the ring's extracted stage nets, each driven
as its own cell drives it (R_drv and ramp from our Liberty), against ngspice
transients of the same RC trees (issue 7, part 5)."""
from __future__ import annotations

import matplotlib.image
import pytest

from agwire import arcs, gates, liberty
from agwire.ro import spec as ro_spec
from agwire.ro import rcx, wire_check

SPEC = ro_spec.load()
CORNERS = [c["name"] for c in ro_spec.corners(SPEC)]
# The per-corner extractions of the ring's stage nets (issue 7, part 4).
SPEFS = {c: rcx.fixture(c, SPEC) for c in CORNERS}
STAGES = ro_spec.stages(SPEC)


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    return wire_check.run(SPEFS, tmp_path_factory.mktemp("ro_wire"), SPEC)


def test_every_stage_net_sink_edge_and_input(result):
    drives, rows = result
    # one drive per corner, stage and output edge; one row per sink of it and
    # input (step, ramp): n6 has two sinks (s0:A and the tap), the rest one
    assert len(drives) == len(CORNERS) * len(STAGES) * 2
    assert len(rows) == len(CORNERS) * (len(STAGES) + 1) * 2 * 2
    assert {(d.corner, d.net) for d in drives} == {(c, s.net) for c in CORNERS for s in STAGES}


def test_rdrv_from_inside_the_tables(result):
    drives, _ = result
    for d in drives:
        print(f"{d.corner} {d.net} {d.cell} {d.edge}: C {d.load * 1e15:.2f} fF, slew "
              f"{d.slew_in * 1e12:.1f} ps, R_drv {d.rdrv:.0f} ohm (slew slope "
              f"{d.rdrv_slew:.0f}), ramp {d.ramp * 1e12:.1f} ps")
        arc = liberty.read_cell(wire_check.lib_path(d.corner, arcs.cell(d.cell)),
                                d.cell).arcs
        slews, loads, _ = next(a for (rel, _o), a in arc.items() if rel == "A") \
            .tables[f"cell_{d.edge}"]
        # R_drv is a slope between two load points of the table, at a slew
        # inside it: interpolated, never extrapolated past the characterised grid
        assert loads[0] <= d.load <= loads[-1], d
        assert slews[0] <= d.slew_in <= slews[-1], d
        # a driver resistance and a ramp at all (positive, finite)
        assert 0.0 < d.rdrv < float("inf") and 0.0 < d.ramp < float("inf"), d


def test_model_within_bound_of_ngspice(result):
    _, rows = result
    for k, p in enumerate(wire_check.PCT):
        for c in CORNERS:
            w = max((r for r in rows if r.corner == c), key=lambda r: r.ratio(k))
            print(f"{c} t{p}: worst {100 * w.err(k):+.4f} % "
                  f"({(w.model[k] - w.spice[k]) * 1e12:+.4f} ps, {w.ratio(k):.2e} of bound) "
                  f"at {w.net} {w.pin} {w.edge} {w.inp}")
    for r in rows:
        for k, p in enumerate(wire_check.PCT):
            # max(5 %, 2 ps) at 50 %, the asked accuracy.  10 % and 90 % are
            # held to the same bound: these nets are driver-dominated
            # (R_drv >= 2.4 kohm against <= 0.33 kohm of wire), where the
            # two-pole model is at its best; measured worst 1.4e-4 of the bound
            # (t10), 2.6e-5 at t50: ngspice's own resolution.
            gates.WIRE_DELAY.check(r.ratio(k), f"{r.corner} {r.net} {r.pin} {r.edge} "
                                               f"{r.inp} t{p}")


def test_histogram_written(result, tmp_path):
    _, rows = result
    path = wire_check.histogram(rows, tmp_path / "ro_wire_hist.png")
    img = matplotlib.image.imread(path)
    # the figure as drawn: 12 x 3.8 in at 100 dpi
    assert img.shape[:2] == (380, 1200)


@pytest.mark.parametrize("fault", wire_check.FAULTS)
def test_planted_fault_fails_the_gate(result, tmp_path, fault):
    drives, rows = result
    ratio, at = wire_check.planted(drives, rows, fault, tmp_path)
    print(f"{fault}: worst {ratio:.3g} x bound at {at.corner} {at.net} {at.pin} {at.edge} {at.inp}")
    # The model with the fault, against the same ngspice runs, must put at
    # least one sink past max(5 %, 2 ps).  Measured: R_drv x2 20x, t50 x1.06
    # 1.2x, wire R x2 1.29x (the flow's SPEF) and 1.47x (OpenRCX) the bound:
    # wire R is a small part of these driver-dominated delays, and only n6's
    # sinks, behind the ring's strongest driver, see it past the bound.
    with pytest.raises(gates.GateFailure):
        gates.WIRE_DELAY.check(ratio, fault)
