"""The cells Agwire models and their timing arcs.

What a cell does (function, which arcs, their sense) is stated here once; the
characterisation measures each arc and checks the stated sense against the
simulated one, so a wrong entry here fails rather than lands in a Liberty file.
"""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Arc:
    related: str            # input pin
    pin: str                # output pin
    timing_sense: str       # Liberty's: positive_unate / negative_unate
    when: str | None = None  # Liberty boolean of the side inputs, if any
    side: tuple[tuple[str, int], ...] = ()  # static side inputs as (pin, 0/1)

    @property
    def inverting(self) -> bool:
        return self.timing_sense == "negative_unate"


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple[str, ...]
    outputs: dict[str, str]              # output pin -> Liberty function
    arcs: tuple[Arc, ...]
    power: tuple[str, ...]               # pins tied to the supply
    ground: tuple[str, ...]              # pins tied to 0 V
    related_power_pin: str               # of the signal pins
    related_ground_pin: str = "VGND"
    extra: dict[str, str] = field(default_factory=dict)  # more cell attributes


CELLS = {
    # An inverter whose output stage runs on KAPWR (keep-alive power).
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_2": Cell(
        name="sky130_fd_sc_hd__lpflow_clkinvkapwr_2",
        inputs=("A",),
        outputs={"Y": "(!A)"},
        arcs=(Arc("A", "Y", "negative_unate"),),
        power=("KAPWR", "VPWR", "VPB"),
        ground=("VGND", "VNB"),
        related_power_pin="KAPWR",
    ),
}


def cell(name: str) -> Cell:
    full = name if name.startswith("sky130_fd_sc_hd__") else f"sky130_fd_sc_hd__{name}"
    if full not in CELLS:
        raise KeyError(f"cell {full} is not modelled (modelled: {', '.join(CELLS)})")
    return CELLS[full]
