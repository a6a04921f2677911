"""The ring's power, end to end: OpenSTA's report_power on the laid-out ring
(our merged Liberty, the corner's stage-net SPEF, sta/ring_power.tcl) with
every ring net toggling twice per period, against the closed ring in ngspice
(agwire.ro.ring: VPWR's average current over its measured periods, times
VPWR)."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from agwire import arcs, sta
from agwire import spef as spef_io
from agwire.char.kit import Kit
from agwire.decks import render_file
from agwire.ro import design, rcx
from agwire.ro import spec as ro_spec

STA_DIR = ro_spec.REPO / "sta"


class PowerError(RuntimeError):
    pass


@dataclass
class StaPower:
    """report_power's Total row [W]."""
    internal: float
    switching: float
    leakage: float
    total: float


def ring_pins(spec: dict) -> list[str]:
    """Every instance pin on a ring net, and the tap's output: all that
    toggles while the ring runs."""
    pins = []
    for st in ro_spec.stages(spec):
        pins += [f"{st.inst}/{st.pin}", f"{st.inst}/{st.cell.output}"]
    tap = arcs.cell(spec["design"]["tap"])
    pins += [f"{design.TAP_INST}/A", f"{design.TAP_INST}/{tap.output}"]
    return pins


def sta_power(lib: Path, corner: str, period: float, rundir: Path,
              spef_path: Path | None = None, spec: dict | None = None,
              parasitics: bool = True) -> StaPower:
    """OpenSTA's report_power of the ring at `corner` with every ring pin
    at two transitions per `period` [s]; `parasitics=False` leaves the SPEF
    out (the pins' capacitance only), to split the switching power."""
    spec = spec or ro_spec.load()
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    tie = rcx.one_cell_lib(Kit().liberty(rcx.TIE_LIB_CORNER), rcx.TIE_CELL, rundir / "tie.lib")
    d, s = spec["design"], spec["sdc"]
    spef = Path(spef_path or rcx.fixture(corner, spec)).resolve()
    if parasitics:
        stage_nets(spef, spec)
    script = rundir / "ring_power.tcl"
    script.write_text(render_file(
        STA_DIR / "ring_power.tcl", liberty=Path(lib).resolve(), tie_lib=tie.resolve(),
        verilog=design.netlist_path(spec).resolve(), top=d["top"],
        parasitics=f"read_spef {spef}" if parasitics else "# no parasitics: pins only",
        sleep_case=s["sleep_case"], sleep=d["enable_port"], out_load_pf=s["out_load_pf"],
        out=d["out_port"], pins=" ".join(ring_pins(spec)),
        # transitions per ns (the command units' time)
        density=f"{2 / (period * 1e9):.9g}"))
    return total_row(sta.run(script, rundir), str(script))


def stage_nets(path: Path, spec: dict) -> None:
    """Every stage net is in the SPEF at `path`, or an error naming it:
    OpenSTA reads a SPEF without a net silently, and would leave that
    net's wire out of the switching power."""
    have = {n.name for n in spef_io.read(path).nets}
    missing = [st.net for st in ro_spec.stages(spec) if st.net not in have]
    if missing:
        raise PowerError(f"{path}: no stage net {', '.join(missing)}")


def total_row(log: str, where: str) -> StaPower:
    """report_power's Total row after the `agwire-power` marker of an
    OpenSTA log; a log without the marker or the row, or a figure that is
    not a finite number, is an error naming `where`."""
    if "agwire-power" not in log:
        raise PowerError(f"OpenSTA on {where}: no report_power output (agwire-power)")
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", log.split("agwire-power", 1)[1], re.M)
    if not m:
        raise PowerError(f"OpenSTA on {where}: no Total row in report_power")
    try:
        vals = [float(x) for x in m.groups()]
    except ValueError:
        raise PowerError(f"OpenSTA on {where}: Total row not understood: {m.group(0)!r}") from None
    if not all(math.isfinite(v) for v in vals):
        raise PowerError(f"OpenSTA on {where}: Total row is not finite: {m.group(0)!r}")
    return StaPower(*vals)
