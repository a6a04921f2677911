"""The three-moment wire model on the ring's extracted stage nets, each driven
as its own cell drives it (R_drv and ramp from our Liberty), against ngspice
transients of the same RC trees; and faults planted in copies of the model's
inputs and outputs, which the gate must catch."""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import matplotlib.image
import pytest

from agwire import arcs, gates, liberty, spef
from agwire.ro import spec as ro_spec
from agwire.ro import rcx, wire_check

SPEC = ro_spec.load()
CORNERS = [c["name"] for c in ro_spec.corners(SPEC)]
# The per-corner extractions of the ring's stage nets (tests/test_ro_extract.py).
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


def test_model_within_bound_of_ngspice(result, figures):
    _, rows = result
    figures["ro_wire"] = rows
    for k, p in enumerate(wire_check.PCT):
        for c in CORNERS:
            w = wire_check.worst([r for r in rows if r.corner == c], k)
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


# -- planted faults: each a copy of the model's input or output, ngspice as measured --

def _rdrv_x2(d: wire_check.Drive, rundir: Path) -> wire_check.Drive:
    """Deliberate test bug: a copy of the drive with R_drv doubled."""
    return replace(d, rdrv=2 * d.rdrv)


def _wire_r_x2(d: wire_check.Drive, rundir: Path) -> wire_check.Drive:
    """Deliberate test bug: a copy of the drive whose one-net SPEF is a copy
    of the one the model read, with every wire resistor doubled."""
    sp = spef.read(d.spef)
    sp.nets[0].res = [(a, b, 2 * r) for a, b, r in sp.nets[0].res]
    path = rundir / f"{d.corner}_{d.net}_{d.edge}_wire_r_x2.spef"
    path.parent.mkdir(parents=True, exist_ok=True)
    spef.write(sp, path)
    return replace(d, spef=path)


def _model_worst(drives, rows, plant, rundir: Path) -> tuple[float, wire_check.Row]:
    """Worst 50 % |error| / bound of the model run on each planted drive,
    against the same ngspice crossings as the good model."""
    ref = {(r.corner, r.net, r.edge, r.inp, r.pin): r for r in rows}
    got = []
    for d in drives:
        bad = plant(d, rundir)
        for inp in wire_check.INPUTS:
            for m in wire_check.model_rows(bad, inp):
                r = ref[d.corner, d.net, d.edge, inp, m["pin"]]
                got.append(replace(r, model=[m["t10"], m["t50"], m["t90"]]))
    w = wire_check.worst(got, 1)
    return w.ratio(1), w


def _t50_x106(rows) -> tuple[float, wire_check.Row]:
    """Deliberate test bug: a copy of the model's output at the sink of the
    longest t50 with that t50 times 1.06 (6 % there is both > 5 % and > 2 ps)."""
    r = max(rows, key=lambda r: r.spice[1])
    return replace(r, model=[r.model[0], 1.06 * r.model[1], r.model[2]]).ratio(1), r


PLANTED = {"rdrv_x2": lambda ds, rows, tmp: _model_worst(ds, rows, _rdrv_x2, tmp),
           "wire_r_x2": lambda ds, rows, tmp: _model_worst(ds, rows, _wire_r_x2, tmp),
           "t50_x1.06": lambda ds, rows, tmp: _t50_x106(rows)}


@pytest.mark.parametrize("fault", list(PLANTED))
def test_planted_fault_fails_the_gate(result, tmp_path, fault, figures):
    ratio, at = PLANTED[fault](*result, tmp_path)
    figures.setdefault("ro_wire_faults", {})[fault] = (ratio, f"{at.corner} {at.net} {at.pin} "
                                                              f"{at.edge} {at.inp}")
    print(f"{fault}: worst {ratio:.3g} x bound at {at.corner} {at.net} {at.pin} {at.edge} {at.inp}")
    # The model with the fault, against the same ngspice runs, must put at
    # least one sink past max(5 %, 2 ps).  Measured on the OpenRCX fixtures:
    # R_drv x2 19.9x, t50 x1.06 1.2x, wire R x2 1.46x the bound: wire R is a
    # small part of these driver-dominated delays, and only n6's sinks, behind
    # the ring's strongest driver, see it past the bound.
    with pytest.raises(gates.GateFailure):
        gates.WIRE_DELAY.check(ratio, fault)
