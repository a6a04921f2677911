"""LVS of the routed ring: Magic's extraction of the GDS against the flow's
power-aware Verilog, compared by Netgen with the kit's setup.

The Verilog's cells are the kit's transistor netlists (libs.ref .../spice,
read in place).  Fill and tap cells hold no device; the kit's setup ignores
them on both sides.  Verilog escaped names are renamed first: Netgen would
merge them.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

from agwire.decks import render
from agwire.char.kit import Kit
from .signoff import SignoffError, need
from .signoff import run as tool

TOP = "agwire_ro"
MATCH = "Circuits match uniquely."


@dataclass(frozen=True)
class LvsResult:
    match: bool              # Netgen's final verdict is MATCH, every cell matched
    verdict: str             # Netgen's "Final result" line
    devices: tuple[int, int]  # top-cell instances: layout, netlist
    nets: tuple[int, int]
    extract_seconds: float
    compare_seconds: float
    layout: Path             # the extracted netlist
    report: Path             # Netgen's report


def extract(gds: Path, work: Path, top: str = TOP, kit: Kit | None = None) -> tuple[Path, float]:
    """Magic's connectivity-only netlist of `gds`; (path, seconds)."""
    kit = kit or Kit()
    gds = need(gds, "GDS")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{top}.spice"
    script = work / "extract.tcl"
    script.write_text(render("ro_extract.tcl", gds=gds, top=top, work=work, out=out))
    dt = tool(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(script)],
             work, work / "extract.log")
    if not out.is_file() or not re.search(rf"^\.subckt {re.escape(top)}\s", out.read_text(), re.M):
        raise SignoffError(f"{out}: Magic wrote no subcircuit {top} (see {work / 'extract.log'})")
    return out, dt


def plain_names(verilog: Path, work: Path) -> Path:
    """`verilog`, or a copy in `work` with every escaped identifier (\\a.b[1])
    made a plain one (a_b_1_); a rename that meets another name is an error."""
    verilog = need(verilog, "Verilog netlist")
    text = verilog.read_text()
    if "\\" not in text:
        return verilog
    words = set(re.findall(r"(?<!\\)\b[A-Za-z_]\w*", text))
    seen: dict[str, str] = {}

    def plain(m):
        old = m.group(1)
        new = re.sub(r"\W", "_", old)
        if seen.setdefault(new, old) != old or new in words:
            raise SignoffError(f"{verilog}: escaped name \\{old} renamed {new} meets another name")
        return new
    work.mkdir(parents=True, exist_ok=True)
    out = work / verilog.name
    out.write_text(re.sub(r"\\(\S+)\s", lambda m: plain(m) + " ", text))
    return out


def compare(layout: Path, verilog: Path, work: Path, top: str = TOP,
            kit: Kit | None = None) -> tuple[str, bool, dict, float]:
    """Netgen on an extracted netlist and a Verilog netlist:
    (final verdict line, every cell matched, top-cell summary, seconds)."""
    kit = kit or Kit()
    setup = need(kit.path / "libs.tech" / "netgen" / f"{kit.name}_setup.tcl", "Netgen setup")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    report = work / "lvs.out"
    script = work / "lvs.tcl"
    script.write_text(render("ro_lvs.tcl", layout=need(layout, "extracted netlist"),
                             verilog=plain_names(verilog, work), cells=kit.spice, top=top,
                             setup=setup, report=report))
    dt = tool(["netgen", "-batch", "source", str(script)], work, work / "lvs.log")
    if not report.is_file():
        raise SignoffError(f"{report}: Netgen wrote no report (see {work / 'lvs.log'})")
    text = report.read_text()
    finals = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    if not finals:
        raise SignoffError(f"{report}: no 'Final result' line")
    cells = json.loads(need(report.with_suffix(".json"), "Netgen JSON report").read_text())
    summary = next((c for c in reversed(cells) if c.get("name", [None])[0] == top), None)
    if summary is None:
        raise SignoffError(f"{report.with_suffix('.json')}: no comparison of {top}")
    clean = all(not c.get("badnets") and not c.get("badelements") for c in cells)
    return finals[-1].strip(), clean, summary, dt


def run(gds: Path, verilog: Path, work: Path, top: str = TOP,
        layout: tuple[Path, float] | None = None) -> LvsResult:
    """LVS of `gds` against `verilog`; an extraction already made may be given
    as `layout` (path, seconds)."""
    spice, ext_s = layout or extract(gds, work / "extract", top)
    verdict, clean, s, cmp_s = compare(spice, verilog, work / "netgen", top)
    devices = tuple(sum(n for _, n in side) for side in s["devices"])
    return LvsResult(verdict == MATCH and clean, verdict, devices, tuple(s["nets"]),
                     ext_s, cmp_s, spice, work / "netgen" / "lvs.out")


# -- what the KAPWR pins are joined to ------------------------------------------

def kapwr_nets(spice: Path) -> dict[str, str]:
    """{instance: net on its KAPWR pin} in an extracted netlist, from each
    cell's own .subckt pin order (Magic names instances after their cell)."""
    text = need(spice, "extracted netlist").read_text().replace("\n+", " ")
    pins = {m.group(1): m.group(2).split()
            for m in re.finditer(r"^\.subckt (\S+) ([^\n]*)", text, re.M)}
    out = {}
    for m in re.finditer(r"^X(\S+) ([^\n]*)", text, re.M):
        f = m.group(2).split()
        cell, nets = f[-1], f[:-1]
        if "KAPWR" in pins.get(cell, []):
            out[m.group(1)] = nets[pins[cell].index("KAPWR")]
    return out
