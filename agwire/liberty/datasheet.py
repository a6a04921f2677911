"""A datasheet per cell, written from the Liberty files alone: what a
designer reads first.

    python -m agwire.liberty.datasheet [LIBDIR] [OUT]

reads LIBDIR/<corner>/<cell>.lib (default lib/, every corner found) and
writes OUT/<cell>.md (default reports/datasheet/).
"""
from __future__ import annotations

import sys
from pathlib import Path

from .. import arcs, command, files
from .reader import TABLES, lookup, lookup_1d, read_cell

# The stated points: a fast and a slow input edge, into a light and a typical
# load (about one and four fanouts of these cells), as the tables give them.
SLEWS = (0.05e-9, 0.3e-9)
LOADS = (5e-15, 20e-15)


REPO = Path(__file__).resolve().parents[2]


def _rel(root: Path) -> str:
    """The folder as the repository names it, wherever the run is."""
    p = Path(root).resolve()
    return (p.relative_to(REPO) if p.is_relative_to(REPO) else p).as_posix()


def corners(root: Path) -> list[str]:
    return sorted(p.name for p in Path(root).iterdir() if p.is_dir() and "_" in p.name
                  and any(p.glob("*.lib")))


def text(cell: str, root: Path) -> str:
    c = arcs.cell(cell)
    views = {cor: read_cell(Path(root) / cor / f"{c.name}.lib", c.name) for cor in corners(root)}
    first = next(iter(views.values()))
    out = [f"# {c.short}", "",
           f"Written by `python -m agwire.liberty.datasheet` from the Liberty files in "
           f"`{_rel(root)}/` alone; corners: {', '.join(views)}.", "",
           f"**Function:** {c.output} = {first.pins[c.output].attrs.get('function', '?')}"
           + (f"; isolation cell (data {c.isolation[0]}, enable {c.isolation[1]})"
              if first.attrs.get("is_isolation_cell") == "true" else ""),
           f"  \n**Footprint:** {first.attrs.get('cell_footprint', '-')}, area "
           f"{first.attrs.get('area', '-')} um2", "",
           "## Pins", "", "| pin | direction | corner | rise cap (fF) | fall cap (fF) | "
           "max_transition (ps) | max_capacitance (fF) |", "|---|---|---|---|---|---|---|"]
    for pin in (*c.inputs, c.output):
        for cor, v in views.items():
            p = v.pins[pin]
            f = lambda x, s: f"{x * s:.3f}" if x is not None else "-"
            out.append(f"| {pin} | {p.direction} | {cor} | {f(p.rise_capacitance, 1e15)} | "
                       f"{f(p.fall_capacitance, 1e15)} | {f(p.max_transition, 1e12)} | "
                       f"{f(p.max_capacitance, 1e15)} |")
    out += ["", "## Timing (ps)", "",
            "Each arc's delay and output transition at stated input slews (20-80 %) and "
            "loads, looked up in its tables as a timing tool does.", "",
            "| arc | sense | corner | slew (ps) | load (fF) | cell_rise | cell_fall | "
            "rise_transition | fall_transition |", "|---|---|---|---|---|---|---|---|---|"]
    for a in c.arcs:
        for cor, v in views.items():
            t = v.arcs[(a.related, a.pin)]
            for s in SLEWS:
                for ld in LOADS:
                    vals = " | ".join(f"{lookup(t.tables[n], s, ld) * 1e12:.1f}" for n in TABLES)
                    out.append(f"| {a.name} | {t.timing_sense} | {cor} | {s * 1e12:g} | "
                               f"{ld * 1e15:g} | {vals} |")
    out += ["", "## Leakage (nW)", "", "| state | " + " | ".join(views) + " |",
            "|---|" + "---|" * len(views)]
    for w in first.leakage:
        out.append(f"| {w} | " + " | ".join(f"{v.leakage[w] * 1e9:.4f}" for v in views.values())
                   + " |")
    out.append("| cell_leakage_power | " + " | ".join(
        f"{v.cell_leakage * 1e9:.4f}" for v in views.values()) + " |")
    out += ["", "## Internal energy (fJ per edge)", "",
            "The output's rise_power and fall_power of each arc at the stated points, by "
            "the output's edge: the supplies' energy less 1/2 C V^2 of the load (which a "
            "tool counts as switching power), so a falling output's entry is near "
            "-1/2 C V^2 (agwire/char/power.py).  Input pins: their edges in the state "
            "`when` names, which holds the output, at the stated slews.", "",
            "| arc or pin | corner | slew (ps) | load (fF) | rise_power | fall_power |",
            "|---|---|---|---|---|---|"]
    for a in c.arcs:
        for cor, v in views.items():
            t = v.power[(a.related, a.pin)]
            for s in SLEWS:
                for ld in LOADS:
                    vals = " | ".join(f"{lookup(t[n], s, ld) * 1e15:.3f}"
                                      for n in ("rise_power", "fall_power"))
                    out.append(f"| {a.name} | {cor} | {s * 1e12:g} | {ld * 1e15:g} | {vals} |")
    for (pin, when) in first.pin_power:
        for cor, v in views.items():
            t = v.pin_power[(pin, when)]
            for s in SLEWS:
                vals = " | ".join(f"{lookup_1d(t[n], s) * 1e15:.3f}"
                                  for n in ("rise_power", "fall_power"))
                out.append(f"| {pin} when {when} | {cor} | {s * 1e12:g} | - | {vals} |")
    out.append("")
    return "\n".join(out)


def write(root: Path, out: Path) -> list[Path]:
    """Every cell's datasheet from the Liberty files under `root`: every file
    read and every sheet made first, then all written, so that a file that
    cannot be read leaves no sheet behind."""
    root, out = Path(root), Path(out)
    if not root.is_dir():
        raise FileNotFoundError(f"{root}: no library folder")
    texts = {out / f"{arcs.cell(cell).short}.md": text(cell, root) for cell in arcs.CELLS}
    return files.write_texts(texts)


def _main(argv: list[str]) -> int:
    if len(argv) > 2:
        raise ValueError("usage: python -m agwire.liberty.datasheet [LIBDIR] [OUT]")
    for p in write(Path(argv[0]) if argv else Path("lib"),
                   Path(argv[1]) if len(argv) > 1 else Path("reports/datasheet")):
        print(p)
    return 0


def main(argv: list[str] | None = None) -> int:
    return command.run(_main, argv, "agwire.liberty.datasheet")


if __name__ == "__main__":
    sys.exit(main())
