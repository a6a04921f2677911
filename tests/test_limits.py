"""Limits that agree with each other: each output's
max_capacitance is where its slowest arc, at the largest slew of the
library's own input edges (the driver waveform in lib/, the linear ramp in
lib/ramp/), reaches the header's default_max_transition, measured; the
tables, an independent deck and OpenSTA all agree there, in every library."""
from __future__ import annotations

import re

import numpy as np
import pytest

from agwire import arcs, checks, gates, liberty, sta
from agwire.char import driver, limits, reference, tables
from agwire.decks import render_file
from agwire.liberty import writer
from conftest import (CELLS, CORNERS, LIB, RAMP_LIB, REPO, SAMPLE, TARGET, lib_drive, lib_file,
                      short)
from test_flow import KIT_FIRST

ROOT = {"driver": LIB, "ramp": RAMP_LIB}           # each library by its input edges
PAIRS = [(c, cor, kind) for kind in ROOT for c in CELLS for cor in CORNERS]
_IDS = lambda x: short(x) if "__" in x else x      # noqa: E731


def rounding_steps(path, cell, written_only: bool = False) -> float:
    """How far below the measured crossing the written max_capacitance lies,
    in limits.ROUND_F steps: (max_transition - the slowest table transition at
    the largest slew and max_capacitance) over that table's slope in load
    between its last two loads (gates.LIMIT_ROUNDING).  `written_only`: over
    the arcs the file holds (a library that leaves some out), at least one."""
    c = arcs.cell(cell)
    v = liberty.read_cell(path, cell)
    p = v.pins[c.output]
    worst = None
    held = [a for a in c.arcs if not written_only or (a.related, c.output) in v.arcs]
    if not held:
        raise AssertionError(f"{path}: no arc written to hold max_capacitance to")
    for a in held:
        for t in ("rise_transition", "fall_transition"):
            _, y, z = v.arcs[(a.related, c.output)].tables[t]
            cand = (liberty.lookup(v.arcs[(a.related, c.output)].tables[t], tables.SLEWS[-1],
                                   p.max_capacitance),
                    (z[-1, -1] - z[-1, -2]) / (y[-1] - y[-2]))
            if worst is None or not cand[0] <= worst[0]:      # the slowest; a NaN kept
                worst = cand
    return float((p.max_transition - worst[0]) / worst[1] / limits.ROUND_F)


def _at_limit(path, cell):
    """(max_capacitance, max_transition, worst table transition there) [F, s, s]."""
    c = arcs.cell(cell)
    v = liberty.read_cell(path, cell)
    p = v.pins[c.output]
    at = lambda a, t: liberty.lookup(v.arcs[(a.related, c.output)].tables[t],  # noqa: E731
                                     tables.SLEWS[-1], p.max_capacitance)
    worst = float(limits.slowest([(at(a, "rise_transition"), at(a, "fall_transition"))
                                  for a in c.arcs], 1)[0])
    return p.max_capacitance, p.max_transition, worst


@pytest.mark.parametrize("cell,corner,kind", PAIRS, ids=_IDS)
def test_tables_at_max_capacitance_meet_max_transition(kit, cell, corner, kind, figures):
    """At max_capacitance and the largest slew every table transition is at
    most max_transition, which is the header's default_max_transition on
    every output, and max_capacitance is the limit measured with the
    library's own input edges (arcs.CELLS), rounded down by less than its
    0.1 fF step (gates.LIMIT_ROUNDING): in lib/ and in lib/ramp/ alike."""
    f = lib_file(corner, cell, ROOT[kind])
    cap, mt, worst = _at_limit(f, cell)
    assert mt == pytest.approx(kit.header().default_max_transition, rel=1e-9)
    assert cap == pytest.approx(arcs.cell(cell).max_capacitance[(corner, kind)], rel=1e-6)
    assert worst <= mt, (cell, corner, kind, worst)
    steps = rounding_steps(f, cell)
    figures.setdefault("limit_rounding", {})[(cell, corner, kind)] = steps
    gates.LIMIT_ROUNDING.check(steps, f"{short(cell)} {corner} ({kind} input edges)")


@pytest.fixture(scope="module")
def limit_refs(kit, subckts):
    """{(cell, related, corner, kind): the reference deck at (largest slew,
    max_capacitance)} with the library's own input edges, every arc of every
    cell at both corners in both libraries, in one pool."""
    keys = [(c, a.related, cor, kind) for c, cor, kind in PAIRS for a in arcs.cell(c).arcs]
    got = tables.pool([(lambda c=c, r=r, cor=cor, kind=kind: reference.transient(
        kit, arcs.cell(c), arcs.cell(c).arc(r), cor, subckts[c],
        [tables.Point(tables.SLEWS[-1], arcs.cell(c).max_capacitance[(cor, kind)])],
        lib_drive(cor, c, ROOT[kind]))) for c, r, cor, kind in keys])
    return dict(zip(keys, got))


@pytest.mark.parametrize("cell,corner,kind", PAIRS, ids=_IDS)
def test_reference_deck_agrees_at_the_limit(limit_refs, cell, corner, kind, figures):
    """The independent deck at (largest slew, max_capacitance), every arc:
    within the held-out bound of the tables."""
    c = arcs.cell(cell)
    f = lib_file(corner, cell, ROOT[kind])
    for a in c.arcs:
        ref = limit_refs[(cell, a.related, corner, kind)]
        h = checks.held_out(liberty.read_arc(f, cell, a.related, c.output), ref)
        figures.setdefault("limit_ref", {})[(cell, a.related, corner, kind)] = h.worst_ratio
        gates.HELD_OUT.check(h.worst_ratio, f"{short(cell)} {a.name} {corner} at "
                                            f"max_capacitance ({kind} input edges)")


@pytest.fixture(scope="module")
def remeasured(kit):
    """{kind: {cell: limit}}: the CI sample's limits measured afresh at the
    target corner, with each library's own input edges."""
    edges = {"driver": lib_drive(TARGET, SAMPLE[0]), "ramp": driver.ramp(kit.header(), tables.SLEWS)}
    keys = [(kind, c) for kind in ROOT for c in SAMPLE]
    got = tables.pool([(lambda c=c, kind=kind: limits.measure(kit, c, TARGET, drive=edges[kind]))
                       for kind, c in keys])
    out = {kind: {} for kind in ROOT}
    for (kind, c), v in zip(keys, got):
        out[kind][c] = v
    return out


@pytest.mark.parametrize("kind", list(ROOT))
def test_max_capacitance_is_measured(remeasured, kind, figures):
    """max_capacitance as written is the limit measured now with the
    library's own input edges, to its 0.1 fF rounding
    (gates.MAX_CAP_MEASURED), on every cell of the sample (limits.misses,
    each cell on its own), in lib/ and in lib/ramp/."""
    written = {}
    for cell in SAMPLE:
        p = liberty.read_cell(lib_file(TARGET, cell, ROOT[kind]), cell).pins[arcs.cell(cell).output]
        written[cell] = p.max_capacitance
        figures.setdefault("limit_measured", {})[(cell, kind)] = (p.max_capacitance,
                                                                   remeasured[kind][cell])
    bad = limits.misses(written, remeasured[kind])
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("fault", ["five_percent_over", "min_for_max", "driver_limit_in_ramp"])
def test_limit_faults_are_caught(remeasured, fault, figures):
    """Planted faults on isobufsrc_1: a max_capacitance 5 % over the measured
    one, the grid's first load written for the max, and the ramp library
    given the driver library's limit (measured with the other edges): each
    fails the measured-limit gate, and the 5 % one leaves the tables past
    max_transition there."""
    cell = SAMPLE[0]
    kind = "ramp" if fault == "driver_limit_in_ramp" else "driver"
    p = lib_file(TARGET, cell, ROOT[kind])
    cap, mt, _ = _at_limit(p, cell)
    bad = {"five_percent_over": 1.05 * remeasured[kind][cell],
           "min_for_max": tables.loads(arcs.cell(cell), TARGET)[0],
           "driver_limit_in_ramp": remeasured["driver"][cell]}[fault]
    figures.setdefault("limit_faults", {})[fault] = bad / remeasured[kind][cell] - 1
    assert limits.misses({cell: bad}, remeasured[kind]), (fault, bad)
    if fault == "five_percent_over":
        v = liberty.read_cell(p, cell)
        over = max(liberty.lookup(v.arcs[(a.related, "X")].tables[t], tables.SLEWS[-1], bad)
                   for a in arcs.cell(cell).arcs for t in ("rise_transition", "fall_transition"))
        assert over > mt


# Each output's net in OpenSTA, one copy of the cell per load: "at" its
# max_capacitance as written (verbatim), where both checks must pass; "step",
# the least 9-digit load OpenSTA holds above that limit (a float32 step or
# two: it compares the two in float32 with no tolerance), and "round", one
# rounding step of the measured limit (0.1 fF) above it, where the
# capacitance check must fail.  The limit is the measured one rounded down to
# 0.1 fF, so at "round" each library's slowest arc is past max_transition
# too: its slew check must fail.  Each library's limit is measured with its own
# input edges (a ramp library given the driver's limit ended its tables at
# 1.35-1.43 ns, where no slew check could fail).
LOAD_CASES = ("at", "step", "round")
# "step" is at most two float32 steps past the written limit (2 x 2^-23).
STEP_REL = 2.4e-7
# The limit OpenSTA reports is the written one to the float32 it holds and the
# 8 decimals it prints (0.06 pF at the least: 1.7e-7); the kit's limits for
# these cells differ from ours by percent, so an override that kept the
# kit's limit fails here.
REPORTED_REL = 5e-7


def written_max_capacitance(path) -> str:
    """The one max_capacitance in a per-cell file, verbatim."""
    got = re.findall(r"^\s*max_capacitance : ([^;]+);$", path.read_text(), re.M)
    if len(got) != 1:
        raise AssertionError(f"{path}: {len(got)} max_capacitance lines, want 1")
    return got[0]


def past_by_a_step(text: str, unit: float) -> str:
    """The least 9-digit load above `text` that OpenSTA holds above the
    limit it holds for `text` (liberty.writer.sta_capacitance)."""
    limit = writer.sta_capacitance(text, unit)[0]
    step = 10.0 ** (np.floor(np.log10(float(text))) - 8)
    for k in range(1, 1000):
        cand = f"{float(text) + k * step:.9g}"
        if writer.sta_capacitance(cand, unit)[1] > limit:
            return cand
    raise AssertionError(f"no 9-digit load within 1000 steps above {text}")


def limit_loads(root, corner: str, unit: float) -> dict[tuple[str, str], str]:
    """{(cell, case): load text in the library's unit} for every cell and LOAD_CASES."""
    out = {}
    for c in CELLS:
        w = written_max_capacitance(lib_file(corner, c, root))
        out[(c, "at")] = w
        out[(c, "step")] = past_by_a_step(w, unit)
        out[(c, "round")] = f"{float(w) + limits.ROUND_F / unit:.9g}"
    return out


def limit_netlist() -> tuple[str, dict[tuple[str, str], tuple[str, str]]]:
    """Verilog of every cell once per load case, each pin on a port of its
    own, and {(cell, case): (instance, output net)}."""
    ports, lines, where = [], [], {}
    for k, c in enumerate(CELLS):
        m = arcs.cell(c)
        for case in LOAD_CASES:
            inst = f"{case}{k}"
            conns = {p: f"{inst}_{p.lower()}" for p in (*m.inputs, m.output)}
            ports += [f"input {conns[p]}" for p in m.inputs] + [f"output {conns[m.output]}"]
            lines.append(f"  {c} {inst} (" + ", ".join(f".{p}({n})" for p, n in conns.items())
                         + ");")
            where[(c, case)] = (inst, conns[m.output])
    names = [p.split()[1] for p in ports]
    return (f"module limits ({', '.join(names)});\n" + "".join(f"  {p};\n" for p in ports)
            + "\n".join(lines) + "\nendmodule\n"), where


def limit_checks(log: str, nets) -> dict[str, dict[str, tuple[str, float, float, str]]]:
    """{net: {"max slew" | "max capacitance": (pin, limit, value, MET | VIOLATED)}}
    from the verbose report of each net; a net or a section missing, or
    one that does not parse, is an error."""
    if "agwire-nets-end" not in log:
        raise AssertionError("OpenSTA's report of the nets did not end")
    blocks = re.split(r"^agwire-net (\S+)$", log.split("agwire-nets-end")[0], flags=re.M)
    got = dict(zip(blocks[1::2], blocks[2::2]))
    out = {}
    for net in nets:
        if net not in got:
            raise AssertionError(f"no report for net {net}")
        out[net] = {}
        for kind, value in (("max slew", "slew"), ("max capacitance", "capacitance")):
            m = re.findall(rf"^{kind}\n\nPin (\S+) [\^v]\n{kind}\s+(\S+)\n{value}\s+(\S+)\n"
                           rf"-+\nSlack\s+\S+ \((MET|VIOLATED)\)$", got[net], re.M)
            if len(m) != 1:
                raise AssertionError(f"net {net}: {len(m)} parsed '{kind}' checks, want 1:\n"
                                     f"{got[net]}")
            pin, lim, val, verdict = m[0]
            out[net][kind] = (pin, float(lim), float(val), verdict)
    return out


def run_limits(kit, libs, root, corner: str, tmp_path) -> tuple[dict, dict, dict]:
    """OpenSTA on every cell at LOAD_CASES: (loads, instances, checks)."""
    unit = kit.header().cap_scale
    loads = limit_loads(root, corner, unit)
    text, where = limit_netlist()
    v = tmp_path / "limits.v"
    v.write_text(text)
    s = tmp_path / "limits.tcl"
    s.write_text(render_file(
        REPO / "sta" / "limits.tcl", libs=" ".join(str(p) for p in libs), verilog=v,
        top="limits", slew_ns=f"{tables.SLEWS[-1] * 1e9:g}",
        loads=" ".join(f"{where[k][1]} {loads[k]}" for k in where),
        nets=" ".join(n for _i, n in where.values())))
    checks_ = limit_checks(sta.run(s, tmp_path), [n for _i, n in where.values()])
    return loads, where, checks_


@pytest.mark.parametrize("mode", ["merged", "override"])
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("edge", ["driver", "ramp"])
def test_opensta_passes_a_net_at_max_capacitance(kit, merged, merged_ramp, edge, corner, mode,
                                                 tmp_path):
    """In OpenSTA, every cell's output loaded to exactly its max_capacitance
    as written, inputs at the largest slew (its max_transition): the
    capacitance and the slew check both pass (MET), on our merged library
    alone and read after the kit's (the override).  A float32 step past it
    ("step") and one rounding step of the limit past it ("round") fail the
    capacitance check (VIOLATED)."""
    assert kit.header().capacitive_load_unit == (1.0, "pf")   # the script's set_cmd_units
    root, lib = (LIB, merged) if edge == "driver" else (RAMP_LIB, merged_ramp)
    libs = [lib[corner]] if mode == "merged" else [kit.liberty(KIT_FIRST[corner]), lib[corner]]
    loads, where, got = run_limits(kit, libs, root, corner, tmp_path)
    mt = kit.header().default_max_transition * 1e9
    bad = []
    for c in CELLS:
        out = arcs.cell(c).output
        w = float(loads[(c, "at")])
        assert float(loads[(c, "step")]) / w - 1 <= STEP_REL, (c, loads[(c, "step")])
        for case in LOAD_CASES:
            inst, net = where[(c, case)]
            r = got[net]
            for kind in r:
                assert r[kind][0] == f"{inst}/{out}", (net, r[kind])
            pin, lim, val, cap = r["max capacitance"]
            assert lim == pytest.approx(w, rel=REPORTED_REL), (c, case, lim, w)
            assert val == pytest.approx(float(loads[(c, case)]), rel=REPORTED_REL), (c, case, val)
            assert r["max slew"][1] == pytest.approx(mt, rel=1e-7), (c, case, r["max slew"])
            want = "MET" if case == "at" else "VIOLATED"
            if cap != want:
                bad.append((short(c), case, "max capacitance", lim, val, cap))
            if case == "at" and r["max slew"][3] != "MET":
                bad.append((short(c), case, "max slew") + r["max slew"][1:])
            if case == "round" and r["max slew"][3] != "VIOLATED":
                bad.append((short(c), case, "max slew") + r["max slew"][1:])
    assert not bad, bad


def test_a_missing_or_garbled_limit_report_fails(kit, merged, tmp_path):
    """The verbose report of every net is read or the check fails: a net's
    report left out, a section left out, a verdict garbled, or the run's end
    marker missing each raise."""
    _loads, where, _got = run_limits(kit, [merged[TARGET]], LIB, TARGET, tmp_path)
    log = (tmp_path / "limits.log").read_text()
    nets = [n for _i, n in where.values()]
    net = where[(CELLS[0], "at")][1]
    block = re.search(rf"^agwire-net {net}\n.*?(?=^agwire-net )", log, re.M | re.S).group(0)
    cap = re.search(r"^max capacitance\n.*?\((MET|VIOLATED)\)\n", block, re.M | re.S).group(0)
    for name, bad in (("net left out", log.replace(block, "")),
                      ("section left out", log.replace(block, block.replace(cap, ""))),
                      ("verdict garbled", log.replace(block, block.replace("(MET)", "(MET?)"))),
                      ("no end marker", log.replace("agwire-nets-end", ""))):
        assert bad != log, name
        with pytest.raises(AssertionError):
            limit_checks(bad, nets)


def _limit_at_seven_digits(text: str) -> str:
    """Deliberate test bug: every max_capacitance written back at 7 digits
    (the grid's last load index as written), where OpenSTA may hold it a
    float32 step below a load set to the same number."""
    return re.sub(r"(max_capacitance : )([^;]+);",
                  lambda m: f"{m.group(1)}{float(m.group(2)):.7g};", text)


def test_a_limit_written_at_seven_digits_fails_in_opensta(kit, tmp_path):
    """The committed files with the planted bug above (on copies): at
    isobufsrc_8, whose limits OpenSTA holds a float32 step low at 7 digits
    at both corners (0.3396 and 0.3938 pF), the net at its limit is
    VIOLATED, so the test above fails on it."""
    cell = "sky130_fd_sc_hd__lpflow_isobufsrc_8"
    for corner in CORNERS:
        root = tmp_path / corner / "lib"
        files = []
        for c in CELLS:
            f = lib_file(corner, c, root)
            f.parent.mkdir(parents=True, exist_ok=True)
            f.write_text(_limit_at_seven_digits(lib_file(corner, c).read_text()))
            files.append(f)
        lib = liberty.merge(files, tmp_path / corner / f"sky130_fd_sc_hd__{corner}.lib")
        loads, where, got = run_limits(kit, [lib], root, corner, tmp_path / corner)
        at = loads[(cell, "at")]
        assert at == f"{float(at):.7g}", at          # the planted bug took
        verdict = got[where[(cell, "at")][1]]["max capacitance"][3]
        assert verdict == "VIOLATED", (corner, loads[(cell, "at")], verdict)
