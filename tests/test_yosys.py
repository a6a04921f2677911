"""Yosys maps a small design onto our Liberty's cell.

Finding (yosys 0.69): `abc -liberty lib/sky130_fd_sc_hd__tt_085C_1v60.lib`
cannot be used with our library.  ABC's `read_lib` refuses any library with
fewer than three cell classes (functions) -- "Library with only 1 cell classes
cannot be used." (abc src/map/scl/scl.c, `Abc_SclLibClassNum(pLib) < 3`) --
and ours holds one inverter.  test_abc_refuses_a_one_class_library records
that.  The mapping is therefore done by Yosys's own `techmap`, with a map file
derived here from our Liberty file: every cell whose function is the inverse
of its one input becomes the implementation of Yosys's $_NOT_ gate.  Nothing
is instantiated by hand in the design.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from liberty.parser import parse_liberty

from agwire import chain, sta
from agwire.decks import render_file

from conftest import CASES, REPO

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
DESIGN = CASES / "inv_chain.v"


def yosys(script: str, cwd: Path) -> subprocess.CompletedProcess:
    # abc hangs when TERM is unset or dumb and when TMPDIR is long.
    env = dict(os.environ, TMPDIR="/tmp", TERM="xterm")
    (cwd / "run.ys").write_text(script)
    return subprocess.run(["yosys", "-s", "run.ys"], cwd=cwd, env=env, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          stdin=subprocess.DEVNULL, timeout=300)


def inverters(lib: Path) -> list[str]:
    """Cells of a Liberty file whose one output is the inverse of its one input."""
    out = []
    for c in parse_liberty(lib.read_text()).get_groups("cell"):
        pins = {str(p.args[0]).strip('"'): p for p in c.get_groups("pin")}
        ins = [n for n, p in pins.items() if str(p["direction"]) == "input"]
        outs = [(n, str(p["function"]).strip('"')) for n, p in pins.items()
                if str(p["direction"]) == "output"]
        if len(ins) == 1 and len(outs) == 1 and \
                re.fullmatch(rf"\(?\s*!\s*{ins[0]}\s*\)?", outs[0][1]):
            out.append((str(c.args[0]).strip('"'), ins[0], outs[0][0]))
    return out


def test_abc_refuses_a_one_class_library(tmp_path, merged):
    lib = merged[chain.CORNER]
    run = yosys(f"read_verilog {DESIGN}\nsynth -top inv_chain\nabc -liberty {lib}\n", tmp_path)
    assert run.returncode != 0
    assert "Library with only 1 cell classes cannot be used." in run.stdout


def test_yosys_maps_the_design_onto_our_inverter(tmp_path, merged):
    lib = merged[chain.CORNER]
    invs = inverters(lib)
    assert [i[0] for i in invs] == [CELL]
    name, a, y = invs[0]
    mapf = tmp_path / "not_map.v"
    mapf.write_text("module \\$_NOT_ (A, Y);\n  input A;\n  output Y;\n"
                    f"  {name} _TECHMAP_REPLACE_ (.{a}(A), .{y}(Y));\nendmodule\n")
    out = tmp_path / "mapped.v"
    run = yosys(f"read_liberty -lib {lib}\nread_verilog {DESIGN}\n"
                f"synth -top inv_chain\ntechmap -map {mapf}\nopt_clean\n"
                f"stat -liberty {lib}\nwrite_verilog -noattr {out}\n", tmp_path)
    assert run.returncode == 0, run.stdout[-2000:]
    text = out.read_text()
    # both inverters, nothing left of Yosys's internal gates
    assert len(re.findall(rf"^\s*{CELL}\s", text, re.M)) == 2, text
    assert "$_" not in text, text
    assert re.search(rf"^\s+2\s+[0-9.]+\s+{CELL}\s*$", run.stdout, re.M), run.stdout[-2000:]
    # stat prices the cells from our Liberty: twice the cell's area there
    area = float(parse_liberty(lib.read_text()).get_groups("cell")[0]["area"])
    m = re.search(r"Chip area for module '\\inv_chain': ([0-9.]+)", run.stdout)
    assert m and abs(float(m.group(1)) - 2 * area) < 1e-6, run.stdout[-2000:]  # printed to 1e-6

    # OpenSTA takes the mapped netlist with our library, without a warning.
    script = tmp_path / "read.tcl"
    script.write_text(render_file(REPO / "sta" / "read.tcl", commands="\n".join(
        [f"read_liberty {lib}", f"read_verilog {out}", "link_design inv_chain",
         "report_checks -unconstrained -from [get_ports a] -to [get_ports y]"])))
    log = sta.run(script, tmp_path)
    # the path a -> y runs through one of our inverters
    assert len(re.findall(rf"[v^] \S+/Y \({CELL}\)", log)) == 1, log
