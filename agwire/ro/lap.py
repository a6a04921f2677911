"""The ring's lap: the ring cut open at stage 0's input and timed end to end.

OpenSTA (sta/lap.tcl) times it on our merged Liberty and the corner's
stage-net SPEF (tests/cases/ro/), with the input transition iterated to
the slew the lap makes at its end (the spec's count of iterations).  ngspice
(decks/ro_lap.sp) runs the same open chain on the extracted cells and the
very R and C read from that SPEF, its input driven by the library's own
driver waveform at the slews OpenSTA converged to.  The period is the rise
lap plus the fall lap.

    lap_in -> s0 -> n0 -> s1 -> ... -> s6 -> lap_out (n6, the tap on it)

`lap_out` is where stage 0's input was: OpenSTA loads it with that pin's
Liberty capacitance (set_load -rise/-fall); ngspice with the pin itself, a
copy of stage 0 whose output carries n0's wire and stage 1's pin.
"""
from __future__ import annotations

import math
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from agwire import arcs, gates, liberty, spef, sta
from agwire.chain import DELAY_CALC, _cross, _node
from agwire.char import driver, measure, netlist, spice
from agwire.char.kit import Corner, Kit
from agwire.decks import render, render_file
from . import design, rcx
from . import spec as ro_spec

ROOT = ro_spec.REPO
STA_DIR = ROOT / "sta"


class LapError(RuntimeError):
    pass


def lap_spef(ring: spef.Spef, spec: dict) -> spef.Spef:
    """The ring's stage nets for the open chain: the last stage's net is the
    port lap_out, its stage-0 sink (the cut) is that port.  A stage net the
    SPEF lacks is an error (OpenSTA would time it as a bare pin load)."""
    s = spec["sdc"]
    stages = ro_spec.stages(spec)
    missing = [st.net for st in stages if st.net not in {n.name for n in ring.nets}]
    if missing:
        raise LapError(f"{ring.source}: no stage net {', '.join(missing)}")
    last, cut = stages[-1].net, f"{stages[0].inst}:{stages[0].pin}"
    out = []
    for n in ring.nets:
        if n.name != last:
            out.append(n)
            continue
        node = lambda x: s["lap_out"] if x == cut else re.sub(
            rf"^{re.escape(last)}:", f"{s['lap_out']}:", x)
        conns = [spef.Conn(s["lap_out"], "P", "O") if c.name == cut else c for c in n.conns]
        if not any(c.kind == "P" for c in conns):
            raise LapError(f"{ring.source}: net {last} has no sink {cut} to cut")
        out.append(spef.Net(s["lap_out"], n.total_cap, conns,
                            caps=[(node(a), c) for a, c in n.caps],
                            couplings=[(node(a), node(b), c) for a, b, c in n.couplings],
                            res=[(node(a), node(b), r) for a, b, r in n.res]))
    return spef.Spef(design=design.lap_top(spec), header=dict(ring.header),
                     ports={s["lap_out"]: "O"}, nets=out)


def path_pins(spec: dict) -> list[str]:
    """The lap's pins in order, as OpenSTA names them."""
    s = spec["sdc"]
    pins = [s["lap_in"]]
    for st in ro_spec.stages(spec):
        pins += [f"{st.inst}/{st.pin}", f"{st.inst}/{st.cell.output}"]
    return pins + [s["lap_out"]]


@dataclass
class Edge:
    """One input edge through the lap: arrival and slew [s] per pin, in path order."""
    input_rising: bool
    arrival: dict[str, float]
    slew: dict[str, float]
    meas: float | None = None     # ngspice's own meas of the lap, where it ran

    @property
    def delay(self) -> float:
        """The lap: ngspice's meas where it ran, else first pin to last."""
        if self.meas is not None:
            return self.meas
        pins = list(self.arrival)
        return self.arrival[pins[-1]] - self.arrival[pins[0]]

    @property
    def path_delay(self) -> float:
        pins = list(self.arrival)
        return self.arrival[pins[-1]] - self.arrival[pins[0]]

    def worst_slew(self) -> tuple[str, float]:
        """(pin, slew) of the largest slew along the lap: what max_transition
        judges.  A NaN slew is the worst wherever it is (Python's max keeps a
        NaN only where it comes first), so that no check passes it."""
        return max(self.slew.items(), key=lambda kv: (math.isnan(kv[1]), kv[1]))

    def stages(self) -> list[tuple[str, float]]:
        """(label, delay) per cell and per wire along the lap."""
        pins = list(self.arrival)
        out = []
        for a, b in zip(pins[1:], pins[2:]):
            same = a.split("/")[0] == b.split("/")[0]
            out.append((f"cell {a.split('/')[0]}" if same else f"wire {a}->{b}",
                        self.arrival[b] - self.arrival[a]))
        return out


def worst_error(ours: dict[str, float], ref: dict[str, float]) -> tuple[str, float]:
    """(key, ours / ref - 1) of the largest |error| over the keys of `ours`
    (rise, fall, period): the lap that a bound judges.  A NaN error is the
    worst wherever it is, so that no bound passes it."""
    return max(((k, ours[k] / ref[k] - 1) for k in ours),
               key=lambda kv: (math.isnan(kv[1]), abs(kv[1])))


@dataclass
class StaLap:
    iterations: list[tuple[float, ...]]   # (in rise, in fall, out rise, out fall) [s]
    converged: bool
    slew: tuple[float, float]             # lap_in transition (rise, fall) [s]
    edges: dict[str, Edge]                # by lap_in's edge

    @property
    def period(self) -> float:
        return self.edges["rise"].delay + self.edges["fall"].delay


# The figures held against ngspice: each lap and the period (their sum).
FIGURES = ("rise", "fall", "period")


def figures(edges: dict[str, Edge]) -> dict[str, float]:
    """{"rise", "fall": each input edge's lap, "period": their sum} [s]."""
    out = {k: edges[k].delay for k in ("rise", "fall")}
    out["period"] = out["rise"] + out["fall"]
    return out


def misses(sta_figs: dict[str, dict[str, float]], spice_figs: dict[str, dict[str, float]],
           held=(gates.RO_LAP, gates.RO_LAP_GOAL)) -> list[str]:
    """Every (corner, figure) of `sta_figs` ({corner: {figure: s}}, OpenSTA's)
    whose OpenSTA / ngspice - 1 is past a gate of `held`, one line per gate
    missed, naming the corner, the figure and the gate; each figure of each
    corner is judged on its own (a NaN passes no gate).  A figure ngspice
    lacks is an error.  The open chain: figures() of both, held to RO_LAP and
    RO_LAP_GOAL; the closed ring: {corner: {"period": s}}, held=(RO_PERIOD_CLOSED,)."""
    out = []
    for corner, figs in sta_figs.items():
        for k, s in figs.items():
            if k not in spice_figs.get(corner, {}):
                raise LapError(f"{corner} {k}: no ngspice figure to hold OpenSTA's against")
            n = spice_figs[corner][k]
            e = s / n - 1
            for g in held:
                if not g.passes(e):
                    out.append(f"{corner} {k}: OpenSTA {s * 1e12:.2f} ps, ngspice "
                               f"{n * 1e12:.2f} ps, {e:+.3%}, past {g.name}")
    return out


def merged(corner: str, out: Path, root: Path = ROOT / "lib") -> Path:
    files = [Path(root) / corner / f"{c}.lib" for c in arcs.CELLS]
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        raise LapError(f"no Liberty files {missing}")
    out.mkdir(parents=True, exist_ok=True)
    return liberty.merge(files, out / f"sky130_fd_sc_hd__{corner}.lib")


def stage0_pin_caps(lib: Path, spec: dict) -> tuple[float, float]:
    """(rise, fall) capacitance [F] of stage 0's ring input in `lib`."""
    st = ro_spec.stages(spec)[0]
    p = liberty.read_cell(lib, st.cell.name).pins[st.pin]
    return p.rise_capacitance, p.fall_capacitance


def sta_lap(lib: Path, corner: str, rundir: Path, spef_path: Path | None = None,
            spec: dict | None = None, calculator: str = DELAY_CALC) -> StaLap:
    """OpenSTA's lap on `lib` (a merged library of the corner) and the
    corner's stage-net SPEF (the committed fixture unless given)."""
    spec = spec or ro_spec.load()
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    ring = spef.read(spef_path or rcx.fixture(corner), coupling="reject")
    lsp = rundir / "lap.spef"
    spef.write(lap_spef(ring, spec), lsp)
    verilog = rundir / "lap.v"
    verilog.write_text(design.verilog(spec, lap=True))
    tie = rcx.one_cell_lib(Kit().liberty(rcx.TIE_LIB_CORNER), rcx.TIE_CELL, rundir / "tie.lib")
    cr, cf = stage0_pin_caps(lib, spec)
    d, s, der = spec["design"], spec["sdc"], spec["derates"]
    script = rundir / "lap.tcl"
    script.write_text(render_sta(
        liberty=Path(lib).resolve(), tie_lib=tie.resolve(), verilog=verilog.resolve(),
        top=design.lap_top(spec), calculator=calculator, spef=lsp.resolve(),
        sleep_case=s["sleep_case"], sleep=d["enable_port"], out_load_pf=s["out_load_pf"],
        out=d["out_port"], lap_in=s["lap_in"], lap_out=s["lap_out"],
        pin_cap_rise_pf=f"{cr * 1e12:.7g}", pin_cap_fall_pf=f"{cf * 1e12:.7g}",
        derate_early=der["timing_derate_early"], derate_late=der["timing_derate_late"],
        slew_start_ns=f"{0.1:g}", iterations_max=s["slew_iterations_max"],
        converged_ns=s["slew_converged_ns"]))
    log = sta.run(script, rundir)
    its = [tuple(float(x) * 1e-9 for x in m.groups())
           for m in re.finditer(r"^agwire-iteration \d+ (\S+) (\S+) (\S+) (\S+)$", log, re.M)]
    m = re.search(r"^agwire-converged (\d) (\S+) (\S+)$", log, re.M)
    if not m or not its:
        raise LapError(f"OpenSTA on {script}: no iteration reported")
    pins = path_pins(spec)
    edges = {}
    for key, rising in (("rise", True), ("fall", False)):
        edges[key] = Edge(rising, *sta.path_times(log, f"agwire-path-{key}", pins, script))
    return StaLap(its, m.group(1) == "1", (float(m.group(2)) * 1e-9, float(m.group(3)) * 1e-9),
                  edges)


def render_sta(**fields) -> str:
    return render_file(STA_DIR / "lap.tcl", **fields)


# -- ngspice -------------------------------------------------------------------
RELTOL = 1e-4           # as the chain's (agwire.chain): delays to ~0.1 %
TMAX = 0.5e-12          # the chain's step: stage edges are tens of ps or more
TD = 50e-12
HALF = 4e-9             # each edge gets 4 ns for a lap of about 2 (checked, not assumed)


@dataclass
class Deck:
    text: str
    pins: dict[str, str]        # path pin (OpenSTA name) -> spice node


def _out_threshold(hdr, spec: dict) -> float:
    """The output threshold at lap_out [%]: one value, since the lap's end
    crosses it rising on one lap and falling on the other."""
    if hdr.output_threshold_pct_rise != hdr.output_threshold_pct_fall:
        raise LapError("the header's output thresholds differ by edge; the lap's meas "
                       "takes one")
    return hdr.output_threshold_pct_rise


def deck(kit: Kit, corner: str, lap: spef.Spef, subckts: dict[str, str], lib: Path,
         slew: tuple[float, float], drive: driver.Drive, raw: str, spec: dict,
         tmax: float = TMAX, reltol: float = RELTOL) -> Deck:
    """The open chain's deck: every instance of the lap's netlist but the tie
    cell (its output is a 0 V source), each stage net's R and C from `lap`."""
    cor = Corner.parse(corner)
    vdd = cor.voltage
    hdr = kit.header()
    d, s = spec["design"], spec["sdc"]
    insts = design.instances(design.verilog(spec, lap=True))
    nodes_in_spef = {n for net in lap.nets for a, b, _ in net.res for n in (a, b)}
    nodes_in_spef |= {n for net in lap.nets for n, _ in net.caps}

    def pin_node(inst: str, pin: str, net: str) -> str:
        return _node(f"{inst}:{pin}") if f"{inst}:{pin}" in nodes_in_spef else _node(net)

    cells, power = [], set()
    for inst, (cname, conns) in insts.items():
        if cname == rcx.TIE_CELL:
            continue
        c = arcs.cell(cname)
        sub = subckts[c.name]
        conn = netlist.connections(sub, c.ground)
        power |= set(c.power)
        for pin, net in conns.items():
            conn[pin] = pin_node(inst, pin, net)
        cells.append(netlist.instance(inst, sub, conn))
    st0 = ro_spec.stages(spec)[0]
    c0 = st0.cell
    conn = netlist.connections(subckts[c0.name], c0.ground)
    conn.update({st0.pin: _node(s["lap_out"]), c0.output: "cut_x",
                 **{p: _node(d["enable_port"]) for p, _ in c0.arc(st0.pin).side}})
    cells.append(netlist.instance("cut", subckts[c0.name], conn))
    # stage 0's own load in the ring: n0's wire and stage 1's pin (Liberty)
    n0 = next(n for n in lap.nets if n.name == st0.net)
    st1 = ro_spec.stages(spec)[1]
    p1 = liberty.read_cell(lib, st1.cell.name).pins[st1.pin]
    cut_load = n0.total_cap + (p1.rise_capacitance + p1.fall_capacitance) / 2
    ties = {net for _i, (cname, conns) in insts.items() if cname == rcx.TIE_CELL
            for net in conns.values() if net}
    sides = [f"Vsleep {_node(d['enable_port'])} 0 {vdd * s['sleep_case']:g}"]
    sides += [f"Vtie_{t} {_node(t)} 0 0" for t in sorted(ties) if t.endswith("lo")]
    if any(not t.endswith("lo") for t in ties):
        raise LapError(f"tie nets {sorted(ties)}: only LO ties are modelled")
    wires = []
    for net in lap.nets:
        wires.append(f"* net {net.name}: {len(net.res)} R, {net.total_cap * 1e15:.4g} fF")
        for i, (a, b, r) in enumerate(net.res):
            wires.append(f"R{net.name}_{i} {_node(a)} {_node(b)} {r:.6g}")
        for i, (n, c) in enumerate(net.caps):
            if c > 0:
                wires.append(f"C{net.name}_{i} {_node(n)} 0 {c:.6g}")
    loads = [f"Cout {_node(d['out_port'])} 0 {s['out_load_pf'] * 1e-12:.6g}",
             f"Ccut cut_x 0 {cut_load:.6g}"]
    pins = {}
    for p in path_pins(spec):
        if "/" in p:
            inst, pin = p.split("/")
            pins[p] = pin_node(inst, pin, insts[inst][1][pin])
        else:
            pins[p] = _node(p)
    text = render(
        "ro_lap.sp", corner=cor.name, models=kit.models, process=cor.process,
        temperature=f"{cor.temperature:g}", reltol=reltol,
        subckts="\n".join(v.strip() for v in subckts.values()),
        supplies="\n".join(f"V{p} {p} 0 {vdd}" for p in sorted(power)),
        sides="\n".join(sides), lap_in=_node(s["lap_in"]),
        pwl=driver.pwl_text(drive.points(slew[0], TD, TD + HALF, vdd, slew[1])),
        cells="\n".join(cells), wires="\n".join(wires), loads="\n".join(loads),
        tstep=f"{tmax:.6g}", tstop=f"{TD + 2 * HALF:.6g}", tmax=f"{tmax:.6g}", raw=raw,
        lap_out=_node(s["lap_out"]), t_rise=f"{TD / 2:.6g}", t_fall=f"{TD + HALF - TD / 2:.6g}",
        in_rise=f"{vdd * hdr.input_threshold_pct_rise / 100:.6g}",
        in_fall=f"{vdd * hdr.input_threshold_pct_fall / 100:.6g}",
        out_th=f"{vdd * _out_threshold(hdr, spec) / 100:.6g}",
        vectors=" ".join(f"v({n})" for n in dict.fromkeys(pins.values())))
    return Deck(text, pins)


def spice_lap(kit: Kit, corner: str, lib: Path, slew: tuple[float, float],
              spef_path: Path | None = None, spec: dict | None = None,
              subckts: dict[str, str] | None = None, workdir: Path | None = None,
              tmax: float = TMAX, reltol: float = RELTOL) -> dict[str, Edge]:
    """ngspice on the open chain, its input driven by `lib`'s own driver
    waveform at `slew` (rise, fall); {"rise": Edge, "fall": Edge} by the
    input's edge."""
    spec = spec or ro_spec.load()
    ring = spef.read(spef_path or rcx.fixture(corner), coupling="reject")
    lap = lap_spef(ring, spec)
    st0 = ro_spec.stages(spec)[0]
    drive = liberty.read_drive(lib, st0.cell.name)
    names = sorted({c for c, _ in design.instances(design.verilog(spec, lap=True)).values()
                    if c != rcx.TIE_CELL})
    subckts = subckts or {c: netlist.get(kit, c, "extracted") for c in names}
    hdr = kit.header()
    vdd = Corner.parse(corner).voltage
    with tempfile.TemporaryDirectory(prefix="agwire-lap-", dir=workdir) as tmp:
        rundir = Path(tmp)
        dk = deck(kit, corner, lap, subckts, lib, slew, drive, "lap.raw", spec, tmax, reltol)
        path = rundir / "lap.sp"
        path.write_text(dk.text)
        log = spice.run(path, rundir, ["lap.raw"], kit.combined)
        w = spice.read_raw(rundir / "lap.raw")
    m = re.search(r"^@@lap lap_rise=(\S+) lap_fall=(\S+)", log, re.M)
    if not m:
        raise LapError(f"{path}: the laps' meas printed nothing")
    meas = {"rise": float(m.group(1)), "fall": float(m.group(2))}
    t = w["time"]
    order = path_pins(spec)
    flips = {f"{st.inst}/{st.cell.output}" for st in ro_spec.stages(spec)
             if st.cell.arc(st.pin).inverting}
    out = {}
    for rising, t0, key in ((True, TD, "rise"), (False, TD + HALF, "fall")):
        what = f"{path.name} at {corner}, input {key}"
        arr, sl = {}, {}
        r = rising
        for pin in order:
            if pin in flips:
                r = not r
            v = w[f"v({dk.pins[pin]})"]
            measure.settled(v, t, t0 + HALF - 10e-12, vdd if r else 0.0, vdd, 0.02,
                            f"{what} {pin}")
            arr[pin], sl[pin] = _cross(t, v, vdd, r, hdr, t0 - TD / 2, f"{what} {pin}")
        out[key] = Edge(rising, arr, sl, meas[key])
    return out
