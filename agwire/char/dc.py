"""DC operating points of a cell at every input state: its truth table and
its leakage per state.

One ngspice process steps the inputs through every state (`alter`, `op`,
`write`).  The output's level at each state must be the one the cell's stated
function gives, within gates.TRUTH of its rail, or characterisation stops.
Leakage per state is the power the cell's power pins draw: the sum of V*I
over its supply sources (inputs are driven by other cells, whose own supply
pays for the gate current they feed in).
"""
from __future__ import annotations

import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import netlist, spice
from .. import arcs, gates
from ..arcs import FunctionError
from ..decks import render
from .kit import Corner, Kit

# Leakage currents are picoamperes.  The default abstol (1 pA) would be their
# size, and the default gmin (1e-12 S across every junction) alone draws
# 0.01 nW per cell, more than the transistors: measured on clkinvkapwr_2 at
# tt_025C_1v80, 0.0066 nW at gmin 1e-12 against 0.00012 nW at 1e-15, which is
# within 5 % of 1e-18 and 1e-21.  Below 1e-15 one state of isobufsrc_8 lands
# on a false operating point (-534 nW), so 1e-15.
ABSTOL = 1e-18
GMIN = 1e-15
RELTOL = 1e-6
# Newton's iteration count for an operating point before ngspice turns to gmin
# and source stepping and then its transient-op fallback (which has landed on
# false operating points here: operating_points).  ngspice's default, 100, is
# short at these tolerances: inputiso1p_1 at ff_n40C_1v95 with A and SLEEP
# high needed 300-500 iterations (measured: 300 fell back, 500 converged, to
# the answer true gmin stepping reaches without the kit's hsa compatibility
# mode, X 1.95 V and VPWR's current within 0.1 %).  Twice that, a count.
ITL1 = 1000


@dataclass
class State:
    inputs: dict[str, int]
    output: float            # V
    leakage: float           # W, drawn through the power pins

    @property
    def when(self) -> str:
        return arcs.condition(self.inputs)


@dataclass
class States:
    cell: arcs.Cell
    corner: str
    vdd: float
    states: list[State]

    def leak(self, inputs: dict[str, int]) -> float:
        """The leakage [W] of one input state."""
        for s in self.states:
            if s.inputs == inputs:
                return s.leakage
        raise KeyError(f"{self.cell.short} has no DC state {arcs.condition(inputs)}")

    @property
    def cell_leakage(self) -> float:
        """Liberty's cell_leakage_power: the mean over the input states."""
        return sum(s.leakage for s in self.states) / len(self.states)


def _deck(kit: Kit, cell: arcs.Cell, cor: Corner, subckt: str, rundir: Path):
    vdd = cor.voltage
    conn = netlist.connections(subckt, cell.ground)
    blocks, raws = [], []
    todo = arcs.states(cell.inputs)
    for n, st in enumerate(todo):
        raw = f"s{n}.raw"
        raws.append(raw)
        blocks.append("\n".join(
            [f"* state {n}: {arcs.condition(st)}", f'echo "@@state {n}"']
            + [f"alter @vin_{p.lower()}[dc] = {vdd if v else 0}" for p, v in st.items()]
            + ["op", f"write {raw} all", "destroy all"]))
    text = render(
        "dc_states.sp", cell=cell.name, corner=cor.name, n=len(todo), models=kit.models,
        process=cor.process, temperature=f"{cor.temperature:g}", reltol=RELTOL,
        abstol=ABSTOL, gmin=GMIN, itl1=ITL1, subckt=subckt.strip(),
        supplies="\n".join(f"V{p} {p} 0 {vdd}" for p in cell.power),
        inputs="\n".join(f"Vin_{p} {p} 0 0" for p in cell.inputs),
        dut=netlist.instance("dut", subckt, conn), states="\n\n".join(blocks))
    rundir.mkdir(parents=True, exist_ok=True)
    deck = rundir / "dc_states.sp"
    deck.write_text(text)
    return deck, raws, todo


def operating_points(kit: Kit, cell: arcs.Cell, corner: str, subckt: str,
                     workdir: Path | None = None) -> States:
    cor = Corner.parse(corner)
    with tempfile.TemporaryDirectory(prefix="agwire-dc-", dir=workdir) as tmp:
        deck, raws, todo = _deck(kit, cell, cor, subckt, Path(tmp))
        log = spice.run(deck, Path(tmp), raws, kit.combined)
        # ngspice's last resort when gmin and source stepping fail; at these
        # tolerances it has landed on a false operating point (measured:
        # isobufsrc_8 !A&SLEEP, -612 nW), so a state that needed it is an error,
        # named by the cell, corner and state (the deck is gone with its folder).
        bad = fallbacks(log)
        if bad:
            raise spice.SpiceError(
                f"{cell.short} at {corner}, input state {arcs.condition(todo[bad[0]])}: the "
                f"operating point needed ngspice's transient op fallback, which lands on "
                f"false solutions at these tolerances; not trusted (agwire/decks/dc_states.sp, "
                f"itl1={ITL1})")
        out = [state(Path(tmp) / raw, st, cell, cor.voltage, f"{cell.short} at {corner}")
               for st, raw in zip(todo, raws)]
    return States(cell, corner, cor.voltage, out)


def fallbacks(log: str) -> list[int]:
    """The index of every state whose operating point needed the transient op
    fallback, by its part of the log; a fallback outside any state's part is
    an error (never a pass)."""
    parts = re.split(r"^@@state (\d+)\s*$", log, flags=re.M)
    if re.search(r"transient op started", parts[0], re.I):
        raise spice.SpiceError("ngspice's transient op fallback ran before any input state")
    return [int(k) for k, v in zip(parts[1::2], parts[2::2])
            if re.search(r"transient op started", v, re.I)]


def state(raw: Path, inputs: dict[str, int], cell: arcs.Cell, vdd: float, where: str) -> State:
    """One input state's operating point from its raw file (an `op`: one
    point): the output's voltage and the power the supplies draw.  A vector
    missing or not of one point, or a static cell that gives power back, is
    an error naming `where` (the cell and corner), the state and the raw
    file's name."""
    w = spice.read_raw(raw)
    when = arcs.condition(inputs)
    want = [f"v({cell.output.lower()})"] + [f"i(v{p.lower()})" for p in cell.power]
    bad = [k for k in want if k not in w or len(w[k]) != 1]
    if bad:
        raise spice.SpiceError(f"{where}, input state {when}: no single operating point for "
                               f"{bad} in {raw.name}")
    # i(vX) is the current into the source's + terminal: a supply
    # delivering power has it negative.
    leak = -sum(vdd * float(w[f"i(v{p.lower()})"][0]) for p in cell.power)
    if not leak > 0:   # the supplies cannot take power back from a static cell
        raise spice.SpiceError(f"{where}, input state {when}: the supplies draw {leak:.3g} W: "
                               f"not a valid operating point (at gmin {GMIN:g} S)")
    return State(inputs, float(w[f"v({cell.output.lower()})"][0]), leak)


def leakage_misses(ours: dict[str, float], kit: dict[str, float]) -> list[str]:
    """Every cell of `ours` ({cell: cell_leakage_power [W]}) whose ratio to
    the kit's ({cell: W}) is past gates.LEAK_KIT, on either side, one line
    each naming the cell.  A cell the kit lacks is an error."""
    return gates.LEAK_KIT.ratio_misses(
        ours, kit, lambda c, w, k, r: f"{c}: cell_leakage_power {w:.4g} W against the "
                                      f"kit's {k:.4g} W, ratio {r:.3f}",
        lambda c: KeyError(f"{c}: no cell_leakage_power of the kit's to hold ours against"),
        offset=0.0)


def check_function(cell: arcs.Cell, st: States) -> None:
    """The DC output at every state is the function's value, or an error."""
    for s in st.states:
        want = cell.value(s.inputs)
        level = st.vdd if want else 0.0
        if not gates.TRUTH.passes(abs(s.output - level) / st.vdd):
            raise FunctionError(
                f"{cell.short} at {st.corner}: the function {cell.function!r} gives "
                f"{cell.output}={want} at {s.when}, the netlist gives {s.output:.3g} V")
