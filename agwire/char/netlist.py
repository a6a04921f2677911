"""The cell's subcircuit: the kit's plain netlist, or extracted from its layout.

Extraction is Magic's: C-only (`ext2spice cthresh 0`, no resistance) or RC
(every net's resistor network but the wells', with the C-only capacitance);
which one a cell uses is its `extraction` in arcs.CELLS, with the measured
reason there.  Every extracted transistor carries BSIM4's sa/sb measured on
the layout (agwire.char.lod), written onto Magic's .ext between extraction
and ext2spice.  Extracted widths and sa/sb carry no unit and rely on the model
deck's `.option scale` (1 um; ngspice scales sa/sb with it, as it does w and
l); every form runs unchanged with
`.lib .../combined/sky130.lib.spice tt`.
"""
from __future__ import annotations

import dataclasses
import functools
import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import lod
from .. import files
from ..decks import render, template
from .kit import Kit, KitError


class NetlistError(RuntimeError):
    pass


def _run_magic(kit: Kit, deck: str, tmp: Path, full: str, **fields) -> str:
    script = tmp / deck
    script.write_text(render(deck, cell=full, **fields))
    if shutil.which("magic") is None:
        raise NetlistError(f"Magic is not on PATH: cannot extract {full} ({deck})")
    proc = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(script)],
        cwd=tmp, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        stdin=subprocess.DEVNULL)
    if proc.returncode != 0:
        raise NetlistError(f"Magic ({deck}) on {full} from {kit.gds} failed "
                           f"(exit {proc.returncode}): {proc.stdout[-500:]}")
    return proc.stdout


def cache_dir() -> Path:
    """Where extractions are kept between runs: $AGWIRE_CACHE, else build/cache
    of the repository (ignored by git)."""
    return Path(os.environ.get("AGWIRE_CACHE") or Path(__file__).resolve().parents[2] / "build"
                / "cache")


@functools.lru_cache(maxsize=8)
def _digest(path: Path, size: int, mtime: int) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _file_key(p: Path) -> str:
    st = Path(p).stat()
    return _digest(Path(p), st.st_size, st.st_mtime_ns)


def _magic(kit: Kit, cell: str, extract: str, netlist: str, layout: Path | None = None
           ) -> tuple[str, list[lod.Device]]:
    """The extraction, from the cache when the layout, the kit's Magic set-up,
    the decks and the sa/sb code are the ones it was made with."""
    src = Path(layout) if layout is not None else kit.gds
    key = hashlib.sha256("\0".join([
        cell, str(src.name), _file_key(src), _file_key(kit.magic_tech), _file_key(kit.magicrc),
        template(extract), template(netlist), _file_key(Path(lod.__file__))]).encode()).hexdigest()
    hit = cache_dir() / f"{key}.json"
    if hit.is_file():
        d = json.loads(hit.read_text())
        return canonical(d["subckt"]), [lod.Device(**{**x, "terminals": tuple(x["terminals"])})
                                        for x in d["devices"]]
    sub, devs = _extract(kit, cell, extract, netlist, layout)
    sub = canonical(sub)
    files.write_text(hit, json.dumps({"subckt": sub, "devices": [dataclasses.asdict(x)
                                                                for x in devs]}))
    return sub, devs


_PASSIVE = re.compile(r"^([CR])\S*\s")


def canonical(subckt: str) -> str:
    """The subcircuit with its capacitors and resistors in one order, named
    by it: Magic writes them in the order of its hash tables, which differs
    from run to run, and ngspice's last digits follow the order of a
    circuit's elements.  Each kind is sorted by its nodes and value, its
    lines put back where that kind's lines stood, and renamed C0, C1, ...
    (R0, ...); transistors and every other line are left as they are."""
    lines = subckt.splitlines()
    for kind in "CR":
        at = [i for i, ln in enumerate(lines) if (m := _PASSIVE.match(ln)) and m.group(1) == kind]
        body = sorted(lines[i].split(None, 1)[1] for i in at)
        for n, (i, rest) in enumerate(zip(at, body)):
            lines[i] = f"{kind}{n} {rest}"
    return "\n".join(lines) + ("\n" if subckt.endswith("\n") else "")


def _extract(kit: Kit, cell: str, extract: str, netlist: str, layout: Path | None = None
             ) -> tuple[str, list[lod.Device]]:
    """Extract the kit cell, or a flat Magic `layout` of our own, with Magic
    (`extract` deck), write every transistor's sa/sb from the layout (lod),
    make the netlist (`netlist` deck); return its subcircuit and its devices
    as the layout has them."""
    with tempfile.TemporaryDirectory(prefix="agwire-ext-") as tmp:
        tmp = Path(tmp)
        if layout is None:
            full = kit.cell_name(cell)
            read = f"gds read {kit.gds}"
        else:
            full = Path(layout).stem
            shutil.copy(layout, tmp / f"{full}.mag")
            read = f"# {full}.mag is in the run folder"
        out, scale = tmp / f"{full}.spice", tmp / "scale"
        log = _run_magic(kit, extract, tmp, full, read=read, scale=scale)
        if not (tmp / f"{full}.ext").is_file() or not scale.is_file():
            raise NetlistError(f"Magic ({extract}) left no extraction of {full}: {log[-500:]}")
        # Magic reports its scale in single precision (0.004999999888 um)
        devs = lod.annotate_files(tmp, full, kit.magic_tech,
                                  float(f"{float(scale.read_text()):.7g}"))
        log = _run_magic(kit, netlist, tmp, full, out=out)
        if not out.is_file():
            raise NetlistError(f"Magic ({netlist}) wrote no netlist of {full}: {log[-500:]}")
        text = out.read_text()
    body = re.search(rf"^\.subckt\s+{re.escape(full)}\s.*?^\.ends\b", text, re.M | re.S)
    if not body or not re.search(r"^X\S*\s", body.group(0), re.M):
        raise NetlistError(f"Magic's netlist of {full} holds no transistor")
    return body.group(0) + "\n", devs


def extracted(kit: Kit, cell: str) -> str:
    """C-only extraction (extract.tcl, ext2spice.tcl), sa/sb from the layout."""
    return _magic(kit, cell, "extract.tcl", "ext2spice.tcl")[0]


def devices(kit: Kit, cell: str) -> list[lod.Device]:
    """The cell's transistors as its layout has them: nodes, sa/sb, strip."""
    return _magic(kit, cell, "extract.tcl", "ext2spice.tcl")[1]


def extracted_rc(kit: Kit, cell: str) -> str:
    """RC extraction (extract_rc.tcl, ext2spice_rc.tcl): every net's resistor
    network but the wells', sa/sb from the layout."""
    return _magic(kit, cell, "extract_rc.tcl", "ext2spice_rc.tcl")[0]


def from_layout(kit: Kit, layout: Path, kind: str = "c") -> str:
    """A flat Magic layout of our own (a test's drawing), extracted as the
    kit's cells are: `kind` "c" or "rc"."""
    decks = {"c": ("extract.tcl", "ext2spice.tcl"), "rc": ("extract_rc.tcl", "ext2spice_rc.tcl")}
    return _magic(kit, "", *decks[kind], layout=Path(layout))[0]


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
