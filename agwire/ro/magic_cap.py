"""Magic's capacitance of each stage net, to cross-check OpenRCX.

Magic extracts the routed GDS (`ro_magic_cap.tcl`, coupling caps kept and
grounded here, cthresh 0); a label on each stage net's wire names its node.
Its node total holds the wire and the connected pins' shapes inside the
cells (li1, poly, ...; not gate oxide, which is the device's).  OpenRCX's
SPEF total holds the wire only.  So each pin's total as Magic extracts its
cell alone is taken off: what is left is Magic's wire capacitance, the
wire's interaction with the cells under and beside it included.
"""
from __future__ import annotations

import re
import subprocess
import tempfile
from pathlib import Path

from agwire.decks import render
from agwire.char.kit import Kit
from . import design, lengths
from . import spec as ro_spec

_SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


class MagicCapError(RuntimeError):
    pass


def node_caps(netlist: str, where: str) -> dict[str, float]:
    """{node: F} summed over every C line that touches it (a coupling cap
    counts whole for both of its nodes: grounded, Miller factor 1)."""
    tot: dict[str, float] = {}
    for ln in netlist.splitlines():
        f = ln.split()
        if not f or not f[0].startswith("C") or len(f) < 4:
            continue
        m = re.fullmatch(r"([-+0-9.eE]+)([afpnu]?)", f[3])
        if not m:
            raise MagicCapError(f"{where}: capacitance {f[3]!r} not understood: {ln!r}")
        c = float(m.group(1)) * (_SI[m.group(2)] if m.group(2) else 1.0)
        for n in f[1:3]:
            tot[n] = tot.get(n, 0.0) + c
    return tot


def _labels(lay, nets: list[str]) -> list[tuple[str, float, float, str]]:
    """A point on each net's longest wire segment (its middle), in um."""
    dbu, got = lengths.wires(lay.odb, nets)
    out = []
    for n in nets:
        segs = got[n].segs
        if not segs:
            raise MagicCapError(f"{lay.odb}: net {n} has no wire segment to label")
        l, x1, y1, x2, y2 = max(segs, key=lambda s: (abs(s[3] - s[1]) + abs(s[4] - s[2]), s))
        out.append((n, (x1 + x2) / 2 / dbu, (y1 + y2) / 2 / dbu, l))
    return out


def pins_of(spec: dict) -> dict[str, list[tuple[str, str, str]]]:
    """{stage net: [(instance, pin, cell)]} from the ring netlist."""
    insts = design.instances(design.netlist_path(spec).read_text())
    nets = [st.net for st in ro_spec.stages(spec)]
    return {n: [(i, p, cell) for i, (cell, pins) in sorted(insts.items())
                for p, pn in sorted(pins.items()) if pn == n] for n in nets}


def net_caps(lay, spec: dict | None = None, kit: Kit | None = None) -> dict[str, dict]:
    """{stage net: {"total": F in place, "pins": F of its pins alone,
    "wire": total - pins}} as Magic extracts lay.gds."""
    spec = spec or ro_spec.load()
    kit = kit or Kit()
    nets = [st.net for st in ro_spec.stages(spec)]
    pins = pins_of(spec)
    cells = sorted({c for v in pins.values() for _, _, c in v})
    labels = _labels(lay, nets)
    with tempfile.TemporaryDirectory(prefix="agwire-magic-cap-") as tmp:
        tmp = Path(tmp)
        out = tmp / "ring.spice"
        script = tmp / "cap.tcl"
        script.write_text(render(
            "ro_magic_cap.tcl", gds=lay.gds, top=spec["design"]["top"], out=out,
            labels=" ".join(f"{n} {x:.3f} {y:.3f} {l}" for n, x, y, l in labels),
            cells=" ".join(cells)))
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc),
                            str(script)], cwd=tmp, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
        if p.returncode or "agwire-magic-done" not in p.stdout or not out.is_file():
            raise MagicCapError(f"{lay.gds}: Magic extraction failed (exit {p.returncode}): "
                                f"{lengths.why(p.stdout)}")
        ring = node_caps(out.read_text(), str(lay.gds))
        alone = {c: node_caps((tmp / f"{c}.spice").read_text(), f"{c} alone") for c in cells}
    res = {}
    for n in nets:
        if n not in ring:
            raise MagicCapError(f"{lay.gds}: Magic's netlist has no node {n} (the label "
                                f"did not name the stage net's node)")
        pin_c = 0.0
        for inst, pin, cell in pins[n]:
            if pin not in alone[cell]:
                raise MagicCapError(f"{lay.gds}: {cell} alone has no node {pin}")
            pin_c += alone[cell][pin]
        res[n] = {"total": ring[n], "pins": pin_c, "wire": ring[n] - pin_c}
    return res
