"""reports/power.md and its histogram, from the figures a test run measured
(`make report`): internal power against the kit, against the reference deck
at held-out points, the faults the tests plant, and the ring's power end to end."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from . import arcs, checks, files, gates
from .report import TARGET, VALIDATION, histogram


def _short(cell: str) -> str:
    return arcs.cell(cell).short


def _kit_rows(fig: dict) -> list[str]:
    kit, pin = fig.get("power_kit", {}), fig.get("power_pin_kit", {})
    if not kit:
        return []
    out = ["## Against the kit (tt_025C_1v80, ramp edges)", "",
           "Median error of each table at the kit's own index points inside our range, our "
           "table read there by the tool's lookup (checks.against_kit's method).  Output "
           "tables: |ours - kit| / max(|kit|, 1/2 C V^2), with the kit's input-pin energy of "
           "the related pin added to its output table (the kit's input-pin groups carry no "
           "`when`, so a tool adds them on every edge of the pin and its output tables leave "
           "that energy out; ours hold it, and our input-pin groups count only in the state "
           "that holds the output).  Input-pin tables: |ours / kit - 1|.  Gates: "
           f"{gates.POWER_KIT_MEDIAN.hi:.0%} per table, output and input pins alike; a "
           "group past it is left out of the libraries and stands on UNMET.md (not listed "
           "here: lib/left_out.json).", "",
           "| cell | arc or pin | rise_power median | fall_power median |", "|---|---|---|---|"]
    for (c, r), e in sorted(kit.items()):
        out.append(f"| {_short(c)} | {r}->{arcs.cell(c).output} | "
                   f"{100 * e.median('rise_power'):.1f} % | {100 * e.median('fall_power'):.1f} % |")
    for (c, p), e in sorted(pin.items()):
        out.append(f"| {_short(c)} | pin {p} | {100 * e.median('rise_power'):.1f} % | "
                   f"{100 * e.median('fall_power'):.1f} % |")
    return out + [""]


def _held_rows(fig: dict) -> list[str]:
    held, pins = fig.get("power_held", {}), fig.get("power_pin_held", {})
    if not held:
        return []
    out = ["## Against the reference deck, held-out points", "",
           f"Worst |table lookup - reference| over the bound max({checks.POWER_REL:.0%}, "
           f"{checks.POWER_ABS * 1e15:g} fJ) at 8 seeded off-grid points (the reference: "
           "ngspice's .meas INTEG of every supply's current in its own deck, the convention "
           "applied by its own code).  1 is the gate.", "",
           f"| cell | arc or pin | {TARGET} | {VALIDATION} |", "|---|---|---|---|"]
    keys = sorted({(c, r) for c, r, _ in held})
    for c, r in keys:
        row = [f"{held[(c, r, k)].worst_ratio:.2f}" if (c, r, k) in held else "-"
               for k in (TARGET, VALIDATION)]
        out.append(f"| {_short(c)} | {r}->{arcs.cell(c).output} | " + " | ".join(row) + " |")
    for c, p in sorted({(c, p) for c, p, _ in pins}):
        row = [f"{pins[(c, p, k)].worst_ratio:.2f}" if (c, p, k) in pins else "-"
               for k in (TARGET, VALIDATION)]
        out.append(f"| {_short(c)} | pin {p} | " + " | ".join(row) + " |")
    out += ["", "![held-out power errors](power_heldout.png)", ""]
    return out


def _fault_rows(fig: dict) -> list[str]:
    f = fig.get("power_faults", {})
    if not f:
        return []
    out = ["## Planted faults", "",
           "Each on lpflow_isobufsrc_1 at tt_085C_1v60, checked by value against the "
           "reference deck; a worst ratio over 1 fails.", "",
           "| fault | worst ratio |", "|---|---|"]
    out += [f"| {k.replace('_', ' ')} | {v:.1f} |" for k, v in f.items()]
    return out + [""]


def _ring_rows(fig: dict) -> list[str]:
    ring = fig.get("ring_power", {})
    if not ring:
        return []
    out = ["## The ring's power, end to end", "",
           "OpenSTA `report_power` on the laid-out ring with our Liberty and the corner's "
           "stage-net SPEF, every ring pin and the tap's output at two transitions per "
           "OpenSTA's predicted period (`set_power_activity -density`: the ring has no "
           "clock), sleep held low by case analysis; against the closed ring in ngspice "
           "(Magic's flat RC extraction of the routed layout): VPWR's average current over "
           "10 periods times VPWR.  Wire share: the switching power that the SPEF adds over "
           "the pins' capacitance alone.", "",
           "| corner | period (ns) | OpenSTA total (uW) | internal | switching (wire share) "
           "| leakage (nW) | ngspice (uW) | error | energy per period: OpenSTA / ngspice (fJ) |",
           "|---|---|---|---|---|---|---|---|---|"]
    for corner, r in sorted(ring.items()):
        s, pins, ng, period = r["sta"], r["pins_only"], r["ngspice"], r["period"]
        e_sta, e_ng = s.total * period, ng * r["ring_period"]
        wire = (s.switching - pins.switching) / s.switching
        out.append(f"| {corner} | {period * 1e9:.4f} | {s.total * 1e6:.2f} | "
                   f"{s.internal * 1e6:.2f} ({s.internal / s.total:.0%}) | "
                   f"{s.switching * 1e6:.2f} ({s.switching / s.total:.0%}; wire {wire:.0%}) | "
                   f"{s.leakage * 1e9:.3f} | {ng * 1e6:.2f} | {s.total / ng - 1:+.1%} | "
                   f"{e_sta * 1e15:.1f} / {e_ng * 1e15:.1f} ({e_sta / e_ng - 1:+.1%}) |")
    out += ["", "The gate is on power at OpenSTA's predicted period, as the shuttle team will "
            "use it.  Per period the two differ by the closed ring's own period being longer "
            "(UNMET.md: the ring runs 3 % slower than predicted, mostly Magic's larger wire "
            "capacitance, which also draws more energy per period).", ""]
    return out


def write(fig: dict, out: Path) -> None:
    lines = ["# Internal power", "",
             "Figures measured by `make report` (the test run, written with "
             "AGWIRE_REPORT=reports).  The convention is agwire/char/power.py's.", ""]
    lines += _kit_rows(fig) + _held_rows(fig) + _fault_rows(fig) + _ring_rows(fig)
    held = list(fig.get("power_held", {}).values()) + list(fig.get("power_pin_held", {}).values())
    if held:
        histogram(out / "power_heldout.png",
                  {"error / bound": np.concatenate([h.ratios for h in held])},
                  "|lookup - reference| / max(5 %, floor)",
                  f"{len(held)} tables' groups x held-out points")
    if len(lines) > 4:
        files.write_text(out / "power.md", "\n".join(lines) + "\n")
