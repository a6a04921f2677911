"""Sign-off gates of the routed ring: DRC by Magic and by KLayout, LVS by
Magic and Netgen, the power grid check, and the flow's own antenna, routing,
power, floating-net and placement reports.  Every gate also meets a planted
fault that it must catch: each is a deliberate test bug applied to a copy of
the flow's output (the GDS, the netlist, the database, a log), by a script
under tests/faults/ or a substitution stated here.  Each records its figures
for reports/ro_layout.md."""
import json
import re
import shutil
from pathlib import Path

import pytest

from agwire import gates
from agwire.char import tables
from agwire.decks import render_file
from agwire.ro import drc, lvs, signoff
from planted import FAULTS, Sub, copy_patched

# Planted DRC squares, 0.1 um a side (database units of 1 nm): below both the
# met1 minimum width (0.14 um) and area (0.083 um^2).  One in the top cell
# outside the core (nothing is drawn below 10 um), one inside the tie cell's
# master, between its rails where it has no met1, so that a count that missed
# the hierarchy would miss it.
PLANTS = (("agwire_ro", 3000, 3000), ("sky130_fd_sc_hd__conb_1", 180, 1310))
SIDE = 100


def _klayout(script: Path, work: Path, **fields) -> str:
    """A KLayout script of tests/faults/ rendered into `work` and run in batch; its output."""
    work.mkdir(parents=True, exist_ok=True)
    deck = work / script.name
    deck.write_text(render_file(script, **fields))
    log = work / f"{script.stem}.log"
    signoff.run(["klayout", "-b", "-r", str(deck)], work, log)
    return log.read_text()


def _plant_met1(gds: Path, out: Path, work: Path, cell: str, x: int, y: int) -> Path:
    """A copy of `gds` with tests/faults/ro_met1_square.rb's square in `cell`."""
    text = _klayout(FAULTS / "ro_met1_square.rb", work, src=gds.resolve(), dst=out.resolve(),
                    cell=cell, layer=68, datatype=20, x0=x, y0=y, x1=x + SIDE, y1=y + SIDE)
    assert "planted" in text.splitlines(), f"the met1 square was not planted in {cell}"
    return out


@pytest.fixture(scope="session")
def drc_runs(ro_layout, tmp_path_factory):
    """{(tool, "clean"|"planted"): DrcResult}, at most AGWIRE_WORKERS tools at once."""
    work = tmp_path_factory.mktemp("drc")
    planted = ro_layout.gds
    for i, (cell, x, y) in enumerate(PLANTS):
        planted = _plant_met1(planted, work / f"planted{i}.gds", work / f"plant{i}", cell, x, y)
    keys = [(t, k) for k in ("clean", "planted") for t in ("magic", "klayout")]
    got = tables.pool([
        (lambda t=t, k=k: getattr(drc, t)(ro_layout.gds if k == "clean" else planted,
                                          work / f"{t}_{k}"))
        for t, k in keys])
    return dict(zip(keys, got))


@pytest.mark.parametrize("tool", ["magic", "klayout"])
def test_drc_clean(drc_runs, tool, figures):
    r = drc_runs[(tool, "clean")]
    figures.setdefault("ro_drc", {})[(tool, "clean")] = r
    gates.RO_DRC.check(r.count, f"{tool}: {r.rules} (report {r.report})")


@pytest.mark.parametrize("tool,width,area", [("magic", r"\(met1\.1\)", r"\(met1\.6\)"),
                                             ("klayout", r"^m1\.1$", r"^m1\.6$")])
def test_drc_planted_met1_square_is_caught(drc_runs, tool, width, area, figures):
    r = drc_runs[(tool, "planted")]
    figures.setdefault("ro_drc", {})[(tool, "planted")] = r
    figures["ro_drc_plants"] = PLANTS
    # Each 0.1 um square breaks the met1 width rule (0.14 um) ...
    assert len(drc.rule_names(r, width)) >= 1, r.rules
    # ... and the area rule (0.083 um^2) once per square: both squares, the
    # one inside a cell master too, or the count is not of the whole hierarchy.
    assert sum(r.rules[n] for n in drc.rule_names(r, area)) >= len(PLANTS), r.rules
    # Nothing but the planted metal was added: every rule reported is a met1 one.
    assert all(re.search(r"met1|Metal1|^m1\.", n) for n in r.rules), r.rules


# -- LVS ------------------------------------------------------------------------

def _kapwr_instances(verilog) -> int:
    return len(re.findall(r"\.KAPWR\(", verilog.read_text()))


@pytest.fixture(scope="session")
def extractions(ro_layout, tmp_path_factory):
    """Magic's netlists of the layout as routed and of a copy without its
    KAPWR bridges (tests/faults/ro_unbridge.rb)."""
    work = tmp_path_factory.mktemp("lvs")
    cut = work / "unbridged.gds"
    text = _klayout(FAULTS / "ro_unbridge.rb", work / "cut", src=ro_layout.gds.resolve(),
                    dst=cut.resolve())
    m = re.search(r"^bridges (\d+)$", text, re.M)
    assert m, f"the bridge cut did not finish:\n{text[-500:]}"
    n = int(m.group(1))
    kept, unbridged = tables.pool([
        lambda: lvs.extract(ro_layout.gds, work / "kept"),
        lambda: lvs.extract(cut, work / "unbridged")])
    return {"kept": kept, "unbridged": unbridged, "bridges": n, "work": work}


def test_lvs_matches(ro_layout, extractions, figures):
    r = lvs.run(ro_layout.gds, ro_layout.pwr_verilog, extractions["work"] / "good",
                layout=extractions["kept"])
    figures.setdefault("ro_lvs", {})["clean"] = r
    # Sign-off: Netgen's final verdict, every cell matched with no bad net or device.
    assert r.match, f"{r.verdict} (report {r.report})"
    # The ring's 9 instances (7 stages, tap, tie) on both sides; fill and tap
    # cells are ignored by the kit's setup.
    assert r.devices == (9, 9)
    assert r.nets[0] == r.nets[1]


# s2's ring input and sleep exchanged, as the flow writes the instance.
SWAP_S2 = Sub("agwire_ro.pwr.v", " s2 (.A(n1),\n    .SLEEP(sleep),", " s2 (.A(sleep),\n    .SLEEP(n1),",
              "deliberate test bug: s2's pins A and SLEEP swapped in a copy of the netlist")


def test_lvs_swapped_pins_fail(ro_layout, extractions, figures):
    work = extractions["work"] / "swapped"
    bad = copy_patched(ro_layout.pwr_verilog, SWAP_S2, work)
    r = lvs.run(ro_layout.gds, bad, work, layout=extractions["kept"])
    figures.setdefault("ro_lvs", {})["swapped"] = r
    # A wrong netlist must not match.
    assert not r.match, r.verdict


def test_lvs_without_kapwr_bridges_fails(ro_layout, extractions, figures):
    n = _kapwr_instances(ro_layout.pwr_verilog)
    # One bridge per kapwr cell of the netlist (4: s1, s3, s5, s6).
    assert extractions["bridges"] == n == 4
    kept = lvs.kapwr_nets(extractions["kept"][0])
    cut = lvs.kapwr_nets(extractions["unbridged"][0])
    # With the bridges every KAPWR pin is on VPWR; without them none is: the
    # fault is the open KAPWR, nothing else.
    assert sum(net == "VPWR" for net in kept.values()) == n, kept
    assert sum(net == "VPWR" for net in cut.values()) == 0, cut
    r = lvs.run(ro_layout.gds, ro_layout.pwr_verilog, extractions["work"] / "no_bridge",
                layout=extractions["unbridged"])
    figures.setdefault("ro_lvs", {}).update(unbridged=r, bridges=extractions["bridges"])
    assert not r.match, r.verdict
    # Netgen sees it so: one extra layout net per open KAPWR, devices alike.
    assert r.nets[0] - r.nets[1] == n and r.devices[0] == r.devices[1]


def test_escaped_names_are_renamed_before_netgen(tmp_path):
    v = tmp_path / "e.v"
    v.write_text("module t (a);\n input a;\n wire \\n.x[1] ;\n"
                 " c u (.A(a), .Y(\\n.x[1] ));\nendmodule\n")
    text = lvs.plain_names(v, tmp_path / "w").read_text()
    # Netgen merges escaped names: none may be left, each renamed alike.
    assert text.count("\\") == 0 and text.count("n_x_1_ ") == 2, text
    v.write_text(v.read_text().replace("input a;", "input a;\n wire n_x_1_;"))
    # A rename onto a name already there would join two nets: an error instead.
    with pytest.raises(lvs.SignoffError, match=r"e\.v: escaped name"):
        lvs.plain_names(v, tmp_path / "w2")


def test_missing_gds_is_an_error(tmp_path):
    # Bad input: one line naming the file, before any tool runs.
    with pytest.raises(signoff.SignoffError, match=r"none\.gds: no GDS"):
        drc.magic(tmp_path / "none.gds", tmp_path)


# -- the power grid, as routed and without the bridges ----------------------------

def _unbridged_odb(odb: Path, work: Path) -> tuple[Path, int]:
    """A copy of the database without its KAPWR bridges
    (tests/faults/ro_unbridge_odb.tcl); (path, bridges removed)."""
    work.mkdir(parents=True, exist_ok=True)
    out = work / "unbridged.odb"
    script = work / "ro_unbridge_odb.tcl"
    script.write_text(render_file(FAULTS / "ro_unbridge_odb.tcl", odb=odb.resolve(),
                                  dst=out.resolve()))
    p = signoff.openroad(script, work)
    m = re.search(r"^bridges (\d+)$", p.stdout, re.M)
    assert p.returncode == 0 and m and out.is_file(), f"the bridge cut failed:\n{p.stdout[-500:]}"
    return out, int(m.group(1))


def test_power_grid_needs_the_kapwr_bridges(ro_layout, tmp_path, figures):
    kept = signoff.psm(ro_layout.odb, tmp_path / "kept")
    odb, removed = _unbridged_odb(ro_layout.odb, tmp_path / "cut")
    cut = signoff.psm(odb, tmp_path / "cut_psm")
    figures["ro_psm"] = {"kept": kept, "cut": cut}
    n = _kapwr_instances(ro_layout.pwr_verilog)
    # One bridge per kapwr cell as routed, all of them removed in the copy.
    assert kept.bridges == removed == n and cut.bridges == 0
    # As routed: VPWR connected, no PSM warning or error at all.
    assert kept.connected and len(kept.codes) == 0, kept.codes
    # Bridges cut: the check fails with PSM-0069, one unconnected KAPWR per cell (PSM-0039).
    assert not cut.connected and "PSM-0069" in cut.codes
    assert cut.codes.count("PSM-0039") == n, cut.codes


# -- the flow's own reports ----------------------------------------------------------

CHECKS = {"antenna": lambda lg, rp: signoff.antenna(lg),
          "route_drc": signoff.route_drc,
          "power_grid": lambda lg, rp: signoff.power_grid(lg),
          "floating": lambda lg, rp: signoff.floating(lg),
          "placement": lambda lg, rp: signoff.placement(lg)}


def _last(pattern, repl):
    """Deliberate test bug: an edit that replaces the last match of `pattern`
    in the text of a copied log with `repl`."""
    def edit(text):
        m = list(re.finditer(pattern, text))[-1]
        return text[:m.start()] + repl + text[m.end():]
    return edit


def _metric(key, value):
    """Deliberate test bug: an edit that rewrites the text of a copied JSON
    metrics file with metric `key` set to `value`."""
    def edit(text):
        d = json.loads(text)
        d[key] = value
        return json.dumps(d)
    return edit


PLANTED_LOGS = {
    "antenna": ("5_2_route.log", _last(r"Found 0 net violations", "Found 2 net violations")),
    "route_drc": ("5_2_route.log", _last(r"Number of violations = 0\.", "Number of violations = 3.")),
    "power_grid": ("6_report.log", _last(r"\[INFO PSM-0040\] All shapes on net VGND are connected\.",
                                         "[ERROR PSM-0069] Check connectivity failed on VGND.")),
    "floating": ("3_4_place_resized.json", _metric("placeopt__timing__drv__floating__nets", 1)),
    "placement": ("5_3_fillcell.json", _metric("design__violations", 1)),
}


@pytest.mark.parametrize("name", list(CHECKS))
def test_flow_report_clean(ro_layout, name, figures):
    c = CHECKS[name](ro_layout.logs, ro_layout.reports)
    figures.setdefault("ro_flow", {})[name] = c
    # Sign-off: the flow reported no violation of this kind (c.what says which).
    gates.RO_FLOW.check(c.count, f"{c.name} ({c.what}) in {c.source}")


@pytest.mark.parametrize("name", list(PLANTED_LOGS))
def test_flow_report_planted_violation_is_read(ro_layout, tmp_path, name):
    logs, reports = tmp_path / "logs", tmp_path / "reports"
    shutil.copytree(ro_layout.logs, logs)
    reports.mkdir()
    shutil.copy(ro_layout.reports / "5_route_drc.rpt", reports)
    file, edit = PLANTED_LOGS[name]
    old = (logs / file).read_text()
    new = edit(old)
    assert new != old, "the fault was not planted"
    (logs / file).write_text(new)
    # A copied log with one non-zero count must be read as failing.
    assert CHECKS[name](logs, reports).count >= 1


def test_flow_report_missing_line_is_an_error(ro_layout, tmp_path):
    logs = tmp_path / "logs"
    shutil.copytree(ro_layout.logs, logs)
    (logs / "5_2_route.log").write_text("not the router's log\n")
    # A log without the line is bad input: an error naming the file, not a pass.
    with pytest.raises(signoff.SignoffError, match=r"5_2_route\.log: no line"):
        signoff.antenna(logs)
