"""The cell's subcircuit: the kit's plain netlist, or extracted from its layout.

Extraction is Magic's: C-only (`ext2spice cthresh 0`, no resistance) or RC
(every net's resistor network but the wells', with the C-only capacitance);
which one a cell uses is its `extraction` in arcs.CELLS, with the measured
reason there.  Extracted widths carry no unit and rely on the model deck's
`.option scale`; every form runs unchanged with
`.lib .../combined/sky130.lib.spice tt`.
"""
from __future__ import annotations

import re
import subprocess
import tempfile
from pathlib import Path

from ..decks import render
from .kit import Kit, KitError


class NetlistError(RuntimeError):
    pass


def _magic(kit: Kit, cell: str, deck: str) -> str:
    """Run a Magic extraction deck on the kit cell; return its subcircuit."""
    full = kit.cell_name(cell)
    with tempfile.TemporaryDirectory(prefix="agwire-ext-") as tmp:
        tmp = Path(tmp)
        out = tmp / f"{full}.spice"
        script = tmp / "extract.tcl"
        script.write_text(render(deck, gds=kit.gds, cell=full, out=out))
        proc = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(script)],
            cwd=tmp, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
            stdin=subprocess.DEVNULL)
        if proc.returncode != 0 or not out.is_file():
            raise NetlistError(f"Magic extraction ({deck}) of {full} from {kit.gds} failed "
                               f"(exit {proc.returncode}): {proc.stdout[-500:]}")
        text = out.read_text()
    body = re.search(rf"^\.subckt\s+{re.escape(full)}\s.*?^\.ends\b", text, re.M | re.S)
    if not body or not re.search(r"^X\S*\s", body.group(0), re.M):
        raise NetlistError(f"Magic's netlist of {full} holds no transistor")
    return body.group(0) + "\n"


def extracted(kit: Kit, cell: str) -> str:
    """C-only extraction (extract.tcl)."""
    return _magic(kit, cell, "extract.tcl")


def extracted_rc(kit: Kit, cell: str) -> str:
    """RC extraction (extract_rc.tcl): every net's resistor network but the wells'."""
    return _magic(kit, cell, "extract_rc.tcl")


def plain(kit: Kit, cell: str) -> str:
    return kit.plain_netlist(cell)


KINDS = {"c": extracted, "rc": extracted_rc, "plain": plain}


def get(kit: Kit, cell: str, kind: str) -> str:
    """`kind`: "extracted" (the cell's own extraction, arcs.CELLS), "plain",
    or an extraction by name ("c", "rc") for comparisons."""
    if kind == "extracted":
        from ..arcs import cell as cell_of
        kind = cell_of(cell).extraction
    if kind not in KINDS:
        raise KitError(f"netlist kind {kind!r} is not one of extracted, {', '.join(KINDS)}")
    return KINDS[kind](kit, cell)


def pins(subckt: str) -> list[str]:
    """Pin order of a .subckt, so that decks connect by name."""
    m = re.match(r"\s*\.subckt\s+\S+\s+([^\n]*)", subckt, re.I)
    if not m:
        raise NetlistError("no .subckt line")
    return [p for p in m.group(1).split() if "=" not in p]


def connections(subckt: str, ground: tuple[str, ...] = ()) -> dict[str, str]:
    """Every pin of the subcircuit on the node of its own name, the `ground`
    pins on node 0; callers change the entries they drive otherwise."""
    return {p: "0" if p in ground else p for p in pins(subckt)}


def instance(name: str, subckt: str, conn: dict[str, str]) -> str:
    """An X line that connects the subcircuit by pin name."""
    cell = re.match(r"\s*\.subckt\s+(\S+)", subckt, re.I).group(1)
    ps = pins(subckt)
    missing = [p for p in ps if p not in conn]
    if missing:
        raise NetlistError(f"{cell}: no connection for pins {missing}")
    return f"X{name} " + " ".join(conn[p] for p in ps) + f" {cell}"
