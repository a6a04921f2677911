"""What a written library leaves out: every model that misses its gate
against the kit.

A cell is held against the kit's own tables at the validation corner (a
corner the kit ships), made with the kit's declared input edge (a linear
ramp), like for like: each timing table, each output internal_power table,
each input pin's internal_power table, by its gate (agwire.gates).  A group
with a table past its gate is a miss.  The writer leaves every missed group
out of every library made from the same netlist by the same method, at every
corner and with either input edge: the miss is the netlist's and the
method's, and a corner the kit does not ship has no table to find it by.  A
timing tool that reads the kit's library first then keeps the kit's arc or
power group for what is left out (README, "Using the library in a flow").

The record, `left_out.json` beside the libraries, lists each miss with its
measured error; UNMET.md names each until it passes.
"""
from __future__ import annotations

import json
import tempfile
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import arcs, checks, gates
from ..char.kit import Corner, Kit, kit_power, kit_tables
from ..files import write_text

RECORD = "left_out.json"


@dataclass(frozen=True)
class Miss:
    """One table past its gate; its group is left out."""
    cell: str            # full name
    group: str           # "timing" or "internal_power"
    pin: str             # the pin that carries the group
    related: str | None  # related_pin; None for an input pin's own internal_power
    table: str           # the table past its gate
    gate: str            # agwire.gates name
    measured: float      # median |error| against the kit
    bound: float
    corner: str          # where it was measured
    netlist: str         # "extracted" or "plain"

    @property
    def key(self) -> tuple:
        """The group it leaves out."""
        return (self.group, self.pin, self.related)

    def line(self) -> str:
        return (f"{arcs.cell(self.cell).short} {self.group} of {self.pin}"
                + (f" related {self.related}" if self.related else "")
                + f": {self.table} {100 * self.measured:.1f} % against the kit at "
                  f"{self.corner} (gate {100 * self.bound:.0f} %)")


def table_misses(medians: dict[str, float], gate_of, **where) -> list[Miss]:
    """One Miss for each table of `medians` ({table: median |error| against
    the kit}) past its own gate, gate_of(table); every table is judged on
    its own, so one past its gate is a miss whatever the others hold (a NaN
    passes no gate).  `where`: the Miss's cell, group, pin, related, corner
    and netlist."""
    out = []
    for table, m in medians.items():
        g = gate_of(table)
        if not g.passes(m):
            out.append(Miss(table=table, gate=g.name, measured=m, bound=g.hi, **where))
    return out


def verdicts(kit: Kit, path: Path, cell: str, corner: str, netlist: str,
             short_strip: bool) -> list[Miss]:
    """Every table of `cell` in the Liberty file `path` (written whole, made
    with the kit's declared input edge at the kit corner `corner`) against
    the kit's: the misses."""
    from . import read_cell
    c = arcs.cell(cell)
    view = read_cell(path, cell)
    vdd = Corner.parse(corner).voltage
    kp = kit_power(kit, cell, corner)
    out = []

    def judge(group, pin, related, errs, gate_of):
        out.extend(table_misses({t: errs.median(t) for t in errs.per_table}, gate_of,
                                cell=cell, group=group, pin=pin, related=related,
                                corner=corner, netlist=netlist))

    for a in c.arcs:
        e = checks.against_kit(view.arcs[(a.related, c.output)],
                               kit_tables(kit, cell, corner, a.related, c.output))
        judge("timing", c.output, a.related, e, lambda t: checks.kit_gate(short_strip, t))
        e = checks.power_against_kit(view.power[(a.related, c.output)],
                                     kp[(a.related, c.output)], vdd, kp.get(a.related),
                                     a.inverting)
        judge("internal_power", c.output, a.related, e, lambda t: gates.POWER_KIT_MEDIAN)
    for h in c.hidden:
        tabs = view.pin_power[(h.related, h.when)]
        e = checks.pin_power_against_kit(tabs, kp[h.related])
        judge("internal_power", h.related, None, e, lambda t: gates.POWER_KIT_PIN_MEDIAN)
    return out


def judge_char(kit: Kit, char, netlist: str, short_strip: bool) -> list[Miss]:
    """The misses of a tables.CellChar made with the kit's declared input edge
    at a kit corner: written whole to a scratch file, read back as a tool
    reads it, and judged (verdicts)."""
    from .writer import write
    with tempfile.TemporaryDirectory(prefix="agwire-verdict-") as d:
        p = write(Path(d) / f"{char.cell.name}.lib", char, kit)
        return verdicts(kit, p, char.cell.name, char.corner, netlist, short_strip)


def read(path: Path) -> dict[str, list[Miss]]:
    """{cell: its misses} from a record; a missing record is an error."""
    try:
        data = json.loads(Path(path).read_text())
        return {cell: [Miss(**m) for m in ms] for cell, ms in data["cells"].items()}
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: no record of what the libraries leave out") from None
    except (KeyError, TypeError, ValueError) as e:
        raise ValueError(f"{path}: not a record of what the libraries leave out ({e})") from None


def write(path: Path, record: dict[str, list[Miss]]) -> Path:
    """The record, every cell judged (an empty list: nothing left out)."""
    data = {"about": "groups left out of every library made from the same netlist and "
                     "method: each missed its gate against the kit (agwire.liberty.left_out)",
            "cells": {c: [asdict(m) for m in record[c]] for c in sorted(record)}}
    return write_text(Path(path), json.dumps(data, indent=1) + "\n")


def groups(misses: list[Miss]) -> dict[tuple, list[Miss]]:
    """{group key: its misses}."""
    out: dict[tuple, list[Miss]] = {}
    for m in misses:
        out.setdefault(m.key, []).append(m)
    return out


def unmet_rows(record: dict[str, list[Miss]]) -> list[str]:
    """One UNMET.md row per miss, its figure the record's own line."""
    why = {"timing": "the timing arc is left out: a tool that reads the kit's library first "
                     "keeps the kit's arc",
           "internal_power": "the internal_power group is left out: a tool that reads the "
                             "kit's library first keeps the kit's group (reports/pin_power.md "
                             "measures what the kit's entries might contain)"}
    return [f"| {m.line()} (`make lib`: lib/left_out.json) | {100 * m.bound:.0f} % | "
            f"{100 * m.measured:.1f} % | {why[m.group]} |"
            for c in sorted(record) for m in record[c]]


def _main(argv: list[str]) -> int:
    """python -m agwire.liberty.left_out [RECORD]: the record's UNMET.md rows."""
    if len(argv) > 1:
        raise ValueError("usage: python -m agwire.liberty.left_out [RECORD]")
    print("\n".join(unmet_rows(read(Path(argv[0]) if argv else Path("lib") / RECORD))))
    return 0


def main(argv: list[str] | None = None) -> int:
    from .. import command
    return command.run(_main, argv, "agwire.liberty.left_out")


if __name__ == "__main__":
    raise SystemExit(main())
