"""What the kit's input-pin internal_power numbers contain: candidate
conventions measured against them.

    python -m agwire.char.pin_power_study      (writes reports/pin_power.md)

A study, not the product: nothing here is read by the characterisation or
the writer.  Every number is ngspice's: each point is one transient of an
input pin's edge up, then down, on the cell's extracted netlist
(netlist.get(kit, cell, "extracted")) at the validation corner, driven by the
linear ramp the kit's header declares (driver.ramp) at the kit's own
input-pin index slews, so the kit's values need no interpolation.  As in the
reference deck (reference.py), ngspice's own meas INTEG gives the charge
through every supply, every ground and the input source over each window,
and AVG the static current at each window's end; NumPy reads the raw file
only to find where the supply current settles (the settle window's charge
is meas's less NumPy's tail after it); how far NumPy's integral over a whole
window is from meas's is reported (RAW_MATCH).  Gear integration: see the
deck (pin_power_study.sp).

Each point holds one pin's edges in one state of the other inputs: the
state that holds the output (at three loads on the held output) and the
state in which the pin switches it (at the kit's smallest load of that arc,
and at KIT_LOADS of the kit's load index for the output tables).  The
candidates (CANDIDATES) are functions of those measurements.
"""
from __future__ import annotations

import math
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import driver, netlist, spice, tables
from .. import arcs, command, files
from ..decks import render
from .kit import Corner, Kit, kit_pin_caps, kit_power

CORNER = "tt_025C_1v80"      # the kit's validation corner (its ramp is declared there)
REPORT = Path("reports/pin_power.md")
COMMAND = "python -m agwire.char.pin_power_study"

RELTOL = 1e-4                # the reference deck's
TMAX = 2e-12                 # max time step; the PWL corners are breakpoints and
                             # ngspice's own step control refines the edges:
                             # STEP_CHECK measures what it costs
TRTOL = 1                    # ngspice's local-error factor (default 7): 7x finer
                             # steps on the edges, where the charge flows
LEAD = 0.1e-9                # quiet time before the rising edge
HOLD = 10e-9                 # after each edge's end, before the next edge
FIXED = (1e-9, 3e-9)         # fixed windows from the edge's start
STATIC = 1e-9                # the static current: its average over the
                             # window's last STATIC
SETTLE_FRAC = 0.01           # settled: the supplies' current within this
                             # fraction of its largest excursion from static
RAW_MATCH = (0.0, 1e-18)     # NumPy's trapezoid on the raw file against meas
                             # INTEG over the whole window, reported: the two rules
                             # differ where a source's current jumps at a PWL corner
                             # (fastest ramps); relative to max(|meas|, 1e-18 C)
KIT_LOADS = 3                # output tables: the kit's first, middle and last
                             # load index inside our range
# Held-output loads: bare, the characterisation's (tables.CAP_LOAD), and the
# output's max_capacitance: a glitch on the held output grows with its load.
HELD_LOADS = ("bare", "cap", "max")
BARE = 1e-18                 # a 0 F capacitor is not accepted by every alter


@dataclass(frozen=True)
class Pt:
    pin: str
    side: tuple              # ((pin, 0/1), ...) of the other inputs
    held: bool               # the output held (else the pin switches it)
    slew: float
    load: float
    tag: str                 # "bare" / "cap" / "max" / "min" / "kit"


@dataclass
class Meas:
    """One point's measurements: per edge ("rise", "fall" of the pin) and
    window, the charge [C] into each source's + terminal; the windows' length;
    each source's static current [A] at the edge's window end."""
    pt: Pt
    q: dict = field(default_factory=dict)        # (edge, window, source) -> C
    ein: dict = field(default_factory=dict)      # (edge, window) -> J (input source)
    length: dict = field(default_factory=dict)   # (edge, window) -> s
    static: dict = field(default_factory=dict)   # (edge, source) -> A
    v_out: tuple = ()
    settle_at: dict = field(default_factory=dict)


class StudyError(RuntimeError):
    pass


def _g(x: float) -> str:
    return f"{x:.9g}"


def cells() -> list[arcs.Cell]:
    """Every lpflow cell with an input-pin power table (two inputs)."""
    return [c for c in arcs.CELLS.values() if c.short.startswith("lpflow_") and c.hidden]


def _sources(cell: arcs.Cell) -> dict[str, str]:
    """{key: source name}: supplies, grounds and every input."""
    out = {p.lower(): f"vstudy_sup_{p.lower()}" for p in cell.power}
    out.update({p.lower(): f"vstudy_gnd_{p.lower()}" for p in cell.ground})
    return out


def _windows(pt: Pt, cell: arcs.Cell, drive: driver.Drive) -> dict[str, float]:
    """Window lengths from the edge's start [s]."""
    ramp, half, _ = tables._window(pt.slew, pt.load, cell.max_load, drive)
    w = {"edge": ramp, "prod": half, "full": ramp + HOLD}
    w.update({f"{t * 1e9:g}n": t for t in FIXED})
    return w


def points(kit: Kit, cell: arcs.Cell) -> list[Pt]:
    kp = kit_power(kit, cell.name, CORNER)
    out = []
    for pin in cell.inputs:
        slews = kp[pin]["rise_power"][0]
        others = tuple(p for p in cell.inputs if p != pin)
        for side in arcs.states(others):
            held = cell.value({**side, pin: 0}) == cell.value({**side, pin: 1})
            st = tuple(side.items())
            if held:
                loads = dict(bare=BARE, cap=tables.CAP_LOAD,
                             max=cell.max_capacitance[(CORNER, "driver")])
                for tag in HELD_LOADS:
                    out += [Pt(pin, st, True, float(s), loads[tag], tag) for s in slews]
                continue
            for name in ("rise_power", "fall_power"):
                if not np.allclose(kp[(pin, cell.output)][name][0], slews, rtol=1e-5, atol=0):
                    raise StudyError(f"{cell.short} {pin}->{cell.output} {name}: the kit's "
                                     f"slew index is not its input pin's")
            for load in kit_loads(kit, cell, pin):
                tag = "min" if load == kit_loads(kit, cell, pin)[0] else "kit"
                out += [Pt(pin, st, False, float(s), float(load), tag) for s in slews]
    return out


def kit_loads(kit: Kit, cell: arcs.Cell, pin: str) -> list[float]:
    """The kit's first, middle and last load index of pin->output inside our
    range (up to the output's max_capacitance)."""
    idx = kit_power(kit, cell.name, CORNER)[(pin, cell.output)]["rise_power"][1]
    inside = [float(c) for c in idx if c <= cell.max_capacitance[(CORNER, "driver")] * 1.01]
    if len(inside) < KIT_LOADS:
        raise StudyError(f"{cell.short} {pin}: {len(inside)} kit loads inside our range")
    pick = np.unique(np.round(np.linspace(0, len(inside) - 1, KIT_LOADS)).astype(int))
    return [inside[i] for i in pick]


def _timing(pt: Pt, drive: driver.Drive) -> dict[str, float]:
    ramp = drive.duration(pt.slew)
    t_rise = LEAD
    t_fall = t_rise + ramp + HOLD
    t_end = t_fall + ramp + HOLD
    return dict(t_rise=t_rise, t_fall=t_fall, t_end=t_end, tstop=t_end + 10e-12)


def _deck(kit: Kit, cell: arcs.Cell, subckt: str, pts: list[Pt], drive: driver.Drive,
          tmax: float, reltol: float, kind: str) -> str:
    cor = Corner.parse(CORNER)
    vdd = cor.voltage
    src = _sources(cell)
    blocks = []
    for n, pt in enumerate(pts):
        tm = _timing(pt, drive)
        side = dict(pt.side)
        alters = []
        for p in cell.inputs:
            if p == pt.pin:
                w = driver.pwl_text(drive.points(pt.slew, tm["t_rise"], tm["t_fall"], vdd))
            else:
                lv = vdd if side[p] else 0.0
                w = f"0 {lv:g} {_g(tm['tstop'])} {lv:g}"
            alters.append(f"alter @vstudy_in_{p.lower()}[pwl] = [ {w} ]")
        meas = []
        keys = {**src, "in": f"vstudy_in_{pt.pin.lower()}"}
        for e, t0, t1 in (("a", tm["t_rise"], tm["t_fall"]), ("b", tm["t_fall"], tm["t_end"])):
            for wname, length in _windows(pt, cell, drive).items():
                to = min(t0 + length, t1)
                for k, s in keys.items():
                    meas.append(f"meas tran p{n}_{e}_{wname}_{k} INTEG i({s}) "
                                f"FROM={_g(t0)} TO={_g(to)}")
                meas.append(f"meas tran p{n}_{e}_{wname}_ein INTEG study_p_in "
                            f"FROM={_g(t0)} TO={_g(to)}")
            for k, s in src.items():
                meas.append(f"meas tran p{n}_{e}_st_{k} AVG i({s}) "
                            f"FROM={_g(t1 - STATIC)} TO={_g(t1)}")
        vectors = " ".join([f"v({pt.pin.lower()})", f"v({cell.output.lower()})"]
                           + [f"i({s})" for s in keys.values()])
        blocks.append(render(
            "pin_power_study_point.sp", n=n, pin=pt.pin.lower(),
            state=("held, " if pt.held else "switching, ") + arcs.condition(side),
            slew=_g(pt.slew), load=_g(pt.load), alters="\n".join(alters),
            tmax=_g(tmax), tstop=_g(tm["tstop"]), out=cell.output.lower(),
            t_rise=_g(tm["t_rise"]), t_fall=_g(tm["t_fall"]), t_end=_g(tm["t_end"]),
            meas="\n".join(meas), raw=f"p{n}.raw", vectors=vectors))
    conn = netlist.connections(subckt, ())
    return render(
        "pin_power_study.sp", cell=cell.name, corner=cor.name, kind=kind,
        input=drive.kind, models=kit.models, process=cor.process,
        temperature=f"{cor.temperature:g}", reltol=reltol, trtol=TRTOL, subckt=subckt.strip(),
        supplies="\n".join(f"Vstudy_sup_{p} {p} 0 {vdd}" for p in cell.power),
        grounds="\n".join(f"Vstudy_gnd_{p} {p} 0 0" for p in cell.ground),
        inputs="\n".join(f"Vstudy_in_{p} {p} 0 pwl(0 0 1 0)" for p in cell.inputs),
        dut=netlist.instance("study", subckt, conn), out=cell.output,
        points="\n\n".join(blocks))


_RESULT = re.compile(r"^\s*(p\d+_\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def simulate(kit: Kit, cell: arcs.Cell, pts: list[Pt], drive: driver.Drive, workdir: Path,
             tmax: float = TMAX, reltol: float = RELTOL, kind: str = "extracted"
             ) -> list[Meas]:
    """One ngspice process for the points (the models loaded once)."""
    subckt = netlist.get(kit, cell.name, kind)
    rundir = Path(workdir)
    rundir.mkdir(parents=True, exist_ok=True)
    deck = rundir / "pin_power_study.sp"
    deck.write_text(_deck(kit, cell, subckt, pts, drive, tmax, reltol, kind))
    raws = [f"p{n}.raw" for n in range(len(pts))]
    log = spice.run(deck, rundir, raws, kit.combined)
    got: dict[str, float] = {}
    for k, v in _RESULT.findall(log):
        if k.lower() in got:
            raise StudyError(f"deck {deck}: measurement {k} printed twice")
        got[k.lower()] = float(v)
    src = _sources(cell)
    out = []
    for n, pt in enumerate(pts):
        def g(k):
            key = f"p{n}_{k}"
            if key not in got or not math.isfinite(got[key]):
                raise StudyError(f"deck {deck}: measurement {key} missing "
                                 f"({cell.short} {pt})")
            return got[key]
        m = Meas(pt)
        tm = _timing(pt, drive)
        win = _windows(pt, cell, drive)
        raw = spice.read_raw(rundir / raws[n])
        t = raw["time"]
        for e, edge, t0, t1 in (("a", "rise", tm["t_rise"], tm["t_fall"]),
                                ("b", "fall", tm["t_fall"], tm["t_end"])):
            for wname, length in win.items():
                m.length[(edge, wname)] = min(length, t1 - t0)
                for k in (*src, "in"):
                    m.q[(edge, wname, k)] = g(f"{e}_{wname}_{k}")
                m.ein[(edge, wname)] = g(f"{e}_{wname}_ein")
            for k in src:
                m.static[(edge, k)] = g(f"{e}_st_{k}")
            _settle(m, raw, t, edge, t0, t1, cell, src, f"deck {deck}: point {n} {pt}")
        m.v_out = (g("v_start"), g("v_mid"), g("v_end"))
        out.append(m)
    return out


WORST_RAW = [0.0, 0.0]   # the run's worst |raw - meas| [C], and over max(|meas|, 1e-18 C)


def _integral(t, i, t0, t1) -> float:
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    return float(np.trapezoid(np.interp(grid, t, i), grid))


def _settle(m: Meas, raw: dict, t, edge: str, t0: float, t1: float, cell: arcs.Cell,
            src: dict, where: str) -> None:
    """The 'settle' window: from the edge's start to the last time the
    supplies' total current is further than SETTLE_FRAC of its largest
    excursion from its static value.  Charges by NumPy's trapezoid on
    ngspice's own time points, checked against meas over the whole window."""
    sup = [p.lower() for p in cell.power]
    keys = [*src, "in"]
    cur = {k: raw[f"i({src[k]})" if k in src else f"i(vstudy_in_{m.pt.pin.lower()})"]
           for k in keys}
    for k in keys:
        full = _integral(t, cur[k], t0, t1)
        ref = m.q[(edge, "full", k)]
        # reported, not gated: meas's figures are the study's; NumPy's only
        # place the settle window (its charge is meas's less NumPy's tail)
        WORST_RAW[0] = max(WORST_RAW[0], abs(full - ref))
        WORST_RAW[1] = max(WORST_RAW[1], abs(full - ref) / max(abs(ref), RAW_MATCH[1]))
    tot = sum(cur[k] for k in sup)
    static = sum(m.static[(edge, k)] for k in sup)
    sel = (t >= t0) & (t <= t1)
    dev = np.abs(tot[sel] - static)
    if not dev.size or not np.isfinite(dev).all():
        raise StudyError(f"{where}: no supply current in the window")
    far = np.nonzero(dev > SETTLE_FRAC * dev.max())[0]
    ts = t[sel]
    t_s = float(ts[min(far[-1] + 1, len(ts) - 1)])
    m.settle_at[edge] = t_s - t0
    m.length[(edge, "settle")] = t_s - t0
    for k in keys:
        m.q[(edge, "settle", k)] = m.q[(edge, "full", k)] - _integral(t, cur[k], t_s, t1)
    p_in = -raw[f"v({m.pt.pin.lower()})"] * cur["in"]
    m.ein[(edge, "settle")] = m.ein[(edge, "full")] - _integral(t, p_in, t_s, t1)


# -- the energies -----------------------------------------------------------------

def supply_energy(m: Meas, edge: str, w: str, which: tuple[str, ...], vdd: float) -> float:
    """Energy the supplies `which` deliver over window w [J] (current into a
    source's + terminal: delivering is negative)."""
    return -vdd * sum(m.q[(edge, w, k)] for k in which)


def static_energy(m: Meas, edge: str, w: str, which: tuple[str, ...], vdd: float) -> float:
    """The static power of the state after the edge, over window w [J]."""
    return -vdd * sum(m.static[(edge, k)] for k in which) * m.length[(edge, w)]


def q_in(m: Meas, edge: str) -> float:
    """Charge the input source delivers into the pin over the window [C]."""
    return -m.q[(edge, "full", "in")]


@dataclass(frozen=True)
class Candidate:
    key: str
    group: str               # (a) window, (b) input charge, (c) state / glitch, (d) other
    text: str
    load: str = "cap"        # which held-output load it reads
    state: str = "held"      # held, other, mean
    window: str = "prod"
    leak: bool = True        # subtract the static power over the window
    supplies: str = "power"  # power, vpwr, vpb, ground, mean
    charge: str = ""         # input charge term: "", ein, cv2_rise, half_both
    output: bool = True      # the candidate changes the output tables' comparison
    netlist: str = "extracted"
    capscale: bool = False   # times the kit's pin capacitance over ours (a diagnostic)


CANDIDATES = (
    Candidate("ours", "-", "the product's: window to the next edge (tables._window), "
              "VPWR+VPB, static power subtracted, held output at the characterisation's load"),
    Candidate("a_edge", "a", "the input edge only (0-100 % of the ramp), no static subtracted",
              window="edge", leak=False),
    Candidate("a_settle", "a", "until the supplies' current settles, static subtracted",
              window="settle"),
    Candidate("a_settle_raw", "a", "until the supplies' current settles, static kept",
              window="settle", leak=False),
    Candidate("a_prod_raw", "a", "the product's window, static kept", leak=False),
    Candidate("a_3n", "a", "a fixed 3 ns from the edge's start, static subtracted",
              window="3n"),
    Candidate("a_3n_raw", "a", "a fixed 3 ns from the edge's start, static kept",
              window="3n", leak=False),
    Candidate("a_full_raw", "a", f"the whole {HOLD * 1e9:g} ns after the edge, static kept",
              window="full", leak=False),
    Candidate("b_ein", "b", "+ the energy the input source delivers (about +1/2 C V^2 on "
              "the rise, -1/2 C V^2 on the fall)", charge="ein"),
    Candidate("b_cv2_rise", "b", "+ C_in V^2 drawn from the driver's supply on the rise "
              "(V times the pin's charge), nothing on the fall", charge="cv2_rise"),
    Candidate("b_half_both", "b", "+ 1/2 C_in V^2 on both edges (1/2 V |Q_in|)",
              charge="half_both"),
    Candidate("c_bare", "c", "held output bare (no load): the glitch's load energy out",
              load="bare", output=False),
    Candidate("c_max", "c", "held output at its max_capacitance: a glitch's energy grows",
              load="max", output=False),
    Candidate("c_other", "c", "the OTHER state (the pin switches the output), at the kit's "
              "smallest load, its 1/2 C V^2 out", state="other", output=False),
    Candidate("c_mean", "c", "the mean of the held and the other state", state="mean",
              output=False),
    Candidate("d_vpwr", "d", "VPWR only (its own static subtracted)", supplies="vpwr"),
    Candidate("d_vpb", "d", "VPB only", supplies="vpb"),
    Candidate("d_ground", "d", "the grounds' charge (VGND+VNB) times V", supplies="ground"),
    Candidate("d_mean", "d", "the mean of the supplies' and the grounds' charge times V",
              supplies="mean"),
    Candidate("d_plain", "d", "diagnostic, not a convention: the kit's plain netlist (no "
              "parasitics)", netlist="plain", output=False),
    Candidate("d_capscale", "d", "diagnostic, not a convention: ours times the kit's pin "
              "capacitance over ours (each the charge over the whole edge / V, on the "
              "edge's own direction)", capscale=True, output=False),
)


def _which(cell: arcs.Cell, supplies: str):
    power = tuple(p.lower() for p in cell.power)
    ground = tuple(p.lower() for p in cell.ground)
    return {"power": (power, 1), "vpwr": (("vpwr",), 1), "vpb": (("vpb",), 1),
            "ground": (ground, -1)}[supplies]


def energy(c: Candidate, m: Meas, edge: str, cell: arcs.Cell, vdd: float,
           switching: bool) -> float:
    """The candidate's energy of one edge of the point [J]; on a switching
    point the load's 1/2 C V^2 is the tool's and is left out."""
    def part(supplies):
        which, sign = _which(cell, supplies)
        e = sign * supply_energy(m, edge, c.window, which, vdd)
        if c.leak:
            e -= sign * static_energy(m, edge, c.window, which, vdd)
        return e
    if c.supplies == "mean":
        e = 0.5 * (part("power") + part("ground"))
    else:
        e = part(c.supplies)
    if switching:
        e -= 0.5 * m.pt.load * vdd * vdd
    q = q_in(m, edge)
    if c.charge == "ein":
        e += m.ein[(edge, "full")]
    elif c.charge == "cv2_rise":
        e += vdd * q if edge == "rise" else 0.0
    elif c.charge == "half_both":
        e += 0.5 * vdd * abs(q)
    return e


# -- the study ----------------------------------------------------------------------

@dataclass
class CellRun:
    cell: arcs.Cell
    meas: list[Meas]
    kit: dict
    plain: list[Meas]        # held points at the characterisation's load, plain netlist
    kit_caps: dict           # {pin: (rise, fall) F}


def run_all(kit: Kit, workdir: Path, progress=print) -> list[CellRun]:
    hdr = kit.header(CORNER)
    out = []
    for cell in cells():
        kp = kit_power(kit, cell.name, CORNER)
        slews = kp[cell.inputs[0]]["rise_power"][0]
        drive = driver.ramp(hdr, slews)
        pts = points(kit, cell)
        progress(f"{cell.short}: {len(pts)} points in one ngspice process")
        ms = simulate(kit, cell, pts, drive, workdir / cell.short)
        _check_states(cell, ms, Corner.parse(CORNER).voltage)
        held = [p for p in pts if p.held and p.tag == "cap"]
        progress(f"{cell.short}: {len(held)} points, plain netlist")
        pl = simulate(kit, cell, held, drive, workdir / f"{cell.short}_plain", kind="plain")
        _check_states(cell, pl, Corner.parse(CORNER).voltage)
        caps = {p: kit_pin_caps(kit, cell.name, CORNER, p) for p in cell.inputs}
        out.append(CellRun(cell, ms, kp, pl, caps))
    return out


def _check_states(cell: arcs.Cell, ms: list[Meas], vdd: float) -> None:
    """A held point's output stays at its rail; a switching one moves."""
    for m in ms:
        v0, v1, v2 = m.v_out
        rail = vdd if cell.value({**dict(m.pt.side), m.pt.pin: 0}) else 0.0
        if m.pt.held and any(abs(v - rail) > 0.02 * vdd for v in m.v_out):
            raise StudyError(f"{cell.short} {m.pt}: the output moved ({m.v_out})")
        if not m.pt.held and abs(v1 - v0) < 0.5 * vdd:
            raise StudyError(f"{cell.short} {m.pt}: the output did not switch ({m.v_out})")


def pin_values(run: CellRun, c: Candidate, pin: str, vdd: float) -> dict[str, np.ndarray]:
    """{"rise_power"/"fall_power": energy per kit slew} of the candidate."""
    sel = lambda held, tag: sorted((m for m in run.meas if m.pt.pin == pin
                                    and m.pt.held == held and m.pt.tag == tag),
                                   key=lambda m: m.pt.slew)
    held = sel(True, c.load)
    if c.netlist == "plain":
        held = sorted((m for m in run.plain if m.pt.pin == pin), key=lambda m: m.pt.slew)
    other = sel(False, "min")
    out = {}
    for k, (name, edge) in enumerate((("rise_power", "rise"), ("fall_power", "fall"))):
        h = np.array([energy(c, m, edge, run.cell, vdd, False) for m in held])
        if c.capscale:
            h = h * np.array([run.kit_caps[pin][k] / (abs(q_in(m, edge)) / vdd)
                              for m in held])
        o = np.array([energy(c, m, edge, run.cell, vdd, True) for m in other])
        out[name] = {"held": h, "other": o, "mean": 0.5 * (h + o)}[c.state]
    return out


def pin_medians(runs: list[CellRun], c: Candidate, vdd: float) -> dict:
    """{(cell, pin, table): median |cand / kit - 1| over the kit's slews} and
    {(cell, pin): (candidate cycle sum, kit cycle sum) [J], medians over slews}."""
    med, cyc = {}, {}
    for r in runs:
        for pin in r.cell.inputs:
            v = pin_values(r, c, pin, vdd)
            for name in ("rise_power", "fall_power"):
                kv = r.kit[pin][name][1]
                med[(r.cell.short, pin, name)] = float(np.median(np.abs(v[name] / kv - 1)))
            cyc[(r.cell.short, pin)] = (float(np.median(v["rise_power"] + v["fall_power"])),
                                        float(np.median(r.kit[pin]["rise_power"][1]
                                                        + r.kit[pin]["fall_power"][1])))
    return med, cyc


def output_medians(runs: list[CellRun], c: Candidate, vdd: float) -> dict:
    """{(cell, arc, table): median over the kit's index points simulated
    (its slews, KIT_LOADS loads) of |ours - kit'| / max(|kit'|, 1/2 C V^2),
    kit' the kit's output table plus its input-pin table of the input edge
    (checks.power_against_kit's like for like)."""
    out = {}
    for r in runs:
        for arc in r.cell.arcs:
            kt = r.kit[(arc.related, r.cell.output)]
            kpin = r.kit[arc.related]
            ms = [m for m in r.meas if m.pt.pin == arc.related and not m.pt.held]
            for name in ("rise_power", "fall_power"):
                # the input edge that makes this output edge
                in_edge = ("rise" if name == "rise_power" else "fall")
                if arc.inverting:
                    in_edge = "fall" if in_edge == "rise" else "rise"
                x, y, kv = kt[name]
                errs = []
                for m in ms:
                    i = int(np.argmin(np.abs(x - m.pt.slew)))
                    j = int(np.argmin(np.abs(y - m.pt.load)))
                    # the kit writes the two indices to 6 and 7 digits
                    if not (math.isclose(x[i], m.pt.slew, rel_tol=1e-5)
                            and math.isclose(y[j], m.pt.load, rel_tol=1e-9)):
                        raise StudyError(f"{r.cell.short} {arc.name}: point {m.pt} is not "
                                         f"on the kit's index")
                    px, pv = kpin[f"{in_edge}_power"]
                    ip = int(np.argmin(np.abs(px - m.pt.slew)))
                    k = kv[i, j] + pv[ip]
                    e = energy(c, m, in_edge, r.cell, vdd, True)
                    errs.append((e - k) / max(abs(k), 0.5 * m.pt.load * vdd * vdd))
                out[(r.cell.short, arc.name, name)] = float(np.median(np.abs(errs)))
    return out


# -- the step check ---------------------------------------------------------------

STEP_CHECK = ("sky130_fd_sc_hd__lpflow_isobufsrc_1", 1e-12, 1e-5)   # cell, tmax, reltol


def step_check(kit: Kit, workdir: Path) -> dict:
    """The held points of one cell again at a 10x finer step and reltol:
    the worst difference of the supplies' energy over the product's window
    and over the whole window [J], and relative to the entry."""
    cell = arcs.cell(STEP_CHECK[0])
    kp = kit_power(kit, cell.name, CORNER)
    slews = kp[cell.inputs[0]]["rise_power"][0]
    drive = driver.ramp(kit.header(CORNER), slews)
    pts = [p for p in points(kit, cell) if p.held and p.tag == "cap"]
    pts = [p for p in pts if p.slew in (slews[0], slews[len(slews) // 2], slews[-1])]
    vdd = Corner.parse(CORNER).voltage
    a = simulate(kit, cell, pts, drive, workdir / "step_a")
    b = simulate(kit, cell, pts, drive, workdir / "step_b", STEP_CHECK[1], STEP_CHECK[2])
    which = tuple(p.lower() for p in cell.power)
    worst = {"prod": (0.0, 0.0), "full": (0.0, 0.0), "edge": (0.0, 0.0)}
    for ma, mb in zip(a, b):
        for edge in ("rise", "fall"):
            for w in worst:
                ea = supply_energy(ma, edge, w, which, vdd)
                eb = supply_energy(mb, edge, w, which, vdd)
                d = abs(ea - eb)
                worst[w] = (max(worst[w][0], d), max(worst[w][1], d / max(abs(eb), 1e-18)))
    return dict(points=len(pts), cell=cell.short, worst=worst)


# -- the report ---------------------------------------------------------------------

READING = """## What a tool adds, and what each candidate would count

- A timing tool adds an input pin's internal_power on every edge of the pin (rise_power on a rise,
  fall_power on a fall), at the pin's slew, in every state when the group has no `when` (the kit's),
  in the named state only when it has one (ours).  For the net that drives the pin it adds 1/2 C V^2
  per transition as switching power, the pin's capacitance included: the C_in V^2 per cycle that the
  driver draws to charge the pin is counted there once.
- What is left for the pin's group is what the cell's own supplies deliver on the pin's edge: the
  input's coupling to supply-held nodes (charge pushed back into the supply on a rise and drawn on
  the fall: equal and opposite, zero over a cycle) and the cell's own dissipation (internal nodes
  that switch, crowbar current): the cycle sum.  A rise/fall asymmetry in a correct table is that
  dissipation, nothing else.
- (a) The window: an edge-only window cuts the cell's response short of its end; the static power
  is the leakage groups', so a window that keeps it counts it twice.  Any window that holds the
  settled response with the static power out measures the same energy.
- (b) The pin's own charge (1/2 C_in V^2 signed, C_in V^2 on the rise, 1/2 C_in V^2 on both) is the
  driving net's switching power: adding it to the pin's group counts it twice.
- (c) A glitch on the held output is the cell's own energy and belongs in the group, but its load is
  not an index of the group; the other state's energy is the output group's (the kit's output tables,
  with its pin tables added back, match our totals), so averaging it in counts it twice.
- (d) VPB is a supply of the cell (the same rail in a design): VPWR alone leaves out real energy;
  a ground's charge times V is not an energy a supply delivers.  The plain netlist and the pin
  capacitance scaling are diagnostics of the netlist, not conventions.
"""


def _pct(x: float) -> str:
    return f"{100 * x:.1f} %"


def report(runs: list[CellRun], check: dict | None) -> str:
    vdd = Corner.parse(CORNER).voltage
    L = [f"# What the kit's input-pin internal_power contains",
         "",
         f"Made by `{COMMAND}` (ngspice, {CORNER}, extracted netlists, the kit's declared "
         f"linear ramp at the kit's own input-pin index slews; held output at bare / "
         f"{tables.CAP_LOAD * 1e15:g} fF / max_capacitance, every edge followed by "
         f"{HOLD * 1e9:g} ns; max step {TMAX * 1e12:g} ps, reltol {RELTOL:g}).  "
         f"A study: no convention here is the product's unless it is `ours`.",
         "",
         "Per input-pin table: median over the kit's 7 index slews of |candidate / kit - 1| "
         "(the kit's values exact at those slews).  Cycle sum: rise + fall entry of a pin "
         "(the energy the cell's supplies lose over a cycle of the pin), median over slews; "
         "its error is |candidate sum - kit sum| over the mean |kit entry|, the median over "
         "the 8 pins.  Output tables: the kit's index points simulated (7 slews x "
         f"{KIT_LOADS} loads per arc), |ours - (kit + kit pin)| / max(|kit + kit pin|, "
         "1/2 C V^2), median per table (checks.power_against_kit's like for like, at the "
         "kit's own points).",
         "", READING, "## Candidates", "",
         "| candidate | group | what | input-pin tables within 10 % | median of the 16 medians "
         "| worst | cycle-sum error | worst output-table median |",
         "|---|---|---|---|---|---|---|---|"]
    pins: dict = {}
    cycs: dict = {}
    outs: dict = {}
    for c in CANDIDATES:
        med, cyc = pin_medians(runs, c, vdd)
        pins[c.key], cycs[c.key] = med, cyc
        vals = np.array(list(med.values()))
        ce = np.median([abs(a - b) / (0.5 * (abs(r.kit[p]["rise_power"][1]).mean()
                                             + abs(r.kit[p]["fall_power"][1]).mean()))
                        for r in runs for p in r.cell.inputs
                        for a, b in [cyc[(r.cell.short, p)]]])
        if c.output:
            outs[c.key] = output_medians(runs, c, vdd)
            ow = _pct(max(outs[c.key].values()))
        else:
            ow = "unchanged"
        L.append(f"| {c.key} | {c.group} | {c.text} | {int(np.sum(vals <= 0.10))} of "
                 f"{len(vals)} | {_pct(float(np.median(vals)))} | {_pct(float(vals.max()))} "
                 f"| {_pct(float(ce))} | {ow} |")
    keys = [c.key for c in CANDIDATES]
    L += ["", "## Input-pin tables, median |candidate / kit - 1|", "",
          "| cell | pin | table | " + " | ".join(keys) + " |",
          "|---|---|---|" + "---|" * len(keys)]
    for k in pins["ours"]:
        L.append(f"| {k[0]} | {k[1]} | {k[2]} | "
                 + " | ".join(f"{100 * pins[c][k]:.1f}" for c in keys) + " |")
    L += ["", "## Cycle sums (rise + fall entry), fJ, median over the kit's slews", "",
          "| cell | pin | kit | " + " | ".join(keys) + " |",
          "|---|---|---|" + "---|" * len(keys)]
    for k in cycs["ours"]:
        L.append(f"| {k[0]} | {k[1]} | {cycs['ours'][k][1] * 1e15:.2f} | "
                 + " | ".join(f"{cycs[c][k][0] * 1e15:.2f}" for c in keys) + " |")
    L += ["", "## Entries at the kit's middle slew, fJ (rise / fall)", "",
          "| cell | pin | kit | " + " | ".join(keys) + " |",
          "|---|---|---|" + "---|" * len(keys)]
    for r in runs:
        for p in r.cell.inputs:
            mid = len(r.kit[p]["rise_power"][0]) // 2
            kit = f"{r.kit[p]['rise_power'][1][mid] * 1e15:.2f} / " \
                  f"{r.kit[p]['fall_power'][1][mid] * 1e15:.2f}"
            cells_ = []
            for c in CANDIDATES:
                v = pin_values(r, c, p, vdd)
                cells_.append(f"{v['rise_power'][mid] * 1e15:.2f} / "
                              f"{v['fall_power'][mid] * 1e15:.2f}")
            L.append(f"| {r.cell.short} | {p} | {kit} | " + " | ".join(cells_) + " |")
    okeys = [c.key for c in CANDIDATES if c.output]
    L += ["", "## Output tables, median against the kit with its input-pin energy added "
          "back", "", "| cell | arc | table | " + " | ".join(okeys) + " |",
          "|---|---|---|" + "---|" * len(okeys)]
    for k in outs["ours"]:
        L.append(f"| {k[0]} | {k[1]} | {k[2]} | "
                 + " | ".join(f"{100 * outs[c][k]:.1f}" for c in okeys) + " |")
    L += ["", "## Where the supplies' current settles after a held edge", "",
          f"Time from the edge's start to the last excursion past {SETTLE_FRAC:.0%} of the "
          "largest (held output at the characterisation's load), the longest over the "
          "kit's slews, and the static power subtracted from `ours` (VPWR+VPB, the state "
          "after the edge).", "",
          "| cell | pin | rise: settle (ns) | fall: settle (ns) | static after rise (pW) "
          "| static after fall (pW) |", "|---|---|---|---|---|---|"]
    for r in runs:
        for p in r.cell.inputs:
            ms = [m for m in r.meas if m.pt.pin == p and m.pt.held and m.pt.tag == "cap"]
            which = tuple(q.lower() for q in r.cell.power)
            st = {e: np.median([-vdd * sum(m.static[(e, k)] for k in which) for m in ms])
                  for e in ("rise", "fall")}
            L.append(f"| {r.cell.short} | {p} | "
                     f"{max(m.settle_at['rise'] for m in ms) * 1e9:.3f} | "
                     f"{max(m.settle_at['fall'] for m in ms) * 1e9:.3f} | "
                     f"{st['rise'] * 1e12:.1f} | {st['fall'] * 1e12:.1f} |")
    L += ["", "## Integration rules", "",
          "Worst difference of a source's charge over a whole window between ngspice's meas "
          f"INTEG and NumPy's trapezoid on the raw file: {WORST_RAW[0]:.3g} C "
          f"({WORST_RAW[0] * vdd * 1e15:.4f} fJ at {vdd:g} V; {100 * WORST_RAW[1]:.2f} % of "
          "that charge).  The figures above are meas's."]
    if check:
        L += ["", "## Time step", "",
              f"{check['cell']}: {check['points']} held points again at max step "
              f"{STEP_CHECK[1] * 1e12:g} ps and reltol {STEP_CHECK[2]:g}; worst difference "
              "of the supplies' energy per edge: "
              + "; ".join(f"{w} window {d * 1e15:.4f} fJ ({100 * rel:.2f} %)"
                          for w, (d, rel) in check["worst"].items()) + "."]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    return command.run(_main, argv, COMMAND)


def _main(argv: list[str]) -> int:
    ap = command.Parser(prog=COMMAND, description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=REPORT)
    ap.add_argument("--no-step-check", action="store_true",
                    help="leave out the finer-step rerun of STEP_CHECK")
    ap.add_argument("--workdir", type=Path, default=None)
    a = ap.parse_args(argv)
    kit = Kit()
    kit.check_corner(CORNER)
    with tempfile.TemporaryDirectory(prefix="agwire-pinpower-", dir=a.workdir) as tmp:
        runs = run_all(kit, Path(tmp), lambda s: print(s, file=sys.stderr, flush=True))
        check = None if a.no_step_check else step_check(kit, Path(tmp))
    text = report(runs, check)
    print(text)
    files.write_text(a.out, text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
