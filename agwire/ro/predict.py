"""The ring's predicted lap, period and frequency at a corner, with the two
ngspice runs it is checked against: what the shuttle team compares with
silicon.

    python -m agwire ro --corner tt_085C_1v60 [--json] [--no-closed]

OpenSTA (agwire.ro.lap.sta_lap) on our merged Liberty and the committed
stage-net SPEF gives the prediction; ngspice on the open chain
(lap.spice_lap) and on the closed ring from the layout's own extraction
(agwire.ro.ring) check it.
"""
from __future__ import annotations

import tempfile
from dataclasses import dataclass
from pathlib import Path

from agwire.char.kit import Kit
from agwire.char.tables import pool
from . import lap, ring
from . import spec as ro_spec


@dataclass
class Prediction:
    corner: str
    sta: lap.StaLap
    open: dict[str, lap.Edge]
    closed: ring.RingRun | None

    def figures(self) -> dict:
        """Laps and period [s], frequency [Hz], and OpenSTA / ngspice - 1."""
        o = {k: self.open[k].delay for k in ("rise", "fall")}
        o["period"] = o["rise"] + o["fall"]
        s = {k: self.sta.edges[k].delay for k in ("rise", "fall")}
        s["period"] = self.sta.period
        out = {"corner": self.corner,
               "opensta": {**s, "frequency": 1 / s["period"]},
               "open_chain": {**o, "frequency": 1 / o["period"]},
               "vs_open_chain": {k: s[k] / o[k] - 1 for k in s},
               "slew_at_lap_in": {"rise": self.sta.slew[0], "fall": self.sta.slew[1]},
               "iterations": len(self.sta.iterations)}
        if self.closed is not None:
            c = self.closed.period
            out["closed_ring"] = {"period": c, "frequency": 1 / c}
            out["vs_closed_ring"] = {"period": s["period"] / c - 1}
        return out

    def stage_errors(self) -> list[tuple[str, str, float, float]]:
        """(edge, stage, OpenSTA s, ngspice s) per cell and wire along both laps."""
        return [(k, lab, a, b) for k in ("rise", "fall")
                for (lab, a), (_, b) in zip(self.sta.edges[k].stages(), self.open[k].stages())]


def predict(corner: str, closed: bool = True, kit: Kit | None = None, lib: Path | None = None,
            netlist: str | None = None, workdir: Path | None = None,
            spec: dict | None = None) -> Prediction:
    """The prediction at `corner` on `lib` (the committed files, merged, unless
    given); the closed ring on `netlist` (extracted from `make ro`'s layout
    unless given)."""
    kit = kit or Kit()
    spec = spec or ro_spec.load()
    with tempfile.TemporaryDirectory(prefix="agwire-ro-", dir=workdir) as tmp:
        tmp = Path(tmp)
        lib = lib or lap.merged(corner, tmp / "lib")
        s = lap.sta_lap(lib, corner, tmp / "sta", spec=spec)
        if closed and netlist is None:
            from . import flow
            netlist = ring.extract(flow.run(), kit, spec)
        tasks = [lambda: lap.spice_lap(kit, corner, lib, s.slew, spec=spec, workdir=tmp)]
        if closed:
            tasks.append(lambda: ring.simulate(kit, corner, netlist, spec, workdir=tmp,
                                               estimate=s.period))
        got = pool(tasks)
    return Prediction(corner, s, got[0], got[1] if closed else None)


def text(p: Prediction) -> str:
    f = p.figures()
    ps = lambda x: f"{x * 1e12:9.2f} ps"
    lines = [f"ring {ro_spec.load()['design']['top']} at {p.corner}",
             f"  OpenSTA (our Liberty + SPEF): rise lap {ps(f['opensta']['rise'])}, fall lap "
             f"{ps(f['opensta']['fall'])}, period {ps(f['opensta']['period'])}, "
             f"{f['opensta']['frequency'] / 1e6:.2f} MHz",
             f"  ngspice, open chain:          rise lap {ps(f['open_chain']['rise'])}, fall lap "
             f"{ps(f['open_chain']['fall'])}, period {ps(f['open_chain']['period'])}  "
             f"(OpenSTA {100 * f['vs_open_chain']['rise']:+.2f} / "
             f"{100 * f['vs_open_chain']['fall']:+.2f} / {100 * f['vs_open_chain']['period']:+.2f} %)"]
    if "closed_ring" in f:
        lines.append(f"  ngspice, closed ring (layout): period {ps(f['closed_ring']['period'])}, "
                     f"{f['closed_ring']['frequency'] / 1e6:.2f} MHz  (OpenSTA "
                     f"{100 * f['vs_closed_ring']['period']:+.2f} %)")
    return "\n".join(lines)
