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

import math
import re
import subprocess
import tempfile
from pathlib import Path

from agwire import gates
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
        if not f or not f[0].startswith("C"):
            continue
        if len(f) < 4:
            raise MagicCapError(f"{where}: capacitor line without a value: {ln!r}")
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


def net_caps(lay, spec: dict | None = None, kit: Kit | None = None,
             work: Path | None = None) -> dict[str, dict]:
    """{stage net: {"total": F in place, "pins": F of its pins alone,
    "wire": total - pins}} as Magic extracts lay.gds; Magic's netlists are
    kept in `work` when given."""
    spec = spec or ro_spec.load()
    kit = kit or Kit()
    nets = [st.net for st in ro_spec.stages(spec)]
    cells = sorted({c for v in pins_of(spec).values() for _, _, c in v})
    labels = _labels(lay, nets)
    with tempfile.TemporaryDirectory(prefix="agwire-magic-cap-") as tmp:
        tmp = Path(work or tmp).resolve()
        tmp.mkdir(parents=True, exist_ok=True)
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
        return caps_of(out, {c: tmp / f"{c}.spice" for c in cells}, spec)


def caps_of(ring: Path, alone: dict[str, Path], spec: dict) -> dict[str, dict]:
    """net_caps' figures from Magic's netlists: the ring's, and each cell's
    extracted alone.  A stage net or pin node missing, or a value not
    understood, is an error naming the file."""
    nets = [st.net for st in ro_spec.stages(spec)]
    pins = pins_of(spec)
    got = {}
    for what, path in (("ring", ring), *sorted(alone.items())):
        if not Path(path).is_file():
            raise MagicCapError(f"{path}: no Magic netlist of {what}")
        got[what] = node_caps(Path(path).read_text(), str(path))
    res = {}
    for n in nets:
        if n not in got["ring"]:
            raise MagicCapError(f"{ring}: no node {n} (the label did not name the stage "
                                f"net's node)")
        pin_c = 0.0
        for inst, pin, cell in pins[n]:
            if pin not in got.get(cell, {}):
                raise MagicCapError(f"{alone.get(cell, cell)}: {cell} alone has no node {pin}")
            pin_c += got[cell][pin]
        res[n] = {"total": got["ring"][n], "pins": pin_c, "wire": got["ring"][n] - pin_c}
    return res


def ratios(rcx_c: dict[str, float], magic: dict[str, dict], nets: list[str]) -> dict[str, float]:
    """{net: OpenRCX wire C / Magic wire C - 1}, the figure gates.RO_CAP_EXTRACTORS
    holds.  A net that either extractor lacks, or a capacitance that is not a
    positive number, is an error: no net is left out of the comparison."""
    out = {}
    for n in nets:
        if n not in rcx_c or n not in magic:
            raise MagicCapError(f"net {n}: no capacitance from "
                                f"{'OpenRCX' if n not in rcx_c else 'Magic'}")
        a, b = rcx_c[n], magic[n]["wire"]
        if not (math.isfinite(a) and math.isfinite(b) and a > 0 and b > 0):
            raise MagicCapError(f"net {n}: wire capacitance OpenRCX {a!r}, Magic {b!r} F "
                                f"is not a positive number")
        out[n] = a / b - 1
    return out


def off(rcx_c: dict[str, float], magic: dict[str, dict], nets: list[str]) -> dict[str, float]:
    """{net: ratio} of every net of `nets` whose ratio (ratios()) is past
    gates.RO_CAP_EXTRACTORS, on either side; each net is judged on its own.
    Empty: every net agrees."""
    return {n: r for n, r in ratios(rcx_c, magic, nets).items()
            if not gates.RO_CAP_EXTRACTORS.passes(r)}
