"""The ring's lap and period: OpenSTA on our Liberty and the stage-net SPEF,
against ngspice on the same open chain and on the closed ring extracted from
the routed layout, at both corners; the ring's power; planted faults, and
inputs removed or garbled, that each gate must catch."""
from __future__ import annotations

import math
import re

import pytest

from agwire import gates, spef
from agwire.char.kit import cell_span
from agwire.char.tables import pool
from agwire.ro import lap, magic_cap, rcx, ring
from agwire.ro import power as ro_power
from agwire.ro import spec as ro_spec
from conftest import CORNERS, TARGET, VALIDATION
from planted import Sub, copy_patched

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
    return lap.figures(edges)


@pytest.mark.parametrize("corner", CORNERS)
def test_input_slew_converges(sta_laps, spec, corner):
    """The input transition at lap_in is the slew the lap makes at lap_out,
    within the spec's convergence, inside the spec's count of iterations."""
    s = sta_laps[corner]
    assert s.converged and len(s.iterations) <= spec["sdc"]["slew_iterations_max"]
    *_, (i_r, i_f, o_r, o_f) = s.iterations
    assert max(abs(o_r - i_r), abs(o_f - i_f)) <= spec["sdc"]["slew_converged_ns"] * 1e-9
    assert s.slew == pytest.approx((o_r, o_f), rel=1e-9)


def test_lap_against_open_chain(sta_laps, runs, figures):
    """Rise lap, fall lap and period at every corner: OpenSTA against ngspice
    on the same open chain, held to the required 10 % and to the project's
    2 % goal (lap.misses, each corner and figure on its own)."""
    for corner in CORNERS:
        figures.setdefault("ro_open", {})[corner] = (sta_laps[corner], runs[corner][0])
        for k in EDGES:
            # the held figure is ngspice's own meas; the per-pin crossings agree with it
            e = runs[corner][0][k]
            assert e.path_delay == pytest.approx(e.meas, rel=1e-4), (corner, k)
    bad = lap.misses({c: _laps(sta_laps[c].edges) for c in CORNERS},
                     {c: _laps(runs[c][0]) for c in CORNERS})
    assert not bad, "\n".join(bad)


def test_period_against_closed_ring(sta_laps, runs, figures):
    """OpenSTA's period at every corner against the closed ring from the
    layout's own extraction (lap.misses, each corner on its own); the ring's
    period is the same at the tap and on the ring."""
    for corner in CORNERS:
        r = runs[corner][1]
        figures.setdefault("ro_closed", {})[corner] = r
        assert r.period_n6 == pytest.approx(r.period, rel=1e-3), corner
    bad = lap.misses({c: {"period": sta_laps[c].period} for c in CORNERS},
                     {c: {"period": runs[c][1].period} for c in CORNERS},
                     held=(gates.RO_PERIOD_CLOSED,))
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("corner", CORNERS)
def test_no_pin_past_max_transition(sta_laps, spec, corner):
    """The spec's limit: no pin of the lap sees a slew above max_transition."""
    lim = spec["limits"]["max_transition_ns"] * 1e-9
    for k in EDGES:
        worst = sta_laps[corner].edges[k].worst_slew()
        assert worst[1] <= lim, (corner, k, worst)


def test_ring_netlist_capacitance_is_the_c_only_total(ring_netlist, ro_layout, spec, figures):
    """Magic's extresist counts coupling twice (its ResReadCapacitor moves each
    coupling capacitance to the substrate while ext2spice keeps the original); the repair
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
    """Deliberate test bug: a copy of a Liberty text in which `cell`'s timing
    group from `related` has its cell_rise / cell_fall and rise_transition /
    fall_transition tables exchanged."""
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
    """Deliberate test bug: a copy of a Liberty text in which `cell`'s whole
    group is the one from `other` (the library of another corner)."""
    a, b = cell_span(text, cell)
    c, d = cell_span(other, cell)
    return text[:a] + other[c:d] + text[b:]


def _worst(s: dict, n: dict) -> tuple[str, float]:
    return lap.worst_error(s, n)


@pytest.mark.parametrize("fault", ["table_from_other_corner", "rise_fall_swapped"])
def test_ring_fault_moves_a_lap_past_its_bound(merged, runs, spec, tmp_path, fault, figures):
    """Stage 0's cell (isobufsrc_1, the lap's slowest stage) with its tables
    from tt_025C_1v80 in the tt_085C_1v60 library, or rise and fall swapped
    on its ring arc: OpenSTA's lap against the good open chain misses the
    goal (the swap misses the required 10 % too)."""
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
        assert not gates.RO_LAP.passes(e), (fault, k, e)


# The lap's shift under the wrong-temperature R (UNMET.md), OpenSTA against itself.
R_FAULT_SHIFT = -0.0023


class FaultMissed(AssertionError):
    """A planted fault that its gate let pass."""


def _cold_r(tmp_path):
    """Deliberate test bug: a copy of the 85 C SPEF fixture in which every
    stage net's resistors are those of the 25 C fixture (capacitance and
    connections kept)."""
    hot, cold = spef.read(rcx.fixture(TARGET)), spef.read(rcx.fixture(VALIDATION))
    res = {n.name: n.res for n in cold.nets}
    nets = [spef.Net(n.name, n.total_cap, n.conns, n.caps, n.couplings, res[n.name])
            for n in hot.nets]
    f = tmp_path / "cold_r.spef"
    spef.write(spef.Spef(hot.design, hot.header, hot.ports, nets), f)
    return f


@pytest.fixture(scope="module")
def cold_r_lap(merged, spec, tmp_path_factory):
    """OpenSTA's lap at 85 C on the SPEF with every stage net's R at 25 C."""
    wd = tmp_path_factory.mktemp("cold_r")
    return lap.sta_lap(merged[TARGET], TARGET, wd / "sta", spef_path=_cold_r(wd), spec=spec)


def test_wrong_temperature_r_shift_is_the_unmet_row(cold_r_lap, sta_laps):
    """The UNMET.md row's value: the laps' largest move under the 25 C R,
    OpenSTA against itself.  Not an xfail: a change fails the run until
    UNMET.md is updated (abs 0.05 points: OpenSTA's 6 printed digits move it
    by far less)."""
    shift = _worst(_laps(cold_r_lap.edges), _laps(sta_laps[TARGET].edges))[1]
    assert shift == pytest.approx(R_FAULT_SHIFT, abs=0.0005), f"UNMET.md is stale: {shift:+.4%}"


@pytest.mark.xfail(strict=True, raises=FaultMissed, reason="UNMET.md row: wire R at the wrong temperature moves the laps by 0.2 % at most")  # noqa: E501
def test_wrong_temperature_r_moves_a_lap_past_its_bound(cold_r_lap, runs, figures):
    """Every stage net's R from the 25 C extraction in the 85 C corner.  The
    stage nets are driver-dominated (kilo-ohm drivers, at most 0.33 kohm of
    wire): measured, the laps move by 0.2 % at most, inside every lap bound.
    The fixtures' byte-for-byte regeneration (tests/test_ro_extract.py)
    holds each net's R to the code; tests/test_ro_wire_temperature.py holds
    its temperature scaling to the kit's tc1/tc2."""
    k, e = _worst(_laps(cold_r_lap.edges), _laps(runs[TARGET][0]))
    figures.setdefault("ro_faults", {})["r_at_25C"] = (k, e)
    if gates.RO_LAP_GOAL.passes(e):
        raise FaultMissed(f"{k} lap {e:+.4%}: inside {gates.RO_LAP_GOAL.name}")


# -- the ring's power, end to end --------------------------------------------------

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


# -- each gate's input removed or garbled: it must fail, never pass on what is left --

def _without_net(corner: str, net: str, tmp_path):
    """Deliberate test bug: a copy of the corner's SPEF fixture without `net`'s
    *D_NET section (an input removed)."""
    src = rcx.fixture(corner)
    m = re.search(rf"^\*D_NET {net} .*?^\*END\n\n?", src.read_text(), re.M | re.S)
    assert m, f"{src}: no *D_NET {net} to remove"
    return copy_patched(src, Sub(src.name, m.group(0), "", "deliberate test bug: the SPEF "
                                 f"without net {net}"), tmp_path)


def test_period_gates_fail_without_a_stage_net(merged, spec, kit, tmp_path):
    """RO_LAP, RO_LAP_GOAL and RO_PERIOD_CLOSED read OpenSTA's lap on the SPEF:
    a SPEF without a stage net is an error naming the file and the net
    (OpenSTA alone would time that net as its pins' load and pass)."""
    bad = _without_net(TARGET, "n3", tmp_path)
    with pytest.raises(lap.LapError, match=rf"{re.escape(str(bad))}: no stage net n3"):
        lap.sta_lap(merged[TARGET], TARGET, tmp_path / "sta", spef_path=bad, spec=spec)
    # the open chain in ngspice reads the same SPEF through the same cut
    with pytest.raises(lap.LapError, match=r"no stage net n3"):
        lap.spice_lap(kit, TARGET, merged[TARGET], (1e-10, 1e-10), spef_path=bad, spec=spec,
                      subckts={}, workdir=tmp_path)


GOOD_MEAS = "@@ring ring_start=3.1e-08 ring_span=4.26e-08 ring_span_n6=4.26e-08 ring_ivpwr=-1.4e-05"


@pytest.mark.parametrize("log,why", [
    ("", r"found no 16 rising edges"),                               # no meas line
    (GOOD_MEAS.replace("ring_span=4.26e-08", "ring_span=nan"), r"ring_span = 'nan'"),
    (GOOD_MEAS.replace("=-1.4e-05", "=$&ring_ivpwr"), r"ring_ivpwr = '\$&ring_ivpwr'"),
    (GOOD_MEAS.replace("ring_span_n6=4.26e-08", "ring_span_n6="), r"ring_span_n6 = ''"),
    (GOOD_MEAS.replace("ring_span=4.26e-08", "ring_span=-4.26e-08"), r"span .* not positive"),
])
def test_closed_ring_garbled_meas_is_an_error(log, why):
    """The closed ring's period (RO_PERIOD_CLOSED) and power (RO_POWER) come
    from one meas line of its ngspice log: a line missing, or a value that is
    not a number (a meas that failed prints none), is an error naming the deck."""
    assert ring.meas(GOOD_MEAS, "ring.sp", 16, 1e-7)[1] == 4.26e-08
    with pytest.raises(ring.RingError, match=rf"^ring\.sp: .*{why}"):
        ring.meas(log, "ring.sp", 16, 1e-7)


def test_ring_power_gate_fails_on_a_garbled_report(merged, sta_laps, spec, tmp_path):
    """RO_POWER's OpenSTA side: a SPEF without a stage net is an error (its
    wire would be left out of the switching power), and a copy of
    report_power's log with its Total row removed or not a number is one too."""
    bad = _without_net(TARGET, "n5", tmp_path)
    with pytest.raises(ro_power.PowerError, match=rf"{re.escape(str(bad))}: no stage net n5"):
        ro_power.sta_power(merged[TARGET], TARGET, sta_laps[TARGET].period, tmp_path / "bad",
                           spef_path=bad, spec=spec)
    good = ro_power.sta_power(merged[TARGET], TARGET, sta_laps[TARGET].period, tmp_path / "good",
                              spec=spec)
    log = (tmp_path / "good" / "ring_power.log").read_text()
    assert ro_power.total_row(log, "ring_power.log") == good
    total = re.search(r"^Total\s.*$", log, re.M).group(0)
    for garbled, why in ((log.replace(total, ""), "no Total row"),
                         (log.replace(total, total.replace(total.split()[4], "nan")),
                          "Total row is not finite"),
                         (log.replace(total, total.replace(total.split()[4], "1.2.3")),
                          "Total row not understood"),
                         (log.replace("agwire-power", ""), "no report_power output")):
        with pytest.raises(ro_power.PowerError, match=rf"ring_power\.log: {why}"):
            ro_power.total_row(garbled, "ring_power.log")
    # the gate never passes an undecided figure
    assert not gates.RO_POWER.passes(math.nan) and not gates.RO_PERIOD_CLOSED.passes(math.nan)


# -- the closed ring's gap: the stage nets' capacitance as Magic extracts it --------

def _magic_wire_c(src, magic: dict, dst):
    """A copy of the SPEF `src` in which each stage net's capacitance, node by
    node, is scaled to Magic's wire capacitance of that net (magic_cap.net_caps'
    "wire"); R and connections kept.  Not a fault: the closed ring's own C."""
    sp = spef.read(src)
    nets = []
    for n in sp.nets:
        k = magic[n.name]["wire"] / n.total_cap
        nets.append(spef.Net(n.name, n.total_cap * k, n.conns, [(a, c * k) for a, c in n.caps],
                             [(a, b, c * k) for a, b, c in n.couplings], n.res))
    spef.write(spef.Spef(sp.design, sp.header, sp.ports, nets), dst)
    return dst


@pytest.fixture(scope="module")
def magic_wire(ro_layout, spec):
    """{stage net: Magic's capacitance in place, of its pins, of its wire}."""
    return magic_cap.net_caps(ro_layout, spec)


def test_period_with_magic_wire_capacitance(merged, kit, spec, sta_laps, magic_wire,
                                            tmp_path, figures):
    """How much of the closed ring's gap to OpenSTA is the extractors' wire
    capacitance: at TARGET, OpenSTA's lap and the open chain in ngspice on a
    copy of the SPEF whose stage nets carry Magic's wire C (the closed ring's
    extraction) instead of OpenRCX's; reports/ro.md sets them beside the
    closed ring.  On that copy the open chain still holds OpenSTA to the lap's
    gates (the same chain, only its C changed)."""
    base = spef.read(rcx.fixture(TARGET, spec))
    nets = [st.net for st in ro_spec.stages(spec)]
    # Magic / OpenRCX - 1 per net (magic_cap.ratios is OpenRCX / Magic - 1)
    ratio = {n: 1 / (1 + r) - 1 for n, r in magic_cap.ratios(
        {n.name: n.total_cap for n in base.nets}, magic_wire, nets).items()}
    f = _magic_wire_c(rcx.fixture(TARGET, spec), magic_wire, tmp_path / "magic_c.spef")
    for n in spef.read(f).nets:     # the copy carries Magic's C, to the SPEF's digits
        assert n.total_cap == pytest.approx(magic_wire[n.name]["wire"], rel=1e-5), n.name
    s = lap.sta_lap(merged[TARGET], TARGET, tmp_path / "sta", spef_path=f, spec=spec)
    n = lap.spice_lap(kit, TARGET, merged[TARGET], s.slew, spef_path=f, spec=spec,
                      workdir=tmp_path)
    figures["ro_magic_c"] = dict(corner=TARGET, ratio=ratio, sta_base=sta_laps[TARGET],
                                 sta=s, open=n)
    moved = s.period / sta_laps[TARGET].period - 1
    # Sanity: every stage's delay grows with its net's load and by less than
    # in proportion (the pins and the cells' own capacitance are not scaled),
    # so the period moves inside the span of the nets' ratios (and 0).
    lo, hi = min(0.0, *ratio.values()), max(0.0, *ratio.values())
    assert math.isfinite(moved) and lo <= moved <= hi, (moved, ratio)
    bad = lap.misses({TARGET: _laps(s.edges)}, {TARGET: _laps(n)})
    assert not bad, "\n".join(bad)
