"""What a written library leaves out: every model that misses its gate
against the kit.

A cell is held against the kit's own tables at a corner the kit ships, made
with the kit's declared input edge (a linear ramp), like for like: each
timing table, each output internal_power table, each input pin's
internal_power table, by its gate (agwire.gates).  A group with a table past
its gate is a miss.  A library at a corner leaves out every group missed at
the corners that judge it (`judging`): the validation corner, whose misses
are the netlist's and the method's and so leave the group out at every
corner, with either input edge; and the corner's own stand-in, the corner
itself where the kit ships it, else the shipped corner of the same models
nearest it, whose misses leave the group out there only.  A timing tool that
reads the kit's library first then keeps the kit's arc or power group for
what is left out (README, "Using the library in a flow").

The record, `left_out.json` beside the libraries, lists each cell's misses
by the corner that judged them, with the measured error; UNMET.md names each
until it passes.
"""
from __future__ import annotations

import json
import tempfile
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import arcs, checks, gates
from ..char.kit import Corner, Kit, KitError, kit_power, kit_tables
from ..files import write_text

RECORD = "left_out.json"
VALIDATION = "tt_025C_1v80"     # the kit corner every library is judged at

# {cell: {judging corner: its misses there}}; an empty list: judged, nothing missed
Record = dict[str, dict[str, list["Miss"]]]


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


def stand_in(kit: Kit, corner: str) -> str:
    """The shipped corner whose tables hold a library made at `corner`: the
    corner itself where the kit ships it, else the shipped corner of the same
    model section nearest it, temperature and supply each counted as a
    fraction of the shipped envelope's span (ties by name).  A model section
    with no shipped corner has no table to hold it to: refused."""
    shipped = kit.corners()
    if corner in shipped:
        return corner
    c = Corner.parse(corner)
    same = [k for k in map(Corner.parse, shipped) if k.process == c.process]
    if not same:
        held = sorted({Corner.parse(k).process for k in shipped})
        raise KitError(f"corner {corner}: the kit ships no {c.process} corner to hold its "
                       f"tables to (it ships {', '.join(held)} corners)")
    (v0, v1), (t0, t1) = kit.envelope()
    return min(same, key=lambda k: (abs(k.temperature - c.temperature) / (t1 - t0)
                                    + abs(k.voltage - c.voltage) / (v1 - v0), k.name)).name


def judging(kit: Kit, corner: str) -> list[str]:
    """The kit corners whose misses leave groups out of a library at
    `corner`: the validation corner and the corner's stand-in."""
    return list(dict.fromkeys([VALIDATION, stand_in(kit, corner)]))


def applying(record: Record, cell: str, kit: Kit, corner: str) -> list["Miss"]:
    """The misses that leave groups out of `cell`'s library at `corner`; a
    judging corner the record lacks is an error (never a pass)."""
    judged = record.get(cell, {})
    out = []
    for k in judging(kit, corner):
        if k not in judged:
            raise ValueError(f"{RECORD}: {arcs.cell(cell).short} was not judged at {k}, "
                             f"which judges its library at {corner}")
        out += judged[k]
    return out


def verdicts(kit: Kit, path: Path, cell: str, corner: str, netlist: str,
             short_strip: bool, power: bool = True) -> list[Miss]:
    """Every table of `cell` in the Liberty file `path` (written whole, made
    with the kit's declared input edge at the kit corner `corner`) against
    the kit's: the misses.  `power` False: the timing tables alone (a file
    written with its power groups left out)."""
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
    for h in c.hidden if power else ():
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


def read(path: Path) -> Record:
    """{cell: {judging corner: its misses}} from a record; a missing record,
    or a miss filed under a corner that did not measure it, is an error."""
    try:
        data = json.loads(Path(path).read_text())
        rec = {cell: {k: [Miss(**m) for m in ms] for k, ms in by.items()}
               for cell, by in data["cells"].items()}
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: no record of what the libraries leave out") from None
    except (AttributeError, KeyError, TypeError, ValueError) as e:
        raise ValueError(f"{path}: not a record of what the libraries leave out ({e})") from None
    for cell, by in rec.items():
        for k, ms in by.items():
            for m in ms:
                if (m.cell, m.corner) != (cell, k):
                    raise ValueError(f"{path}: a miss of {m.cell} at {m.corner} filed under "
                                     f"{cell} at {k}")
    return rec


def write(path: Path, record: Record) -> Path:
    """The record, every cell by every corner that judged it (an empty list:
    nothing missed there)."""
    data = {"about": "groups missed against the kit, by the kit corner that judged them; a "
                     "miss at the validation corner is left out of every library made from "
                     "the same netlist and method, a miss at another corner out of the "
                     "libraries it stands in for (agwire.liberty.left_out)",
            "cells": {c: {k: [asdict(m) for m in record[c][k]] for k in sorted(record[c])}
                      for c in sorted(record)}}
    return write_text(Path(path), json.dumps(data, indent=1) + "\n")


def groups(misses: list[Miss]) -> dict[tuple, list[Miss]]:
    """{group key: its misses}."""
    out: dict[tuple, list[Miss]] = {}
    for m in misses:
        out.setdefault(m.key, []).append(m)
    return out


def unmet_rows(record: Record) -> list[str]:
    """One UNMET.md row per miss, its figure the record's own line."""
    why = {"timing": "the timing arc is left out: a tool that reads the kit's library first "
                     "keeps the kit's arc",
           "internal_power": "the internal_power group is left out: a tool that reads the "
                             "kit's library first keeps the kit's group (reports/pin_power.md "
                             "measures what the kit's entries might contain)"}
    return [f"| {m.line()} (`make lib`: lib/left_out.json) | {100 * m.bound:.0f} % | "
            f"{100 * m.measured:.1f} % | {why[m.group]} |"
            for c in sorted(record) for k in sorted(record[c]) for m in record[c][k]]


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
