"""The library in a real flow: read after the kit's library as a
user brings re-characterised cells in, in OpenSTA and in OpenROAD; its SDF
in a gate-level simulator with the kit's own Verilog models; its names apart
from the kit's."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from agwire import arcs, liberty, sta
from agwire.char.kit import Corner
from agwire.decks import render_file
from agwire.ro import signoff
from conftest import CELLS, CORNERS, REPO, TARGET, VALIDATION, short

STA_DIR = REPO / "sta"
TOP = "flow6"
# The kit library a user reads first: the kit's own corner for the
# validation corner, the nearest shipped tt corner (100 C, 1.80 V) for ours.
KIT_FIRST = {TARGET: "tt_100C_1v80", VALIDATION: "tt_025C_1v80"}
SLEW, LOAD = 0.1e-9, 10e-15        # a typical edge into about two fanouts
INSTS = {c: f"u{k}" for k, c in enumerate(CELLS)}
# (instance, related pin, output pin) of every arc
ARC_LIST = [(INSTS[c], a.related, a.pin, c) for c in CELLS for a in arcs.cell(c).arcs]


def verilog() -> str:
    """Every cell once, each pin on a port of its own."""
    ports, lines = [], []
    for c in CELLS:
        m, i = arcs.cell(c), INSTS[c]
        conns = {p: f"{i}_{p.lower()}" for p in (*m.inputs, m.output)}
        ports += [(f"input {conns[p]}") for p in m.inputs] + [f"output {conns[m.output]}"]
        lines.append(f"  {c} {i} (" + ", ".join(f".{p}({n})" for p, n in conns.items()) + ");")
    names = [p.split()[1] for p in ports]
    return (f"module {TOP} ({', '.join(names)});\n" + "".join(f"  {p};\n" for p in ports)
            + "\n".join(lines) + "\nendmodule\n")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory) -> Path:
    p = tmp_path_factory.mktemp("flow") / f"{TOP}.v"
    p.write_text(verilog())
    return p


def _script(tmp: Path, kit, corner: str, our_lib: Path, netlist: Path, write: str = "",
            tool: str = "opensta") -> Path:
    ref = kit.path / "libs.ref" / "sky130_fd_sc_hd"
    tech = (f"read_lef {ref / 'techlef' / 'sky130_fd_sc_hd__nom.tlef'}\n"
            f"read_lef {ref / 'lef' / 'sky130_fd_sc_hd.lef'}\nputs {TECH_READ}"
            if tool == "openroad" else "")
    s = tmp / "override.tcl"
    s.write_text(render_file(
        STA_DIR / "override.tcl", tech=tech, kit_lib=kit.liberty(KIT_FIRST[corner]), our_lib=our_lib,
        verilog=netlist, top=TOP, slew_ns=f"{SLEW * 1e9:g}", load_pf=f"{LOAD * 1e12:g}",
        arcs=" ".join(f"{i} {r} {p}" for i, r, p, _ in ARC_LIST), write=write))
    return s


TECH_READ = "agwire-tech-read"


def _openroad(script: Path, tmp: Path) -> str:
    """OpenROAD on the script; every warning or error after the kit's LEF is
    read fails it (the kit's own LEF warns of statements obsolete since LEF
    5.6, which is not ours to judge)."""
    p = signoff.openroad(script, tmp)
    bad = sta.complaints(p.stdout.split(TECH_READ, 1)[-1])
    if p.returncode or bad or sta.SENTINEL not in p.stdout.splitlines():
        raise sta.StaError(f"OpenROAD on {script}: exit {p.returncode}; "
                           + " | ".join(bad[:5]))
    return p.stdout


def dcalc(log: str) -> dict[tuple[str, str, str], dict]:
    """{(inst, related, output edge "rise"/"fall"): {V, T, delay, slew}} [V, C, s]."""
    out = {}
    blocks = re.split(r"^agwire-dcalc (\S+) (\S+) (\S+)$", log.split("agwire-dcalc-end")[0], flags=re.M)
    for inst, rel, _pin, body in zip(blocks[1::4], blocks[2::4], blocks[3::4], blocks[4::4]):
        for m in re.finditer(r"^\S+ [\^v] -> \S+ ([\^v])\s*\nP = \S+ V = (\S+) T = (\S+)\n"
                             r"(.*?)Table value = (\S+).*?Table value = (\S+)", body, re.M | re.S):
            out[(inst, rel, "rise" if m.group(1) == "^" else "fall")] = dict(
                V=float(m.group(2)), T=float(m.group(3)), delay=float(m.group(5)) * 1e-9,
                slew=float(m.group(6)) * 1e-9)
    return out


@pytest.mark.parametrize("tool", ["opensta", "openroad"])
@pytest.mark.parametrize("corner", CORNERS)
def test_override_uses_our_tables(kit, merged, netlist, tmp_path, corner, tool):
    """The kit's library, then ours for the same cells: no warning (sta.run
    and _openroad fail on any), and every arc's delay calculation runs at
    our library's voltage and temperature on our table's value (the lookup
    at the set slew and load, to the 6 digits printed)."""
    script = _script(tmp_path, kit, corner, merged[corner], netlist, tool=tool)
    log = sta.run(script, tmp_path) if tool == "opensta" else _openroad(script, tmp_path)
    got = dcalc(log)
    cor = Corner.parse(corner)
    for inst, rel, pin, cell in ARC_LIST:
        ours = liberty.read_arc(merged[corner], cell, rel, pin)
        for edge in ("rise", "fall"):
            d = got[(inst, rel, edge)]
            assert (d["V"], d["T"]) == (pytest.approx(cor.voltage), pytest.approx(cor.temperature))
            want = liberty.lookup(ours.tables[f"cell_{edge}"], SLEW, LOAD)
            assert d["delay"] == pytest.approx(want, rel=1e-5, abs=2e-15), (cell, rel, edge)
            want = liberty.lookup(ours.tables[f"{edge}_transition"], SLEW, LOAD)
            assert d["slew"] == pytest.approx(want, rel=1e-5, abs=2e-15), (cell, rel, edge)


def test_a_conditional_arc_without_a_twin_breaks_the_override(kit, merged, netlist, tmp_path):
    """Planted fault: one arc of ours with a `when` and no unconditional twin
    is not matched to the kit's arc (OpenSTA's Warning 1111), and the run fails."""
    c = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
    text = merged[TARGET].read_text()
    start = text.index(f'cell ("{c}")')
    i = text.index('related_pin : "A";', start)
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:i] + 'when : "!SLEEP";\n        ' + text[i:])
    with pytest.raises(sta.StaError, match="1111"):
        sta.run(_script(tmp_path, kit, TARGET, bad, netlist), tmp_path)


def test_every_library_name_is_our_own(kit, merged, merged_ramp, tmp_path):
    """The kit's library and all four of ours (two corners, two input edges)
    read together with no warning: every name is apart; each says Agwire's,
    the corner and the edge."""
    libs = [kit.liberty(VALIDATION), *merged.values(), *merged_ramp.values()]
    names = [re.search(r'^library \("([^"]+)"\)', Path(p).read_text(), re.M).group(1) for p in libs]
    assert len(set(names)) == len(names), names
    for corner in CORNERS:
        assert re.search(r'^library \("([^"]+)"\)', merged[corner].read_text(), re.M).group(1) \
            == liberty.library_name(corner, "driver")
        assert re.search(r'^library \("([^"]+)"\)', merged_ramp[corner].read_text(), re.M).group(1) \
            == liberty.library_name(corner, "ramp")
    s = tmp_path / "names.tcl"
    s.write_text(render_file(STA_DIR / "read.tcl",
                             commands="\n".join(f"read_liberty {p}" for p in libs)))
    sta.run(s, tmp_path)


def test_conventions_are_the_kits(kit, merged):
    """The kit header's defaults and swap mode, and each cell's footprint."""
    text = merged[TARGET].read_text()
    for k, v in kit.conventions().items():
        assert re.search(rf"^  {k} : {re.escape(v)};$", text, re.M), k
    for c in CELLS:
        assert liberty.read_cell(merged[TARGET], c).attrs["cell_footprint"] == kit.footprint(c)


# -- SDF in a gate-level simulator -----------------------------------------------

def kit_models(kit, out: Path) -> Path:
    """The kit's own timing models of our cells (its Verilog file, read now;
    the whole file does not elaborate in Icarus: lpflow_bleeder_1's specify
    names a port it does not have)."""
    text = (kit.path / "libs.ref" / "sky130_fd_sc_hd" / "verilog" / "sky130_fd_sc_hd.v").read_text()
    blocks = []
    for c in CELLS:
        key = f"{c.upper()}_TIMING_V"
        m = re.search(rf"^`ifndef {key}\n.*?^`endif\s*//\s*{key}\s*$", text, re.M | re.S)
        assert m, f"no timing model of {c} in the kit's Verilog"
        blocks.append(m.group(0))
    out.write_text("\n".join(blocks) + "\n")
    return out


def make_testbench(sdf: Path) -> str:
    """Each arc in turn: side inputs at its state, the input up then down,
    10 ns apart; every edge of every pin printed with its time."""
    m = {c: arcs.cell(c) for c in CELLS}
    regs = [f"{INSTS[c]}_{p.lower()}" for c in CELLS for p in m[c].inputs]
    outs = [f"{INSTS[c]}_{m[c].output.lower()}" for c in CELLS]
    steps = []
    for c in CELLS:
        i = INSTS[c]
        for a in m[c].arcs:
            sides = " ".join(f"{i}_{p.lower()} = {v};" for p, v in a.side)
            r = f"{i}_{a.related.lower()}"
            steps.append(f"    {sides} {r} = 0; #10 {r} = 1; #10 {r} = 0; #10;")
    conns = ", ".join(f".{n}({n})" for n in regs + outs)
    mon = "\n".join(f'  always @({n}) $display("EDGE {n} %b %0t", {n}, $realtime);'
                    for n in regs + outs)
    return (f"`timescale 1ns/1ps\nmodule tb;\n  reg {', '.join(regs)};\n"
            f"  wire {', '.join(outs)};\n  {TOP} dut ({conns});\n{mon}\n"
            f"  initial begin\n    $sdf_annotate(\"{sdf}\", dut);\n"
            + "".join(f"    {r} = 0;\n" for r in regs) + "    #10;\n"
            + "\n".join(steps) + "\n    $finish;\n  end\nendmodule\n")


def simulated_delays(log: str) -> dict[tuple[str, str, str], float]:
    """{(inst, related, output edge): s} from the testbench's printed edges."""
    edges = [(m.group(1), int(m.group(2)), int(m.group(3)) * 1e-12)
             for m in re.finditer(r"^EDGE (\S+) ([01]) (\d+)$", log, re.M)]
    out = {}
    for inst, rel, pin, cell in ARC_LIST:
        i_name, o_name = f"{inst}_{rel.lower()}", f"{inst}_{pin.lower()}"
        for k, (n, v, t) in enumerate(edges):
            if n != i_name or t < 10e-9:
                continue
            nxt = next(((v2, t2) for n2, v2, t2 in edges[k + 1:] if n2 == o_name), None)
            if nxt and nxt[1] < t + 10e-9:
                out.setdefault((inst, rel, "rise" if nxt[0] else "fall"), nxt[1] - t)
    return out


def sdf_iopaths(text: str) -> dict[tuple[str, str, str], float]:
    """{(inst, related, output edge): s}: each IOPATH's typical value."""
    out = {}
    for cell in re.split(r"\(CELL\b", text)[1:]:
        inst = re.search(r"\(INSTANCE\s+([^)\s]*)\)", cell)
        for m in re.finditer(r"\(IOPATH\s+(\S+)\s+(\S+)\s+\(([^)]*)\)\s+\(([^)]*)\)\)", cell):
            for edge, v in (("rise", m.group(3)), ("fall", m.group(4))):
                parts = [x for x in v.split(":")]
                out[(inst.group(1), m.group(1), edge)] = float(parts[1] or parts[0]) * 1e-9
    return out


def _simulate(kit, sdf: Path, netlist: Path, tmp: Path) -> str:
    tb = tmp / "tb.v"
    tb.write_text(make_testbench(sdf))
    models = kit_models(kit, tmp / "kit_cells.v")
    vvp = tmp / "tb.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-o", str(vvp), str(tb),
                        str(netlist), str(models)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr[-2000:]
    p = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=tmp)
    assert p.returncode == 0, p.stderr[-2000:]
    return p.stdout + p.stderr


@pytest.fixture(scope="module")
def sdf(kit, merged, netlist, tmp_path_factory) -> Path:
    """OpenSTA's SDF of the six-cell netlist timed with our library, the
    kit's read first as a user would.  -include_typ: Icarus annotates the
    typical value of each triple and OpenSTA writes (min::max) without it."""
    tmp = tmp_path_factory.mktemp("sdf")
    out = tmp / f"{TOP}.sdf"
    sta.run(_script(tmp, kit, TARGET, merged[TARGET], netlist,
                    write=f"write_sdf -include_typ -digits 6 -no_timestamp -no_version {out}"), tmp)
    return out


def _check_sim(got: dict, want: dict) -> None:
    for inst, rel, pin, cell in ARC_LIST:
        for edge in ("rise", "fall"):
            d = got.get((inst, rel, edge))
            assert d is not None and d > 0, f"{short(cell)} {rel}->{pin} {edge}: no delay ({d})"
            # the SDF's value, to the simulator's 1 ps resolution
            assert abs(d - want[(inst, rel, edge)]) <= 1e-12, (short(cell), rel, edge, d)


def test_sdf_delays_in_a_gate_level_simulator(kit, sdf, netlist, tmp_path):
    """Icarus Verilog with the kit's Verilog models annotates every arc's
    IOPATH: each instance's delay is non-zero and the SDF's, rise and fall."""
    want = sdf_iopaths(sdf.read_text())
    assert len(want) == 2 * len(ARC_LIST)
    _check_sim(simulated_delays(_simulate(kit, sdf, netlist, tmp_path)), want)


def test_cond_only_sdf_is_caught(kit, sdf, netlist, tmp_path):
    """Planted fault: the same SDF with every IOPATH under a COND (what
    conditional arcs wrote before): the kit's models have only unconditional
    paths, so the delays stay at 0 and the check fails."""
    want = sdf_iopaths(sdf.read_text())
    bad = tmp_path / "cond.sdf"
    bad.write_text(re.sub(r"\(IOPATH ([^\n]*)\)\n", r"(COND X == 1'b0 (IOPATH \1))\n",
                          sdf.read_text()))
    assert bad.read_text() != sdf.read_text()
    with pytest.raises(AssertionError, match="no delay"):
        _check_sim(simulated_delays(_simulate(kit, bad, netlist, tmp_path)), want)


def test_datasheets_are_the_liberty_files_written_out(tmp_path):
    """reports/datasheet/ is what agwire.liberty.datasheet writes from the
    committed files today (a stale datasheet fails)."""
    from agwire.liberty import datasheet
    for p in datasheet.write(REPO / "lib", tmp_path):
        assert p.read_text() == (REPO / "reports" / "datasheet" / p.name).read_text(), \
            f"reports/datasheet/{p.name} is stale: run python -m agwire.liberty.datasheet"
