"""The cell's subcircuit: the kit's plain netlist, or extracted from its layout.

Extraction is Magic's, C-only (`ext2spice cthresh 0`, no resistance).  Extracted
widths carry no unit and rely on the model deck's `.option scale`; both forms
run unchanged with `.lib .../combined/sky130.lib.spice tt`.
"""
from __future__ import annotations

import re
import subprocess
import tempfile
from pathlib import Path

from .decks import render
from .kit import Kit, KitError


class NetlistError(RuntimeError):
    pass


def extracted(kit: Kit, cell: str) -> str:
    full = kit.cell_name(cell)
    with tempfile.TemporaryDirectory(prefix="agwire-ext-") as tmp:
        tmp = Path(tmp)
        out = tmp / f"{full}.spice"
        script = tmp / "extract.tcl"
        script.write_text(render("extract.tcl", gds=kit.gds, cell=full, out=out))
        proc = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(script)],
            cwd=tmp, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
            stdin=subprocess.DEVNULL)
        if proc.returncode != 0 or not out.is_file():
            raise NetlistError(f"Magic extraction of {full} from {kit.gds} failed "
                               f"(exit {proc.returncode}): {proc.stdout[-500:]}")
        text = out.read_text()
    body = re.search(rf"^\.subckt\s+{re.escape(full)}\s.*?^\.ends\b", text, re.M | re.S)
    if not body or not re.search(r"^X\S*\s", body.group(0), re.M):
        raise NetlistError(f"Magic's netlist of {full} holds no transistor")
    return body.group(0) + "\n"


def plain(kit: Kit, cell: str) -> str:
    return kit.plain_netlist(cell)


def get(kit: Kit, cell: str, kind: str) -> str:
    if kind == "extracted":
        return extracted(kit, cell)
    if kind == "plain":
        return plain(kit, cell)
    raise KitError(f"netlist kind {kind!r} is neither 'extracted' nor 'plain'")


def pins(subckt: str) -> list[str]:
    """Pin order of a .subckt, so that decks connect by name."""
    m = re.match(r"\s*\.subckt\s+\S+\s+([^\n]*)", subckt, re.I)
    if not m:
        raise NetlistError("no .subckt line")
    return [p for p in m.group(1).split() if "=" not in p]


def instance(name: str, subckt: str, conn: dict[str, str]) -> str:
    """An X line that connects the subcircuit by pin name."""
    cell = re.match(r"\s*\.subckt\s+(\S+)", subckt, re.I).group(1)
    ps = pins(subckt)
    missing = [p for p in ps if p not in conn]
    if missing:
        raise NetlistError(f"{cell}: no connection for pins {missing}")
    return f"X{name} " + " ".join(conn[p] for p in ps) + f" {cell}"
