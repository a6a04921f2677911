"""DRC of the routed ring by two tools, each with the kit's own rules.

Magic: drc(full) with the kit's magicrc, counted over the whole hierarchy
(`drc listall why`, every cell expanded).  KLayout: the kit's sky130A_mr.drc
with FEOL, BEOL, off-grid and floating-metal checks on; the seal ring group is
off (a block has no seal ring).  KLayout reads a copy whose top-cell pin shapes
are also drawn (ro_gds_pins.rb says why); the flow's GDS is never written.
"""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from agwire.decks import render
from agwire.char.kit import Kit
from agwire.char.tables import workers
from .signoff import SignoffError, klayout_script, need, run

TOP = "agwire_ro"
# The kit deck's rule groups: -rd switches, as its header reads them.
KLAYOUT_GROUPS = {"feol": 1, "beol": 1, "offgrid": 1, "floating_met": 1, "seal": 0}


@dataclass(frozen=True)
class DrcResult:
    tool: str
    count: int                 # every violation the tool reports, all rules
    rules: dict[str, int] = field(default_factory=dict)   # rule -> count
    seconds: float = 0.0       # the tool's own run (not the pin copy)
    report: Path | None = None


def magic(gds: Path, work: Path, top: str = TOP, kit: Kit | None = None) -> DrcResult:
    kit = kit or Kit()
    gds = need(gds, "GDS")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    out = work / "magic_drc.txt"
    script = work / "magic_drc.tcl"
    script.write_text(render("ro_magic_drc.tcl", gds=gds, top=top, out=out))
    dt = run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(script)],
             work, work / "magic_drc.log")
    rows = [ln.split("\t") for ln in out.read_text().splitlines()] if out.is_file() else []
    if not rows or rows[-1] != ["end"]:
        raise SignoffError(f"{out}: Magic's DRC script did not finish (see {work / 'magic_drc.log'})")
    head = {r[0]: r[1] for r in rows if r[0] != "rule" and len(r) == 2}
    if head.get("style") != "drc(full)":
        raise SignoffError(f"{out}: DRC style is {head.get('style')!r}, not drc(full)")
    if int(head.get("cells", 0)) < 2:
        raise SignoffError(f"{out}: Magic read {head.get('cells')} cells from {gds}")
    rules = Counter()
    for r in rows:
        if r[0] == "rule":
            rules[r[1]] += int(r[2])
    # `drc count total` (error tiles) must agree that there is or is not an error.
    if (int(head["tiles"]) > 0) != (sum(rules.values()) > 0):
        raise SignoffError(f"{out}: {head['tiles']} error tiles but {sum(rules.values())} listed errors")
    return DrcResult("magic", sum(rules.values()), dict(rules), dt, out)


def klayout(gds: Path, work: Path, top: str = TOP, kit: Kit | None = None) -> DrcResult:
    kit = kit or Kit()
    gds = need(gds, "GDS")
    deck = need(kit.path / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc", "KLayout DRC deck")
    work = work.resolve()
    drawn = work / "pins_drawn.gds"
    klayout_script("ro_gds_pins.rb", work, src=gds, dst=drawn)
    report = work / "klayout_drc.lyrdb"       # absolute: the deck writes relative to its input
    groups = [a for k, v in KLAYOUT_GROUPS.items() for a in ("-rd", f"{k}={v}")]
    dt = run(["klayout", "-b", "-r", str(deck), "-rd", f"input={drawn}", "-rd", f"report={report}",
              "-rd", f"top_cell={top}", "-rd", f"thr={workers()}", *groups],
             work, work / "klayout_drc.log")
    rules = lyrdb_counts(report)
    return DrcResult("klayout", sum(rules.values()), rules, dt, report)


def lyrdb_counts(report: Path) -> dict[str, int]:
    """{rule: items} of a KLayout report database; rules without items left out."""
    need(report, "KLayout report database")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as e:
        raise SignoffError(f"{report}: not a report database ({e})") from None
    if root.tag != "report-database" or root.find("categories") is None:
        raise SignoffError(f"{report}: not a KLayout report database")
    items = root.find("items")
    cats = [it.findtext("category", "").strip("'") for it in (items if items is not None else [])]
    return dict(Counter(cats))


def rule_names(result: DrcResult, pattern: str) -> list[str]:
    """The reported rules whose name matches `pattern` (e.g. the met1 width
    and area rules: Magic 'met1.1', 'met1.6'; KLayout 'm1.1', 'm1.6')."""
    return sorted(r for r in result.rules if re.search(pattern, r))
