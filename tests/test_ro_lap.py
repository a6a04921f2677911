"""The ring's lap and period (issue 8): OpenSTA on our Liberty and the
stage-net SPEF, against ngspice on the same open chain and on the closed
ring extracted from the routed layout, at both corners; planted faults."""
from __future__ import annotations

import re

import pytest

from agwire import gates, spef
from agwire.char.kit import cell_span
from agwire.char.tables import pool
from agwire.ro import lap, magic_cap, rcx, ring
from agwire.ro import power as ro_power
from agwire.ro import spec as ro_spec
from conftest import CORNERS, TARGET, VALIDATION

EDGES = ("rise", "fall")


@pytest.fixture(scope="module")
def spec():
    return ro_spec.load()


@pytest.fixture(scope="module")
def sta_laps(merged, spec, tmp_path_factory):
    return {c: lap.sta_lap(merged[c], c, tmp_path_factory.mktemp(f"lap_{c}"), spec=spec)
            for c in CORNERS}


@pytest.fixture(scope="module")
def ring_netlist(ro_layout, kit, spec):
    return ring.extract(ro_layout, kit, spec)


@pytest.fixture(scope="module")
def runs(kit, merged, sta_laps, ring_netlist, spec, tmp_path_factory):
    """{corner: (open chain edges, closed ring run)}, every run in one pool."""
    wd = tmp_path_factory.mktemp("ro_runs")
    tasks = []
    for c in CORNERS:
        tasks.append(lambda c=c: lap.spice_lap(kit, c, merged[c], sta_laps[c].slew, spec=spec,
                                               workdir=wd))
        tasks.append(lambda c=c: ring.simulate(kit, c, ring_netlist, spec, workdir=wd,
                                               estimate=sta_laps[c].period))
    got = pool(tasks)
    return {c: (got[2 * i], got[2 * i + 1]) for i, c in enumerate(CORNERS)}


def _laps(edges) -> dict[str, float]:
    out = {k: edges[k].delay for k in EDGES}
    out["period"] = out["rise"] + out["fall"]
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_input_slew_converges(sta_laps, spec, corner):
    """The input transition at lap_in is the slew the lap makes at lap_out,
    within the spec's convergence, inside the spec's count of iterations."""
    s = sta_laps[corner]
    assert s.converged and len(s.iterations) <= spec["sdc"]["slew_iterations_max"]
    *_, (i_r, i_f, o_r, o_f) = s.iterations
    assert max(abs(o_r - i_r), abs(o_f - i_f)) <= spec["sdc"]["slew_converged_ns"] * 1e-9
    assert s.slew == pytest.approx((o_r, o_f), rel=1e-9)


@pytest.mark.parametrize("corner", CORNERS)
def test_lap_against_open_chain(sta_laps, runs, corner, figures):
    """Rise lap, fall lap and period: OpenSTA against ngspice on the same
    open chain, held to the users' 10 % and to the project's 2 % goal."""
    s, n = _laps(sta_laps[corner].edges), _laps(runs[corner][0])
    figures.setdefault("ro_open", {})[corner] = (sta_laps[corner], runs[corner][0])
    for k in EDGES:
        # the held figure is ngspice's own meas; the per-pin crossings agree with it
        e = runs[corner][0][k]
        assert e.path_delay == pytest.approx(e.meas, rel=1e-4), (corner, k)
    for k in s:
        e = s[k] / n[k] - 1
        gates.RO_LAP_BRIEF.check(e, f"{corner} {k}")
        gates.RO_LAP_GOAL.check(e, f"{corner} {k}")


@pytest.mark.parametrize("corner", CORNERS)
def test_period_against_closed_ring(sta_laps, runs, corner, figures):
    """OpenSTA's period against the closed ring from the layout's own
    extraction; the ring's period is the same at the tap and on the ring."""
    r = runs[corner][1]
    figures.setdefault("ro_closed", {})[corner] = r
    assert r.period_n6 == pytest.approx(r.period, rel=1e-3)
    gates.RO_PERIOD_CLOSED.check(sta_laps[corner].period / r.period - 1, corner)


@pytest.mark.parametrize("corner", CORNERS)
def test_no_pin_past_max_transition(sta_laps, spec, corner):
    """The spec's limit: no pin of the lap sees a slew above max_transition."""
    lim = spec["limits"]["max_transition_ns"] * 1e-9
    for k in EDGES:
        worst = max(sta_laps[corner].edges[k].slew.items(), key=lambda kv: kv[1])
        assert worst[1] <= lim, (corner, k, worst)


def test_ring_netlist_capacitance_is_the_c_only_total(ring_netlist, ro_layout, spec, figures):
    """Magic's extresist counts coupling twice (Magic issue 550); the repair
    (decks/ext2spice_rc.tcl) leaves each stage net with its C-only total:
    the capacitance on all of a net's nodes in the RC netlist against a
    C-only extraction of the same layout (agwire.ro.magic_cap), within 1 %
    (the two read the layout differently: fill flattened on read against
    all flattened)."""
    caps = magic_cap.node_caps(ring.body(ring_netlist), "ring RC netlist")
    c_only = magic_cap.net_caps(ro_layout, spec)
    got = {}
    for st in ro_spec.stages(spec):
        tot = sum(c for node, c in caps.items() if re.fullmatch(rf"{st.net}(\.[nt]\d+)?", node))
        got[st.net] = (tot, c_only[st.net]["total"])
        assert tot / c_only[st.net]["total"] - 1 == pytest.approx(0, abs=0.01), (st.net, tot)
    figures["ro_ring_caps"] = got


# -- planted faults: each moves a lap outside a bound against the good ngspice --

def _swap_arc(text: str, cell: str, related: str) -> str:
    a, b = cell_span(text, cell)
    seg = text[a:b]
    m = re.search(rf'timing \(\) {{\n(?:\s*/\*[^\n]*\*/\n)?\s*related_pin : "{related}";', seg)
    end = seg.index("\n      }\n", m.start())
    names = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
             "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
    swapped = re.sub(r"\b(cell_rise|cell_fall|rise_transition|fall_transition) \(",
                     lambda q: names[q.group(1)] + " (", seg[m.start():end])
    return text[:a] + seg[:m.start()] + swapped + seg[end:] + text[b:]


def _other_corner(text: str, other: str, cell: str) -> str:
    a, b = cell_span(text, cell)
    c, d = cell_span(other, cell)
    return text[:a] + other[c:d] + text[b:]


def _worst(s: dict, n: dict) -> tuple[str, float]:
    return max(((k, s[k] / n[k] - 1) for k in s), key=lambda kv: abs(kv[1]))


@pytest.mark.parametrize("fault", ["table_from_other_corner", "rise_fall_swapped"])
def test_ring_fault_moves_a_lap_past_its_bound(merged, runs, spec, tmp_path, fault, figures):
    """Stage 0's cell (isobufsrc_1, the lap's slowest stage) with its tables
    from tt_025C_1v80 in the tt_085C_1v60 library, or rise and fall swapped
    on its ring arc: OpenSTA's lap against the good open chain misses the
    goal (the swap misses the brief too)."""
    st = ro_spec.stages(spec)[0]
    good = merged[TARGET].read_text()
    bad = (_other_corner(good, merged[VALIDATION].read_text(), st.cell.name)
           if fault == "table_from_other_corner" else _swap_arc(good, st.cell.name, st.pin))
    assert bad != good
    lib = tmp_path / "bad.lib"
    lib.write_text(bad)
    s = lap.sta_lap(lib, TARGET, tmp_path / "sta", spec=spec)
    k, e = _worst(_laps(s.edges), _laps(runs[TARGET][0]))
    figures.setdefault("ro_faults", {})[fault] = (k, e)
    assert not gates.RO_LAP_GOAL.passes(e), (fault, k, e)
    if fault == "rise_fall_swapped":
        assert not gates.RO_LAP_BRIEF.passes(e), (fault, k, e)


# The lap's shift under the wrong-temperature R (UNMET.md), OpenSTA against itself.
R_FAULT_SHIFT = -0.0023


def _cold_r(tmp_path):
    """Every stage net's R from the 25 C extraction in the 85 C SPEF."""
    hot, cold = spef.read(rcx.fixture(TARGET)), spef.read(rcx.fixture(VALIDATION))
    res = {n.name: n.res for n in cold.nets}
    nets = [spef.Net(n.name, n.total_cap, n.conns, n.caps, n.couplings, res[n.name])
            for n in hot.nets]
    f = tmp_path / "cold_r.spef"
    spef.write(spef.Spef(hot.design, hot.header, hot.ports, nets), f)
    return f


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="UNMET.md row: wire R at the wrong temperature moves the laps by 0.2 % at most")  # noqa: E501
def test_wrong_temperature_r_moves_a_lap_past_its_bound(merged, runs, spec, tmp_path, figures):
    """Every stage net's R from the 25 C extraction in the 85 C corner.  The
    stage nets are driver-dominated (kilo-ohm drivers, at most 0.33 kohm of
    wire): measured, the laps move by 0.2 % at most, inside every lap bound.
    The fixtures' byte-for-byte regeneration (tests/test_ro_extract.py) is
    what holds each net's R today."""
    s = lap.sta_lap(merged[TARGET], TARGET, tmp_path / "sta", spef_path=_cold_r(tmp_path),
                    spec=spec)
    k, e = _worst(_laps(s.edges), _laps(runs[TARGET][0]))
    figures.setdefault("ro_faults", {})["r_at_25C"] = (k, e)
    good = _laps(lap.sta_lap(merged[TARGET], TARGET, tmp_path / "good", spec=spec).edges)
    shift = _worst(_laps(s.edges), good)[1]
    # the row's recorded value, so that a change fails the run until UNMET.md moves
    assert shift == pytest.approx(R_FAULT_SHIFT, abs=0.0005), f"UNMET.md is stale: {shift:+.4%}"
    assert not gates.RO_LAP_GOAL.passes(e), (k, e)


# -- the ring's power, end to end (issue 17) -------------------------------------

@pytest.fixture(scope="module")
def ring_power(merged, sta_laps, spec, tmp_path_factory):
    """{corner: (with the SPEF, pins only)}: OpenSTA's report_power with every
    ring pin at two transitions per OpenSTA's own period."""
    out = {}
    for c in CORNERS:
        wd = tmp_path_factory.mktemp(f"power_{c}")
        out[c] = tuple(ro_power.sta_power(merged[c], c, sta_laps[c].period, wd / str(p),
                                          spec=spec, parasitics=p) for p in (True, False))
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_ring_power_against_closed_ring(ring_power, runs, sta_laps, corner, figures):
    """OpenSTA's total against VPWR's power in the closed ring (ngspice,
    10 periods), with internal power in the split."""
    sta_p, pins = ring_power[corner]
    ng = runs[corner][1].power
    figures.setdefault("ring_power", {})[corner] = dict(
        sta=sta_p, pins_only=pins, ngspice=ng, period=sta_laps[corner].period,
        ring_period=runs[corner][1].period)
    assert sta_p.internal > 0.1 * sta_p.total, f"internal power {sta_p.internal:g} W of {sta_p.total:g}"
    assert 0 < sta_p.leakage < 1e-3 * sta_p.total
    assert pins.switching < sta_p.switching     # the SPEF's wire adds switching power
    gates.RO_POWER.check(sta_p.total / ng - 1, f"{corner}: OpenSTA {sta_p.total * 1e6:.2f} uW, "
                         f"ngspice {ng * 1e6:.2f} uW")
