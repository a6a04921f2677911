"""The cells Agwire models and their timing arcs.

What a cell does is stated here once, as its Liberty `function`.  Everything
else about its logic is derived from that one string: the arcs (each input to
the output, with the other inputs held at the state that lets it control the
output), their `timing_sense`, `when` and `sdf_cond`, and the input states
whose leakage is reported.  Characterisation checks the function against a DC
truth table of the netlist and each derived sense against the simulated one,
so a wrong entry fails rather than lands in a Liberty file.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field

LIBRARY = "sky130_fd_sc_hd"


class FunctionError(ValueError):
    """A Liberty function string that cannot be read."""


# -- Liberty boolean functions -------------------------------------------------

_TOKEN = re.compile(r"\s*(?:(\w+)|(.))")


def _tokens(text: str) -> list[str]:
    out = []
    for m in _TOKEN.finditer(text):
        if m.group(1) or (m.group(2) and not m.group(2).isspace()):
            out.append(m.group(1) or m.group(2))
    return out


def evaluate(function: str, state: dict[str, int]) -> int:
    """Value of a Liberty function (! ' & * | + and parentheses) at `state`."""
    toks = _tokens(function)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def expr():            # or-terms
        v = term()
        while peek() in ("|", "+"):
            take()
            v = term() | v
        return v

    def term():            # and-factors
        v = factor()
        while peek() in ("&", "*"):
            take()
            v = factor() & v
        return v

    def factor():
        t = take() if peek() is not None else None
        if t == "!":
            return 1 - factor()
        if t == "(":
            v = expr()
            if take() != ")":
                raise FunctionError(f"unbalanced parentheses in {function!r}")
        elif t in ("0", "1"):
            v = int(t)
        elif t is not None and re.fullmatch(r"[A-Za-z_]\w*", t):
            if t not in state:
                raise FunctionError(f"{function!r} names {t}, which is not an input")
            v = int(state[t])
        else:
            raise FunctionError(f"cannot read {function!r} at {t!r}")
        while peek() == "'":       # postfix negation, as Liberty allows
            take()
            v = 1 - v
        return v

    v = expr()
    if pos != len(toks):
        raise FunctionError(f"trailing text in {function!r}")
    return v


def states(inputs: tuple[str, ...]) -> list[dict[str, int]]:
    """Every input state, in a fixed order (first input slowest)."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def condition(state: dict[str, int]) -> str:
    """A Liberty `when` for a state: "A&!SLEEP"."""
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def parse_condition(when: str) -> dict[str, int]:
    """The state a product-of-literals `when` names: "A&!SLEEP" -> {A: 1, SLEEP: 0}."""
    out = {}
    for lit in when.replace("*", "&").split("&"):
        lit = lit.strip()
        neg = lit.startswith("!")
        name = lit.lstrip("!").strip()
        if not re.fullmatch(r"[A-Za-z_]\w*", name) or name in out:
            raise FunctionError(f"cannot read the state of when {when!r}")
        out[name] = 0 if neg else 1
    return out


def sdf_condition(state: dict[str, int]) -> str:
    """The same state as an SDF condition: "A == 1'b1 && SLEEP == 1'b0"."""
    return " && ".join(f"{p} == 1'b{v}" for p, v in state.items())


# -- cells and arcs ------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    related: str            # input pin
    pin: str                # output pin
    timing_sense: str       # Liberty's: positive_unate / negative_unate
    side: tuple[tuple[str, int], ...] = ()  # static side inputs as (pin, 0/1)
    # More than one side state sensitises this pin pair: the arc then needs a
    # `when` per state and an unconditional twin (the kit's form); otherwise it
    # is written unconditional, as the kit writes it.
    conditional: bool = False

    @property
    def inverting(self) -> bool:
        return self.timing_sense == "negative_unate"

    @property
    def name(self) -> str:
        return f"{self.related}->{self.pin}"

    @property
    def simulated_at(self) -> str:
        """The side-input state the arc was simulated at: "SLEEP=0"."""
        return ", ".join(f"{p}={v}" for p, v in self.side) or "no side input"

    @property
    def when(self) -> str | None:
        """Liberty's `when`, on a conditional arc only."""
        return condition(dict(self.side)) if self.conditional else None

    @property
    def sdf_cond(self) -> str | None:
        return sdf_condition(dict(self.side)) if self.conditional else None


@dataclass(frozen=True)
class Hidden:
    """An input pin's edges in a state that holds the output: Liberty's
    input-pin internal_power, written with the `when` of that state."""
    related: str            # input pin
    pin: str                # the output, held
    side: tuple[tuple[str, int], ...]

    @property
    def name(self) -> str:
        return f"{self.related} ({self.when})"

    @property
    def when(self) -> str:
        return condition(dict(self.side))

    @property
    def simulated_at(self) -> str:
        return ", ".join(f"{p}={v}" for p, v in self.side)


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple[str, ...]
    output: str
    function: str                        # Liberty function of the output: stated once
    power: tuple[str, ...]               # pins tied to the supply
    ground: tuple[str, ...]              # pins tied to 0 V
    related_power_pin: str               # of the signal pins
    max_load: float                      # sizes the simulation windows [F]; see CELLS
    related_ground_pin: str = "VGND"
    isolation: tuple[str, str] | None = None   # (data pin, enable pin) of an isolation cell
    extraction: str = "c"                # Magic extraction: "c" (C-only) or "rc"; see CELLS
    extra: dict[str, str] = field(default_factory=dict)  # more cell attributes
    # the measured limit [F] by (corner, input edges: "driver" or "ramp"); see CELLS
    max_capacitance: dict[tuple[str, str], float] = field(default_factory=dict)

    @property
    def short(self) -> str:
        return self.name[len(LIBRARY) + 2:]

    def value(self, state: dict[str, int]) -> int:
        return evaluate(self.function, state)

    def sensitising(self, rel: str) -> list[dict[str, int]]:
        """Every state of the other inputs in which `rel` controls the output."""
        others = tuple(p for p in self.inputs if p != rel)
        return [side for side in states(others)
                if self.value({**side, rel: 0}) != self.value({**side, rel: 1})]

    @property
    def arcs(self) -> tuple[Arc, ...]:
        """One arc per input, at the side state that lets it control the
        output; its sense from the function's values on both sides.  Every
        pin pair of our cells has one such state, so every arc is
        unconditional, as the kit's are; a pin with more would need a
        conditional arc per state and an unconditional twin, not built."""
        out = []
        for rel in self.inputs:
            sides = self.sensitising(rel)
            if not sides:
                raise FunctionError(f"{self.name}: {rel} never controls {self.output} "
                                    f"in {self.function!r}")
            if len(sides) > 1:
                raise FunctionError(f"{self.name}: {rel} controls {self.output} in "
                                    f"{len(sides)} side states; conditional arcs with an "
                                    f"unconditional twin are not built")
            side = sides[0]
            lo, hi = self.value({**side, rel: 0}), self.value({**side, rel: 1})
            sense = "positive_unate" if hi > lo else "negative_unate"
            out.append(Arc(rel, self.output, sense, tuple(side.items())))
        return tuple(out)

    @property
    def hidden(self) -> tuple[Hidden, ...]:
        """Every input in every side state in which it does not control the
        output: one input-pin power table each (none on a one-input cell)."""
        out = []
        for rel in self.inputs:
            others = tuple(p for p in self.inputs if p != rel)
            for side in states(others):
                if others and self.value({**side, rel: 0}) == self.value({**side, rel: 1}):
                    out.append(Hidden(rel, self.output, tuple(side.items())))
        return tuple(out)

    def arc(self, related: str) -> Arc:
        for a in self.arcs:
            if a.related == related:
                return a
        raise KeyError(f"{self.name} has no arc from {related}")


_SUPPLY = dict(power=("VPWR", "VPB"), ground=("VGND", "VNB"), related_power_pin="VPWR")
_KAPWR = dict(power=("KAPWR", "VPWR", "VPB"), ground=("VGND", "VNB"),
              related_power_pin="KAPWR", extra={"always_on": "true"})


def _cell(short: str, inputs, output, function, max_load, **kw) -> Cell:
    if short in _CAP:
        kw["max_capacitance"] = {(cor, kind): v * 1e-15 for kind, vs in _CAP[short].items()
                                 for cor, v in zip(("tt_085C_1v60", "tt_025C_1v80"), vs)}
    return Cell(name=f"{LIBRARY}__{short}", inputs=tuple(inputs), output=output,
                function=function, max_load=max_load, **kw)


# max_capacitance: the output's limit at each corner, and the grid's last load
# there: the load at which the cell's slowest arc's output transition, driven
# at the largest input slew by the library's own input edges (the driver
# waveform, or the linear ramp of lib/ramp), reaches the kit header's
# default_max_transition (1.5 ns), measured by `python -m agwire.char.limits
# [--input ramp]` (rounded down to 0.1 fF; tests/test_limits.py measures the
# CI sample again).  A ramp has no slow tail, so a cell whose input drives
# its output stage directly reaches 1.5 ns at a larger load with it (+5-12 %);
# a two-stage cell's limit barely moves.  max_load only sizes the
# simulation windows (tables._window, reference, driver; the settle checks
# make a window too short an error): the limit measured before the netlists
# carried sa/sb, rounded up to 5 fF.
_CAP = {  # fF, by input edges: tt_085C_1v60, tt_025C_1v80
    "lpflow_inputiso0p_1": {"driver": (136.8, 157.6), "ramp": (136.8, 157.6)},
    "lpflow_inputiso1p_1": {"driver": (134.8, 155.1), "ramp": (134.8, 155.1)},
    "lpflow_isobufsrc_1": {"driver": (60.3, 72.1), "ramp": (63.3, 74.9)},
    "lpflow_isobufsrc_8": {"driver": (339.6, 393.8), "ramp": (371.2, 426.3)},
    "lpflow_clkbufkapwr_4": {"driver": (501.1, 574.5), "ramp": (501.2, 574.6)},
    "lpflow_clkinvkapwr_2": {"driver": (300.6, 376.2), "ramp": (336.7, 420.5)},
}


CELLS = {c.name: c for c in (
    _cell("lpflow_inputiso0p_1", ("A", "SLEEP"), "X", "(!SLEEP&A)", 125e-15,
          isolation=("A", "SLEEP"), **_SUPPLY),
    _cell("lpflow_inputiso1p_1", ("A", "SLEEP"), "X", "(A|SLEEP)", 125e-15,
          isolation=("A", "SLEEP"), **_SUPPLY),
    _cell("lpflow_isobufsrc_1", ("A", "SLEEP"), "X", "(A&!SLEEP)", 60e-15,
          isolation=("A", "SLEEP"), **_SUPPLY),
    # RC extraction: C-only leaves out the resistance of its wide output stage
    # (16 fingers on one long X strap).  With sa/sb from the layout, C-only
    # leaves 3 of its 8 tables past 10 % against the kit (A rise_transition
    # 21.3 %, A fall_transition 17.4 %, SLEEP rise_transition 19.2 %: drive
    # too strong), RC only SLEEP cell_fall (11.1 %; 10.01 % on the grid of its
    # measured max_capacitance, UNMET.md).  On the five
    # small cells RC moves every arc further from the kit (isobufsrc_1 A
    # rise_transition 10.3 -> 16.4 %, inputiso0p_1 A rise_transition 7.3 ->
    # 19.4 %), so they stay C-only.  Measured at tt_025C_1v80 with the kit's
    # declared ramp on this project's grid.
    _cell("lpflow_isobufsrc_8", ("A", "SLEEP"), "X", "(A&!SLEEP)", 470e-15,
          isolation=("A", "SLEEP"), extraction="rc", **_SUPPLY),
    _cell("lpflow_clkbufkapwr_4", ("A",), "X", "(A)", 495e-15, **_KAPWR),
    # An inverter whose output stage runs on KAPWR (keep-alive power).
    _cell("lpflow_clkinvkapwr_2", ("A",), "Y", "(!A)", 350e-15, **_KAPWR),
)}


# Control cells: ordinary hd cells outside the product, never written into a
# library.  They measure what a class of structures does against the kit
# (length of diffusion, tests/test_lod_class.py): pull-ups of hvt pfets in a
# diffusion strip of one or two gates (inv_1, nor2_1, nand2_1, and2_1's output
# inverter) against strips of three or more (clkinv_2, buf_4's output).  Their
# max_load only sizes the simulation window (tables._window; the settle check
# makes a window too short an error): that of the product cell with the same
# output stage.
CONTROLS = {c.name: c for c in (
    _cell("inv_1", ("A",), "Y", "(!A)", 125e-15, **_SUPPLY),
    _cell("nor2_1", ("A", "B"), "Y", "(!A&!B)", 60e-15, **_SUPPLY),
    _cell("nand2_1", ("A", "B"), "Y", "(!A|!B)", 125e-15, **_SUPPLY),
    _cell("and2_1", ("A", "B"), "X", "(A&B)", 125e-15, **_SUPPLY),
    _cell("clkinv_2", ("A",), "Y", "(!A)", 350e-15, **_SUPPLY),
    _cell("buf_4", ("A",), "X", "(A)", 495e-15, **_SUPPLY),
)}


def cell(name: str) -> Cell:
    """A product cell, or a control cell (CONTROLS)."""
    full = name if name.startswith(f"{LIBRARY}__") else f"{LIBRARY}__{name}"
    if full in CELLS:
        return CELLS[full]
    if full in CONTROLS:
        return CONTROLS[full]
    raise KeyError(f"cell {full} is not modelled (modelled: "
                   f"{', '.join(c.short for c in CELLS.values())})")
