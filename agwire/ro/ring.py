"""The closed ring in ngspice, from Magic's full RC extraction of the routed
layout: the figure the shuttle team compares with silicon.

Extraction (decks/ro_ring_extract.tcl, then ext2spice_rc.tcl, as the cells'
RC extraction): the routed GDS flattened without its cells' pin labels, one
label per net (agwire/notes: ext2spice merges every label of a net into one
node, which would short a routed wire between its pins), every signal
wire's resistor network by extresist with the supplies, wells and substrate
ignored, each net's capacitance repaired to the C-only totals (extresist
counts coupling twice: decks/ext2spice_rc.tcl), and every transistor's sa/sb from
the flat layout by agwire.char.lod, the very function the cells use.

Simulation (decks/ro_ring.sp): the supplies at the corner's voltage, `sleep`
held high while the ring settles, then released; the period is measured by
ngspice's own .meas over PERIODS periods after SKIP have passed, at the last
stage's net where stage 0's input takes it (the cut of the lap), with a
fixed step limit and one thread.
"""
from __future__ import annotations

import math
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from agwire import arcs
from agwire.char import lod, spice
from agwire.char.kit import Corner, Kit
from agwire.decks import render
from . import design, lengths, signoff
from . import spec as ro_spec

FLAT = "agwire_ro_flat"
# The supplies: their nets carry the cell pins' names (ro/pdn.tcl); KAPWR is
# joined to VPWR in metal (ro/kapwr_bridge.tcl).
SUPPLIES = ("VPWR", "VGND")
SUBSTRATE = "VSUBS"

TD_RELEASE = 1e-9       # sleep released after the ring's DC state has settled
RELEASE_EDGE = 50e-12
SKIP = 5                # periods let pass before the measured ones (start-up)
PERIODS = 10            # periods measured
TMAX = 2e-12            # step limit: the stage edges are 100 ps and more
RELTOL = 1e-4


class RingError(RuntimeError):
    pass


def label_pins(spec: dict) -> list[tuple[str, str, str]]:
    """(net, instance, pin) naming each net of the ring in the flat
    extraction: a signal net at its driving pin (the sleep port's net at a
    pin it drives), a supply at one cell's supply pin."""
    insts = design.instances(design.netlist_path(spec).read_text())
    out, seen = [], set()
    for inst, (cname, conns) in sorted(insts.items()):
        short = cname.split("__", 1)[1]
        try:
            c = arcs.cell(short)
            outputs = {c.output}
        except KeyError:             # the tie cell
            outputs = {p for p in conns}
        for pin, net in conns.items():
            if net and pin in outputs and net not in seen:
                out.append((net, inst, pin))
                seen.add(net)
    port = spec["design"]["enable_port"]
    first = next((i, p) for i, (_c, conns) in sorted(insts.items())
                 for p, n in conns.items() if n == port)
    out.append((port, *first))
    st = ro_spec.stages(spec)[1]
    out += [(s, st.inst, s) for s in SUPPLIES]
    return out


def labels(odb: Path, spec: dict) -> list[tuple[str, float, float, str]]:
    """(net, x um, y um, layer) of each label, from the routed database."""
    pins = label_pins(spec)
    with tempfile.TemporaryDirectory(prefix="agwire-labels-") as tmp:
        script = Path(tmp) / "labels.tcl"
        script.write_text(render("ro_ring_labels.tcl", odb=odb,
                                 pins=" ".join(" ".join(p) for p in pins)))
        p = signoff.openroad(script, Path(tmp))
    if p.returncode or "agwire-labels-done" not in p.stdout:
        raise RingError(f"{odb}: label points failed (exit {p.returncode}): {lengths.why(p.stdout)}")
    dbu = float(re.search(r"^DBU (\S+)", p.stdout, re.M).group(1))
    return [(m.group(1), int(m.group(3)) / dbu, int(m.group(4)) / dbu, m.group(2))
            for m in re.finditer(r"^LABEL (\S+) (\S+) (-?\d+) (-?\d+)$", p.stdout, re.M)]


def _magic(kit: Kit, deck: str, tmp: Path, **fields) -> str:
    script = tmp / deck
    script.write_text(render(deck, **fields))
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(script)],
                       cwd=tmp, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                       stdin=subprocess.DEVNULL)
    if p.returncode:
        raise RingError(f"Magic ({deck}) failed (exit {p.returncode}): {lengths.why(p.stdout)}")
    return p.stdout


def extract(lay, kit: Kit | None = None, spec: dict | None = None) -> str:
    """The flat RC netlist of the routed ring, every transistor with sa/sb."""
    kit = kit or Kit()
    spec = spec or ro_spec.load()
    labs = labels(lay.odb, spec)
    with tempfile.TemporaryDirectory(prefix="agwire-ring-") as tmp:
        tmp = Path(tmp)
        scale, out = tmp / "scale", tmp / f"{FLAT}.spice"
        ignore = "\n".join(f"extresist ignore {n}" for n in SUPPLIES + (SUBSTRATE,))
        log = _magic(kit, "ro_ring_extract.tcl", tmp, gds=lay.gds, top=spec["design"]["top"],
                     flat=FLAT, scale=scale, ignore=ignore,
                     labels=" ".join(f"{n} {x:.3f} {y:.3f} {l}" for n, x, y, l in labs))
        if "agwire-extract-done" not in log or not (tmp / f"{FLAT}.ext").is_file():
            raise RingError(f"{lay.gds}: Magic left no extraction: {lengths.why(log)}")
        lod.annotate_files(tmp, FLAT, kit.magic_tech, float(f"{float(scale.read_text()):.7g}"))
        log = _magic(kit, "ext2spice_rc.tcl", tmp, cell=FLAT, out=out)
        if not out.is_file():
            raise RingError(f"{lay.gds}: Magic wrote no netlist: {lengths.why(log)}")
        return out.read_text()


@dataclass
class RingRun:
    corner: str
    period: float             # s, from ngspice's meas at the tap's output
    period_n6: float          # the same at the last stage's driver pin
    start: float              # s, the first measured rising edge at `out`
    t: np.ndarray             # one period's waveform at `out`, from `start`
    v: np.ndarray
    power: float = float("nan")   # W: VPWR's average current over the
                                  # measured periods, times VPWR


def body(netlist: str) -> str:
    """The flat extraction's lines at the deck's top level: its subcircuit
    has no ports, its nodes are named by the labels."""
    m = re.search(rf"^\.subckt\s+{FLAT}\s*$(.*?)^\.ends\b", netlist, re.M | re.S)
    if not m:
        raise RingError(f"no .subckt {FLAT} without ports in the ring's netlist")
    return m.group(1).strip()


MEAS = ("ring_start", "ring_span", "ring_span_n6", "ring_ivpwr")


def meas(log: str, where: str, last: int, tstop: float) -> tuple[float, ...]:
    """The ring deck's meas line (MEAS, in order) from its ngspice log.  No
    line, a value that is not a number, NaN or infinite, or a span that is
    not positive, is an error naming `where`: a ring that did not run gives
    no period."""
    m = re.search(r"^@@ring " + " ".join(rf"{k}=(\S*)" for k in MEAS) + r"\s*$", log, re.M)
    if not m:
        raise RingError(f"{where}: the ring's meas found no {last} rising edges "
                        f"(it did not oscillate, or the window {tstop:g} s is short)")
    vals = []
    for k, x in zip(MEAS, m.groups()):
        try:
            v = float(x)
        except ValueError:
            v = float("nan")
        if not math.isfinite(v):
            raise RingError(f"{where}: meas {k} = {x!r} is not a number")
        vals.append(v)
    if vals[1] <= 0 or vals[2] <= 0:
        raise RingError(f"{where}: the ring's span {vals[1]:g} s / {vals[2]:g} s is not positive")
    return tuple(vals)


def simulate(kit: Kit, corner: str, netlist: str, spec: dict | None = None,
             workdir: Path | None = None, tmax: float = TMAX, reltol: float = RELTOL,
             estimate: float = 5e-9) -> RingRun:
    """The closed ring in ngspice; `estimate` (a period, s) sizes the window."""
    spec = spec or ro_spec.load()
    cor = Corner.parse(corner)
    vdd = cor.voltage
    first, last = SKIP + 1, SKIP + 1 + PERIODS
    tstop = TD_RELEASE + RELEASE_EDGE + (last + 2) * estimate
    with tempfile.TemporaryDirectory(prefix="agwire-ring-sim-", dir=workdir) as tmp:
        rundir = Path(tmp)
        deck = rundir / "ring.sp"
        deck.write_text(render(
            "ro_ring.sp", corner=cor.name, models=kit.models, process=cor.process,
            temperature=f"{cor.temperature:g}", reltol=reltol, body=body(netlist), vdd=vdd,
            t_release=f"{TD_RELEASE:.6g}", t_released=f"{TD_RELEASE + RELEASE_EDGE:.6g}",
            out_load=f"{spec['sdc']['out_load_pf'] * 1e-12:.6g}", periods=PERIODS, skip=SKIP,
            tmax=f"{tmax:.6g}", tstop=f"{tstop:.6g}", half=f"{vdd / 2:g}", first=first,
            last=last, raw="ring.raw"))
        log = spice.run(deck, rundir, ["ring.raw"], kit.combined)
        w = spice.read_raw(rundir / "ring.raw")
    start, span, span6, ivpwr = meas(log, str(deck), last, tstop)
    t, v = w["time"], w["v(out)"]
    period = span / PERIODS
    keep = (t >= start) & (t <= start + period)
    # i(VVPWR) flows into the source's + terminal: delivering, it is negative
    return RingRun(corner, period, span6 / PERIODS, start, t[keep] - start, v[keep],
                   -vdd * ivpwr)
