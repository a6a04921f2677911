"""The ring oscillator's netlist and SDC, written from the spec.

`python -m agwire.ro.design [DIR]` writes `agwire_ro.v` (structural Verilog
with the kit's cells) and `agwire_ro.sdc` into DIR (default `ro/`).  Both are
committed; a test regenerates them and compares.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from agwire import arcs
from . import spec as ro_spec
from agwire import files

# Which side inputs the `sleep` port drives and which a tie cell holds: the
# spec says so in words only ([design] comment), so it is stated here once.
# Every other side input of a stage, and the tap's, comes from the port.
TIED = {"lpflow_inputiso1p_1"}
TIE_CELL = f"{arcs.LIBRARY}__conb_1"      # the kit's tie cell: HI and LO outputs
TIE_PIN = {0: "LO", 1: "HI"}
TIE_INST = "tie"
TAP_INST = "tap"
RO = ro_spec.REPO / "ro"


def netlist_path(spec: dict) -> Path:
    """The committed ring netlist (ro/<top>.v)."""
    return RO / f"{spec['design']['top']}.v"


def _inst(cell: arcs.Cell, name: str, conns: dict[str, str]) -> str:
    pins = ", ".join(f".{p}({n})" for p, n in conns.items())
    return f"  {cell.name} {name} ({pins});"


def lap_top(spec: dict) -> str:
    """The open chain's module: the ring cut at stage 0's input."""
    return f"{spec['design']['top']}_lap"


def verilog(spec: dict, lap: bool = False) -> str:
    """The ring; with `lap`, the open chain the lap is timed on: stage 0's
    input on the port lap_in, and the last stage's net (which still feeds
    the tap) on the port lap_out, where stage 0's input was."""
    d, s = spec["design"], spec["sdc"]
    stages = ro_spec.stages(spec)
    port = d["enable_port"]
    last = stages[-1].net
    rename = (lambda n: s["lap_out"] if n == last else n) if lap else (lambda n: n)
    lines, tie_nets = [], []
    for st in stages:
        feed = s["lap_in"] if lap and st.index == 0 else rename(stages[st.index - 1].net)
        conns = {st.pin: feed}
        for pin, level in st.cell.arc(st.pin).side:
            if st.cell.short in TIED:
                net = f"tie_{TIE_PIN[level].lower()}"
                tie_nets.append((net, level))
            else:
                net = port
            conns[pin] = net
        conns[st.cell.output] = rename(st.net)
        lines.append(_inst(st.cell, st.inst, conns))
    tap = arcs.cell(d["tap"])
    src = rename(stages[d["tap_from_stage"]].net)
    conns = {"A": src, **{p: port for p, _ in tap.arc("A").side}}
    conns[tap.output] = d["out_port"]
    lines.append(_inst(tap, TAP_INST, conns))
    if tie_nets:
        ties = {TIE_PIN[lvl]: net for net, lvl in tie_nets}
        pins = ", ".join(f".{p}({ties.get(p, '')})" for p in ("HI", "LO"))
        lines.append(f"  {TIE_CELL} {TIE_INST} ({pins});")
    wires = [st.net for st in stages if not (lap and st.net == last)]
    wires += sorted({n for n, _ in tie_nets})
    if lap:
        head = [f"// {lap_top(spec)}: the reference ring oscillator cut open at stage 0's input,",
                f"// written by agwire.ro.design from {ro_spec.path().name}.  {s['lap_in']} drives "
                f"stage 0; {s['lap_out']} is the",
                f"// net {last} that closed the ring.  The lap is timed from {s['lap_in']} to "
                f"{s['lap_out']}.",
                f"module {lap_top(spec)} ({port}, {d['out_port']}, {s['lap_in']}, {s['lap_out']});",
                f"  input {port};", f"  input {s['lap_in']};",
                f"  output {d['out_port']};", f"  output {s['lap_out']};"]
    else:
        head = [f"// {d['top']}: the reference ring oscillator, written by agwire.ro.design",
                f"// from {ro_spec.path().name}.  Stage k drives net n<k>; n{len(stages) - 1} "
                "closes the ring.",
                f"module {d['top']} ({port}, {d['out_port']});",
                f"  input {port};",
                f"  output {d['out_port']};"]
    return "\n".join([
        *head,
        *(f"  wire {w};" for w in wires),
        *lines,
        "endmodule",
        "",
    ])


def sdc(spec: dict) -> str:
    d, s, lim, der = spec["design"], spec["sdc"], spec["limits"], spec["derates"]
    return "\n".join([
        f"# {d['top']}: SDC written by agwire.ro.design from {ro_spec.path().name}.",
        f"# No clock (clocks = {s['clocks']}): the ring runs free; its lap is timed",
        "# as an open chain by the STA scripts.",
        f"set_case_analysis {s['sleep_case']} [get_ports {d['enable_port']}]",
        f"set_load {s['out_load_pf']} [get_ports {d['out_port']}]",
        f"set_max_transition {lim['max_transition_ns']} [current_design]",
        f"set_timing_derate -early {der['timing_derate_early']}",
        f"set_timing_derate -late {der['timing_derate_late']}",
        "",
    ])


def write(out: Path, spec: dict | None = None) -> list[Path]:
    spec = spec or ro_spec.load()
    top = spec["design"]["top"]
    texts = {out / f"{top}.v": verilog(spec), out / f"{top}.sdc": sdc(spec),
             out / f"{lap_top(spec)}.v": verilog(spec, lap=True)}
    return files.write_texts(texts)


_INST = re.compile(r"^\s*(\w+)\s+(\w+)\s*\(((?:\s*\.\w+\(\s*\w*\s*\)\s*,?)*)\s*\)\s*;", re.M)


def instances(text: str, skip=re.compile(r"__(fill|tap|decap)")) -> dict[str, tuple[str, dict[str, str]]]:
    """{instance: (cell, {pin: net})} of a structural Verilog module; physical-only
    cells (fill, tap, decap) left out; an unconnected pin has net ''."""
    return {m[2]: (m[1], dict(re.findall(r"\.(\w+)\(\s*(\w*)\s*\)", m[3])))
            for m in _INST.finditer(text) if not skip.search(m[1]) and m[1] != "module"}


def _main(argv: list[str]) -> int:
    if len(argv) > 1:
        raise ValueError("usage: python -m agwire.ro.design [OUT_DIR]")
    for p in write(Path(argv[0] if argv else RO)):
        print(p)
    return 0


if __name__ == "__main__":
    from agwire import command
    sys.exit(command.run(_main, None, "agwire.ro.design"))

