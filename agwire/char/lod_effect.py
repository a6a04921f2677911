"""What length of diffusion does to the kit comparison: the six cells' kit
medians with the sa/sb of their netlists dropped (lod.drop), every arc and
table, made as the gated library is (lib/ramp: the kit's declared ramp at
tt_025C_1v80).  Written to tests/cases/kit_medians_without_lod.json for
reports/cells.md, beside the medians with sa/sb; tests/test_faults.py
re-measures one cell of it in CI (its planted fault strips sa/sb from a copy
of that cell's netlist, giving this netlist) and holds the file to it.

    python -m agwire.char.lod_effect [OUT]
"""
from __future__ import annotations

import json
import sys
import tempfile
from pathlib import Path

from .. import arcs, checks, liberty
from . import lod, netlist, tables
from .kit import Kit, kit_tables
from .. import files

CORNER = "tt_025C_1v80"
OUT = Path("tests/cases/kit_medians_without_lod.json")


def medians(kit: Kit, path: Path, cell: str) -> dict[str, dict[str, float]]:
    """{related: {table: median |error| against the kit}} of one Liberty file."""
    c = arcs.cell(cell)
    out = {}
    for a in c.arcs:
        e = checks.against_kit(liberty.read_arc(path, cell, a.related, c.output),
                               kit_tables(kit, cell, CORNER, a.related, c.output))
        out[a.related] = {n: round(e.median(n), 6) for n in liberty.TABLES}
    return out


def main(argv: list[str] | None = None) -> int:
    from .. import command
    return command.run(_main, argv, "agwire.char.lod_effect")


def _main(argv: list[str]) -> int:
    if len(argv) > 1:
        raise ValueError("usage: python -m agwire.char.lod_effect [OUT]")
    out = Path(argv[0]) if argv else OUT
    kit = Kit()
    cells = list(arcs.CELLS)
    subs = {c: lod.drop(netlist.get(kit, c, "extracted")) for c in cells}
    chars = tables.characterise_many(kit, [(c, CORNER) for c in cells], subckt=subs,
                                     input="ramp", progress=lambda s: print(s, flush=True))
    got = {}
    with tempfile.TemporaryDirectory() as tmp:
        for ch in chars:
            p = liberty.write(Path(tmp) / f"{ch.cell.name}.lib", ch, kit)
            got[ch.cell.short] = medians(kit, p, ch.cell.name)
    out.parent.mkdir(parents=True, exist_ok=True)
    files.write_text(out, json.dumps({"corner": CORNER, "input": "ramp", "netlist": "extracted, sa/sb dropped",
                               "medians": got}, indent=1, sort_keys=True) + "\n")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
