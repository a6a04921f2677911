"""Yosys maps a small design onto our cells with ABC, and OpenSTA times the result.

tests/cases/gates4.v holds an AND, an OR, an inverter and a buffer, each to
its own output.  `abc -liberty` on the merged TARGET library (no techmap)
maps it.  Measured (yosys 0.69, this library):

- ABC reads all six cells, isolation cells with pg_pins and `when` arcs
  included, into four function classes (print_lib): (A) clkbufkapwr_4,
  (!A) clkinvkapwr_2, (A|SLEEP) inputiso1p_1, and (!SLEEP&A) with three
  cells, inputiso0p_1, isobufsrc_1 and isobufsrc_8.  No cell is ignored;
  the three of one function compete, and one of them is picked.
- The library has no plain AND: ABC builds a&b as isobufsrc_1(A=a,
  SLEEP=!b) with a clkinvkapwr_2 for !b.  The OR is inputiso1p_1, the
  inverter clkinvkapwr_2: 2 clkinvkapwr_2, 1 inputiso1p_1, 1 isobufsrc_1.
- The buffer disappears: to Yosys `assign y_buf = f` is a wire, removed by
  `synth` before ABC sees the design, so clkbufkapwr_4 is never asked for and
  the netlist keeps `assign y_buf = f;`.
"""
from __future__ import annotations

import itertools
import os
import re
import subprocess
from collections import Counter
from pathlib import Path

from liberty.parser import parse_liberty

from agwire import arcs, sta
from agwire.decks import render_file

from conftest import CASES, REPO, TARGET

DESIGN = CASES / "gates4.v"
TOP = "gates4"
# output -> (its inputs, its function), as gates4.v states them
OUTPUTS = {
    "y_and": (("a", "b"), lambda s: s["a"] & s["b"]),
    "y_or": (("c", "d"), lambda s: s["c"] | s["d"]),
    "y_inv": (("e",), lambda s: 1 - s["e"]),
    "y_buf": (("f",), lambda s: s["f"]),
}
INPUTS = ("a", "b", "c", "d", "e", "f")


def _env() -> dict:
    # abc hangs when TERM is unset or dumb and when TMPDIR is long.
    return dict(os.environ, TMPDIR="/tmp", TERM="xterm")


def yosys(script: str, cwd: Path) -> subprocess.CompletedProcess:
    (cwd / "run.ys").write_text(script)
    return subprocess.run(["yosys", "-s", "run.ys"], cwd=cwd, env=_env(), text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          stdin=subprocess.DEVNULL, timeout=300)


def instances(netlist: str) -> list[tuple[str, dict[str, str]]]:
    """(cell, {pin: net}) of every cell instance in a Yosys-written netlist."""
    out = []
    for m in re.finditer(r"^\s*(\S+)\s+\S+\s*\((.*?)\);", netlist, re.M | re.S):
        if m.group(1) in ("module", "input", "output", "wire", "assign"):
            continue
        out.append((m.group(1), dict(re.findall(r"\.(\w+)\((\w+)\)", m.group(2)))))
    return out


def simulate(netlist: str, state: dict[str, int]) -> dict[str, int]:
    """Net values of the mapped netlist at an input state, each cell
    evaluated from its function in agwire.arcs (the one the Liberty states)."""
    vals = dict(state)
    assigns = re.findall(r"^\s*assign\s+(\w+)\s*=\s*(\w+)\s*;", netlist, re.M)
    todo = instances(netlist)
    for _ in range(len(todo) + len(assigns) + 1):
        for dst, src in assigns:
            if src in vals:
                vals[dst] = vals[src]
        for name, pins in todo:
            c = arcs.cell(name)
            if all(pins[p] in vals for p in c.inputs):
                vals[pins[c.output]] = c.value({p: vals[pins[p]] for p in c.inputs})
    return vals


def test_abc_reads_every_cell_into_four_function_classes(tmp_path, merged):
    """Nothing in the library is dropped by ABC's reader: six cells, four
    functions, the three A&!SLEEP cells in one class."""
    run = subprocess.run(["yosys-abc", "-c", f"read_lib {merged[TARGET]}; print_lib"],
                         cwd=tmp_path, env=_env(), text=True, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=120)
    assert run.returncode == 0, run.stdout
    assert re.search(r'Library "\S+" has 6 cells in 4 classes\.', run.stdout), run.stdout
    classes = re.findall(r"^Class\s+\d+ : Cells =\s+(\d+)\s.*?\((.*?)\)\s+F =", run.stdout, re.M)
    assert sorted(classes) == [("1", "!A"), ("1", "A"), ("1", "A|SLEEP"), ("3", "!SLEEP&A")], \
        run.stdout


def test_abc_maps_gates4_onto_our_cells(tmp_path, merged):
    lib = merged[TARGET]
    out = tmp_path / "mapped.v"
    run = yosys(f"read_verilog {DESIGN}\nsynth -top {TOP}\nabc -liberty {lib}\nopt_clean\n"
                f"stat -liberty {lib}\nwrite_verilog -noattr {out}\n", tmp_path)
    assert run.returncode == 0, run.stdout[-2000:]
    text = out.read_text()
    assert "$_" not in text, text                       # no Yosys internal gate left
    used = Counter(name for name, _ in instances(text))
    assert set(used) <= set(arcs.CELLS), used           # only our cells
    assert len(used) >= 3, used                         # at least three distinct ones
    # The buffer is a wire to Yosys: gone before ABC, no clkbufkapwr_4.
    assert re.search(r"^\s*assign y_buf = f;", text, re.M), text
    assert "sky130_fd_sc_hd__lpflow_clkbufkapwr_4" not in used, used

    # The mapped netlist computes the design at all 64 input states.
    for bits in itertools.product((0, 1), repeat=len(INPUTS)):
        s = dict(zip(INPUTS, bits))
        got = simulate(text, s)
        for y, (_, f) in OUTPUTS.items():
            assert got.get(y) == f(s), (s, y, got, text)

    # stat prices every instance at its area in our Liberty (printed to 1e-6).
    area = {str(c.args[0]).strip('"'): float(c["area"])
            for c in parse_liberty(lib.read_text()).get_groups("cell")}
    for name, n in used.items():
        assert re.search(rf"^\s+{n}\s+[0-9.]+\s+{name}\s*$", run.stdout, re.M), \
            (name, run.stdout[-2000:])
    m = re.search(rf"Chip area for module '\\{TOP}': ([0-9.]+)", run.stdout)
    assert m, run.stdout[-2000:]
    assert abs(float(m.group(1)) - sum(area[c] * n for c, n in used.items())) < 1e-6, \
        (m.group(1), used)

    # OpenSTA takes the mapped netlist with our library, without a warning,
    # and finds a path from every input to its output.
    cmds = [f"read_liberty {lib}", f"read_verilog {out}", f"link_design {TOP}"]
    for y, (ins, _) in OUTPUTS.items():
        for i in ins:
            cmds += [f'puts "agwire-{i}-{y}"',
                     f"report_checks -unconstrained -from [get_ports {i}] -to [get_ports {y}] "
                     "-format full -fields {slew cap input_pin} -digits 5"]
    script = tmp_path / "read.tcl"
    script.write_text(render_file(REPO / "sta" / "read.tcl", commands="\n".join(cmds)))
    log = sta.run(script, tmp_path)
    for y, (ins, _) in OUTPUTS.items():
        for i in ins:
            pins = [r.pin for r in sta.path_section(log, f"agwire-{i}-{y}", script)]
            assert pins[0] == i and pins[-1] == y, (i, y, pins)
