"""A three-stage chain of lpflow_clkinvkapwr_2 with RC stage nets: OpenSTA
against ngspice on the same circuit.

    in -> X1 -> n1 -> X2 -> n2 -> X3 -> out (port, with a load)

Each stage net is a line of met1 / via1 / met2 segments.  The nets are
written once as SPEF (tests/cases/chain3.spef); OpenSTA reads that file, and
the ngspice deck realises the very R and C elements read back from it, so both
tools see one circuit.  Wire R and C per micron come from the kit's Magic
technology file (nominal `ngspice` extraction style), see WIRE below.

ngspice drives `in` with the input waveform of the library under test (its
normalized_driver_waveform) at SLEW; OpenSTA gets set_input_transition SLEW
and times with DELAY_CALC.
"""
from __future__ import annotations

import math
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import arcs, command, files, gates, liberty, spef, sta
from .char import driver, measure, netlist, spice
from .char.tables import pool
from .decks import render, render_file
from .char.kit import Corner, Kit

ROOT = Path(__file__).resolve().parent.parent
STA_DIR = ROOT / "sta"
CASES = ROOT / "tests" / "cases"

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
CORNER = "tt_085C_1v60"
TOP = "chain3"
VERILOG = CASES / "chain3.v"
SPEF = CASES / "chain3.spef"

# Operating point of the comparison: the input slew (Liberty transition,
# 20-80 %) and the load on the output port.  100 ps is a typical on-chip
# edge; 5 fF is about one fanout of a small gate plus its pin stub.
SLEW = 100e-12
LOAD = 5e-15

# -- wires ------------------------------------------------------------------
# From $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, style ngspice (nominal):
#   resist (allm1)/metal1 125 and (allm2)/metal2 125   [mohm/sq]
#   contact m2c 4500                                   [mohm per via1]
#   metal1: defaultareacap 25.78 [aF/um^2], defaultperimeter 40.57 [aF/um],
#           defaultsidewall 44 [aF/um at 0.25 um spacing]
#   metal2: 17.5, 37.76, sidewall 50 at 0.3 um.
# Minimum-width (0.14 um) wires with a neighbour on each side at the sidewall
# rule's reference spacing, the neighbours taken as quiet (grounded):
#   C/um = area*w + 2*perimeter + 2*sidewall.
_W = 0.14
WIRE = {
    "met1": (0.125 / _W, (25.78 * _W + 2 * 40.57 + 2 * 44.0) * 1e-18),  # ohm/um, F/um
    "met2": (0.125 / _W, (17.5 * _W + 2 * 37.76 + 2 * 50.0) * 1e-18),
}
VIA1_R = 4.5          # ohm, one via1 (m2c)
PIECE_UM = 5.0        # one pi section per 5 um: about 60 sections a net


@dataclass(frozen=True)
class Route:
    name: str
    driver: str                        # "X1:Y"
    sink: str                          # "X2:A", or a port name
    route: tuple[tuple[str, float], ...]  # (layer or "via1", length um)


NETS = (
    Route("n1", "X1:Y", "X2:A", (("met1", 12.0), ("via1", 0), ("met2", 64.0),
                               ("via1", 0), ("met1", 8.0))),
    Route("n2", "X2:Y", "X3:A", (("met1", 10.0), ("via1", 0), ("met2", 118.0),
                               ("via1", 0), ("met1", 14.0))),
    Route("out", "X3:Y", "out", (("met1", 6.0), ("via1", 0), ("met2", 40.0))),
)
# Cell instances: name -> (net on A, net on Y).  The input net `in` has no
# parasitics: the source drives X1:A directly.
STAGES = (("X1", "in", "n1"), ("X2", "n1", "n2"), ("X3", "n2", "out"))
PORTS = (("in", "I"), ("out", "O"))


class ChainError(RuntimeError):
    pass


def build(net: Route) -> spef.Net:
    """The net's RC line: pi sections of at most PIECE_UM, vias as bare R."""
    res, caps = [], {}
    k = 0
    node = net.driver
    caps[node] = 0.0
    pieces = []
    for layer, length in net.route:
        if layer == "via1":
            pieces.append((VIA1_R, 0.0))
            continue
        r_um, c_um = WIRE[layer]
        n = max(1, int(np.ceil(length / PIECE_UM)))
        pieces += [(r_um * length / n, c_um * length / n)] * n
    for i, (r, c) in enumerate(pieces):
        if i == len(pieces) - 1:
            nxt = net.sink
        else:
            k += 1
            nxt = f"{net.name}:{k}"
        res.append((node, nxt, r))
        caps[node] += c / 2
        caps[nxt] = caps.get(nxt, 0.0) + c / 2
        node = nxt
    sink = (spef.Conn(net.sink, "I", "I") if ":" in net.sink
            else spef.Conn(net.sink, "P", "O"))
    return spef.Net(net.name, sum(caps.values()), [spef.Conn(net.driver, "I", "O"), sink],
                    caps=list(caps.items()), res=res)


def write_spef(path: Path = SPEF) -> Path:
    """The chain's SPEF, written with agwire.spef (atomically: no half file)."""
    sp = spef.Spef(design=TOP, ports=dict(PORTS), nets=[build(n) for n in NETS])
    path = Path(path)
    tmp = path.with_name(path.name + ".tmp")
    spef.write(sp, tmp, date="0")
    tmp.replace(path)
    return path


def read_nets(path: Path) -> dict[str, spef.Net]:
    """The chain's stage nets from a SPEF; coupling capacitors are refused
    (the deck grounds nothing it was not told to)."""
    sp = spef.read(path, coupling="reject")
    nets = {n.name: n for n in sp.nets}
    missing = [n.name for n in NETS if n.name not in nets]
    if missing:
        raise ChainError(f"{path}: nets {missing} of the chain are missing")
    return nets


# -- ngspice ------------------------------------------------------------------
RELTOL = 1e-4
TMAX = 0.5e-12     # the smallest wire RC section is ~0.1 fs; the stage edges
                   # are tens of ps: 0.5 ps resolves them to well under 1 %
HALF = 1.5e-9      # each edge gets 1.5 ns to settle (checked, not assumed)
TD = 50e-12


def _node(name: str) -> str:
    return "w_" + re.sub(r"[^A-Za-z0-9_]", "_", name).lower()


def pin_nodes(nets: dict[str, spef.Net]) -> dict[str, str]:
    """STA pin name ("X2/A", "out") -> spice node, for every pin of the chain."""
    out = {"in": _node("in")}
    for inst, a, y in STAGES:
        out[f"{inst}/A"] = _node(f"{inst}:A") if a in nets else _node(a)
        out[f"{inst}/Y"] = _node(f"{inst}:Y") if y in nets else _node(y)
    out["out"] = _node("out")
    return out


def deck_text(kit: Kit, subckt: str, nets: dict[str, spef.Net], slew: float | tuple[float, float],
              load: float, raw: str, drive: driver.Drive, corner: str = CORNER, tmax: float = TMAX,
              reltol: float = RELTOL, first: int = 0) -> tuple[str, dict[str, str]]:
    """The chain deck from stage `first` on (0: the whole chain, driven at
    `in`; 1: X2 driven directly at X2:A, X1 and n1 left out), its input
    driven by `drive`'s edges.  `slew` is their Liberty transition, or
    (rising, falling) transitions."""
    cor = Corner.parse(corner)
    cellm = arcs.cell(CELL)
    vdd = cor.voltage
    nodes = pin_nodes(nets)
    kept = STAGES[first:]
    nodes = {p: n for p, n in nodes.items()
             if p == "out" or (p == "in" and first == 0)
             or p.split("/")[0] in {s[0] for s in kept}}
    inp = nodes[f"{kept[0][0]}/A"]
    supplies = "\n".join(f"V{p} {p} 0 {vdd}" for p in cellm.power)
    cells = []
    for inst, _a, _y in kept:
        conn = netlist.connections(subckt, cellm.ground)
        conn["A"], conn["Y"] = nodes[f"{inst}/A"], nodes[f"{inst}/Y"]
        cells.append(netlist.instance(inst, subckt, conn))
    wires = []
    for net in nets.values():
        if net.name not in {y for _i, _a, y in kept}:
            continue
        wires.append(f"* net {net.name}: {len(net.res)} R, "
                     f"{sum(c for _, c in net.caps) * 1e15:.4g} fF")
        for i, (a, b, r) in enumerate(net.res):
            wires.append(f"R{net.name}_{i} {_node(a)} {_node(b)} {r:.6g}")
        for i, (n, c) in enumerate(net.caps):
            if c > 0:
                wires.append(f"C{net.name}_{i} {_node(n)} 0 {c:.6g}")
    s_r, s_f = slew if isinstance(slew, tuple) else (slew, slew)
    tstop = TD + 2 * HALF
    text = render(
        "chain.sp", cell=CELL, corner=cor.name, models=kit.models, process=cor.process,
        temperature=f"{cor.temperature:g}", reltol=reltol, subckt=subckt.strip(),
        supplies=supplies, inp=inp,
        pwl=driver.pwl_text(drive.points(s_r, TD, TD + HALF, vdd, s_f)),
        cells="\n".join(cells), wires="\n".join(wires),
        load=f"Cload {nodes['out']} 0 {load:.6g}", tstep=f"{tmax:.6g}",
        tstop=f"{tstop:.6g}", tmax=f"{tmax:.6g}", raw=raw,
        vectors=" ".join(f"v({n})" for n in dict.fromkeys(nodes.values())))
    return text, nodes


# Pins along the path, in order; their 50 % crossings give per-stage delays.
PATH = ("in", "X1/A", "X1/Y", "X2/A", "X2/Y", "X3/A", "X3/Y", "out")


@dataclass
class Edge:
    """One input edge through the chain: arrival (s) and slew (s) per pin."""
    input_rising: bool
    arrival: dict[str, float]
    slew: dict[str, float]

    @property
    def delay(self) -> float:
        return self.arrival["out"] - self.arrival[next(iter(self.arrival))]


def simulate(kit: Kit, drive: driver.Drive, spef_path: Path = SPEF,
             slew: float | tuple[float, float] = SLEW,
             load: float = LOAD, workdir: Path | None = None, subckt: str | None = None,
             tmax: float = TMAX, reltol: float = RELTOL, first: int = 0) -> dict[str, Edge]:
    """ngspice on the chain; returns {"rise": Edge, "fall": Edge} by the edge
    of the driven input (`in`, or X2/A when first=1)."""
    nets = read_nets(spef_path)
    sub = subckt or netlist.get(kit, CELL, "extracted")
    hdr = kit.header()
    vdd = Corner.parse(CORNER).voltage
    with tempfile.TemporaryDirectory(prefix="agwire-chain-", dir=workdir) as tmp:
        rundir = Path(tmp)
        text, nodes = deck_text(kit, sub, nets, slew, load, "chain.raw", drive,
                                tmax=tmax, reltol=reltol, first=first)
        deck = rundir / "chain.sp"
        deck.write_text(text)
        spice.run(deck, rundir, ["chain.raw"], kit.combined)
        w = spice.read_raw(rundir / "chain.raw")
    return run_edges(w, nodes, hdr, vdd, f"{spef_path} chain deck")


def run_edges(w: dict[str, np.ndarray], nodes: dict[str, str], hdr, vdd: float,
              what: str) -> dict[str, Edge]:
    """{"rise": Edge, "fall": Edge} from the chain run's waveforms (`w`, as
    spice.read_raw gives them; `nodes` from deck_text): each pin's arrival
    and slew, each pin settled at its rail before the next edge.  A pin's
    vector missing from the run is an error naming it."""
    path = [p for p in PATH if p in nodes]
    missing = [k for k in ["time"] + [f"v({nodes[p]})" for p in path] if k not in w]
    if missing:
        raise ChainError(f"{what}: the run holds no {', '.join(missing)}")
    t = w["time"]
    out = {}
    for rising, t0, key in ((True, TD, "rise"), (False, TD + HALF, "fall")):
        where = f"{what}, input {key}"
        arr, sl = {}, {}
        for k, pin in enumerate(path):
            v = w[f"v({nodes[pin]})"]
            # one inversion per cell passed (pins are listed A, then Y)
            inv = sum(1 for p in path[:k + 1] if p.endswith("/Y")) % 2
            r = rising != bool(inv)
            measure.settled(v, t, t0 + HALF - 10e-12, vdd if r else 0.0, vdd, 0.02,
                            f"{where} {pin}")
            arr[pin], sl[pin] = _cross(t, v, vdd, r, hdr, t0 - TD / 2, f"{where} {pin}")
        out[key] = Edge(rising, arr, sl)
    return out


def _cross(t, v, vdd, rising, hdr, after, what):
    pct = hdr.output_threshold_pct_rise if rising else hdr.output_threshold_pct_fall
    lo = hdr.slew_lower_threshold_pct_rise if rising else hdr.slew_lower_threshold_pct_fall
    hi = hdr.slew_upper_threshold_pct_rise if rising else hdr.slew_upper_threshold_pct_fall
    tc = measure.crossing(t, v, vdd * pct / 100, rising, after, what)
    a, b = (lo, hi) if rising else (hi, lo)
    ta = measure.crossing(t, v, vdd * a / 100, rising, after, what)
    tb = measure.crossing(t, v, vdd * b / 100, rising, ta, what)
    return tc, (tb - ta) / hdr.slew_derate_from_library


# -- OpenSTA ------------------------------------------------------------------
# OpenSTA 3.1's calculators that time a wire's RC network (lumped_cap and unit
# do not); reports/chain.md compares them all.  prima and ccs_ceff need CCS
# output-current tables; on our NLDM tables they fall back to dmp_ceff_elmore
# (the same figures, measured).
CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima", "ccs_ceff")
# sta/chain.tcl's calculator, chosen by measurement on the driver library
# (reports/chain.md): arnoldi puts every stage's slew within 2.0 % of ngspice,
# cell delays within 1.6 %, the path within 0.55 %.  dmp_ceff_elmore
# (OpenSTA's default) and dmp_ceff_two_pole put X3/Y's slew 4.4-5.5 % low,
# past the 5 % bound (cell delays within 2.7 %, path 1.1 %): on the lightly
# resistive `out` net their driver-pin slew is ~3 % below the table's at the
# lumped load, where ngspice's is ~1.5 % above it and arnoldi's ~0.7 % above.
DELAY_CALC = "arnoldi"


def sta_paths(liberty: Path, rundir: Path, spef_path: Path = SPEF, verilog: Path = VERILOG,
              slew: float = SLEW, load: float = LOAD, sdf_out: Path | None = None,
              calculator: str = DELAY_CALC) -> dict[str, Edge]:
    """OpenSTA's in->out paths for a rising and a falling input, per pin;
    writes SDF (to `sdf_out`, or beside the script)."""
    sdf_out = Path(sdf_out or Path(rundir) / f"{TOP}.sdf")
    return _sta(liberty, rundir, verilog, slew, load, calculator,
                annotate=f"read_spef {Path(spef_path).resolve()}",
                write=f'puts "agwire-sdf"\nwrite_sdf -digits 6 -no_timestamp -no_version '
                      f'{sdf_out.resolve()}')


def sta_paths_sdf(liberty: Path, sdf: Path, rundir: Path, verilog: Path = VERILOG,
                  slew: float = SLEW, load: float = LOAD,
                  calculator: str = DELAY_CALC) -> dict[str, Edge]:
    """The same paths in a fresh OpenSTA that reads the SDF instead of SPEF."""
    return _sta(liberty, rundir, verilog, slew, load, calculator,
                annotate=f"read_sdf {Path(sdf).resolve()}", write="")


def _sta(liberty, rundir, verilog, slew, load, calculator, annotate: str,
         write: str) -> dict[str, Edge]:
    if calculator not in CALCULATORS:
        raise ChainError(f"delay calculator {calculator!r} is not one of {CALCULATORS}")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    script = rundir / "chain.tcl"
    script.write_text(render_file(
        STA_DIR / "chain.tcl", liberty=Path(liberty).resolve(), verilog=Path(verilog).resolve(),
        top=TOP, slew_ns=f"{slew * 1e9:.6g}", load_pf=f"{load * 1e12:.6g}",
        calculator=calculator, annotate=annotate, write=write))
    return _paths(sta.run(script, rundir), script)


def _paths(log: str, script: Path) -> dict[str, Edge]:
    out = {}
    for key, rising in (("rise", True), ("fall", False)):
        out[key] = Edge(rising, *sta.path_times(log, f"agwire-path-{key}", PATH, script))
    return out


# -- comparison -------------------------------------------------------------
# Each stage's output edge at its cell's output pin and at its net's far end.
ENDS = {inst: (f"{inst}/Y", PATH[PATH.index(f"{inst}/Y") + 1]) for inst, _a, _y in STAGES}


def stages(e: Edge) -> list[tuple[str, float]]:
    """(label, delay s) per cell and per wire along the path."""
    path = [p for p in PATH[1:] if p in e.arrival]
    rows = []
    for a, b in zip(path, path[1:]):
        label = (f"cell {a.split('/')[0]}" if a.split("/")[0] == b.split("/")[0]
                 else f"wire {a}->{b}")
        rows.append((label, e.arrival[b] - e.arrival[a]))
    return rows


def figures(e: Edge) -> dict[str, float]:
    """The figures held to the chain's gates (gates.CHAIN_*), for one input
    edge [s]: the path, each cell's delay, each stage's slew at its output pin
    and far end."""
    out = {"path": e.delay}
    for inst, _a, _y in STAGES:
        out[f"cell {inst}"] = e.arrival[f"{inst}/Y"] - e.arrival[f"{inst}/A"]
    for inst, pins in ENDS.items():
        for pin in pins:
            out[f"slew {pin}"] = e.slew[pin]
    return out


def worst_error(ours: dict, ref: dict, prefix: str = "") -> tuple[float, str, object]:
    """(ours / ref - 1, figure, key) of the largest |error| over the figures
    whose name starts with `prefix`; `ours` and `ref` map a key (an input
    edge) to figures().  Of equal |errors|, the greatest (name, key) wins; a
    NaN error is the worst wherever it is (Python's max keeps a NaN only
    where it comes first)."""
    got = [(abs(a / ref[k][name] - 1), name, k, a / ref[k][name] - 1)
           for k in ref for name, a in ours[k].items() if name.startswith(prefix)]
    _, name, k, v = max(got, key=lambda g: (math.isnan(g[0]), g))
    return v, name, k


def cell_error_range(ours: dict, ref: dict, insts) -> tuple[float, float]:
    """(least, greatest) |ours / ref - 1| [%] of the cell delays of `insts`
    over every key (input edge) of `ref`; both map a key to figures()."""
    e = [abs(ours[k][f"cell {i}"] / ref[k][f"cell {i}"] - 1) * 100 for k in ref for i in insts]
    return min(e), max(e)


def gate_of(figure: str) -> gates.Gate:
    """The gate a figure of figures() is held to, OpenSTA against ngspice:
    the path's, each cell's delay's, each stage's slew's."""
    g = {"path": gates.CHAIN_PATH, "cell": gates.CHAIN_STAGE_DELAY,
         "slew": gates.CHAIN_STAGE_SLEW}.get(figure.split()[0])
    if g is None:
        raise ChainError(f"chain figure {figure!r} has no gate")
    return g


def misses(a: dict[str, dict[str, float]], b: dict[str, dict[str, float]], gate=gate_of,
           names: tuple[str, str] = ("OpenSTA", "ngspice")) -> list[str]:
    """Every figure of every input edge of `a` ({edge: figures()}) whose
    a / b - 1 is past its gate, gate(figure), one line each naming the edge
    and the figure; each figure is judged on its own (a NaN passes no gate).
    A figure `b` lacks is an error."""
    out = []
    for edge, figs in a.items():
        for k, x in figs.items():
            if k not in b.get(edge, {}):
                raise ChainError(f"input {edge}, {k}: no {names[1]} figure to hold "
                                 f"{names[0]}'s against")
            y = b[edge][k]
            e = x / y - 1
            g = gate(k)
            if not g.passes(e):
                out.append(f"input {edge}, {k}: {names[0]} {x * 1e12:.2f} ps, {names[1]} "
                           f"{y * 1e12:.2f} ps, {e:+.3%}, past {g.name}")
    return out


def drive_of(liberty_path: Path) -> driver.Drive:
    """The input edges the library under test was made with (its
    normalized_driver_waveform for CELL): what drives the chain in ngspice."""
    return liberty.read_drive(liberty_path, CELL)


def merged(root: Path, out: Path) -> Path:
    """The committed per-cell files of `root`/CORNER as one library (as `make lib`
    merges them); a missing file is an error naming it."""
    files = [Path(root) / CORNER / f"{c}.lib" for c in arcs.CELLS]
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        raise ChainError(f"no Liberty files {missing}")
    Path(out).mkdir(parents=True, exist_ok=True)
    return liberty.merge(files, Path(out) / f"sky130_fd_sc_hd__{CORNER}.lib")


def _rel(p: Path) -> str:
    p = Path(p).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def _pct(a: float, b: float) -> str:
    return f"{100 * (a / b - 1):+.2f}"


def report(driver_lib: Path, ramp_lib: Path, kit: Kit, workdir: Path | None = None,
           made_by: str = "python -m agwire.chain") -> str:
    """reports/chain.md: OpenSTA against ngspice on the ramp library and the
    driver library, each with ngspice driven by that library's own waveform;
    path and per stage; the delay calculators compared."""
    libs = {"ramp": Path(ramp_lib), "driver": Path(driver_lib)}
    drives = {k: drive_of(v) for k, v in libs.items()}
    for k, d in drives.items():
        if d.kind != k:
            raise ChainError(f"{libs[k]}: its waveform is a {d.kind}, given as the {k} library")
    sub = netlist.get(kit, CELL, "extracted")
    sim = lambda **kw: (lambda: simulate(kit, workdir=workdir, subckt=sub, **kw))
    n, fine = {}, {}
    n["ramp"], n["driver"], fine["ramp"], fine["driver"] = pool([
        sim(drive=drives["ramp"]), sim(drive=drives["driver"]),
        sim(drive=drives["ramp"], tmax=TMAX / 4, reltol=RELTOL / 10),
        sim(drive=drives["driver"], tmax=TMAX / 4, reltol=RELTOL / 10)])
    # X2 alone (its RC load and X3 kept), driven at X2/A by each waveform at
    # the slew ngspice finds at X2/A in each library's chain run: which edge
    # each library's tables hold.  X2/A rises on the chain's falling input.
    x2_slew = {lib: (n[lib]["fall"].slew["X2/A"], n[lib]["rise"].slew["X2/A"]) for lib in libs}
    keys = [(lib, wave) for lib in libs for wave in libs]
    x2 = dict(zip(keys, pool([sim(drive=drives[wave], first=1, slew=x2_slew[lib])
                              for lib, wave in keys])))
    s = {}
    with tempfile.TemporaryDirectory(prefix="agwire-chain-sta-", dir=workdir) as tmp:
        for lib, path in libs.items():
            for calc in CALCULATORS:
                s[lib, calc] = sta_paths(path, Path(tmp) / f"{lib}-{calc}", calculator=calc)
    edges = ("rise", "fall")
    ps = lambda x: f"{x * 1e12:.2f}"
    nets = {x.name: build(x) for x in NETS}
    out = [
        "# Three-stage chain: OpenSTA against ngspice",
        "",
        f"Made by `{made_by}` (libraries: the committed lib/{CORNER}/ and "
        f"lib/ramp/{CORNER}/, merged, unless given).  Cell {CELL}, corner {CORNER} "
        f"(tt models, 85 C, 1.60 V on KAPWR/VPWR/VPB), extracted (Magic, C-only) netlist in "
        f"ngspice; OpenSTA reads the library, `tests/cases/chain3.v` and "
        f"`tests/cases/chain3.spef`, delay calculator `{DELAY_CALC}` unless said.",
        f"Two libraries: *ramp* (tables made with a linear input ramp) and *driver* (made "
        f"with a real inverter's edge, written as its normalized_driver_waveform).  Each is "
        f"checked against ngspice driving the chain's input with that library's own "
        f"waveform at {SLEW * 1e12:g} ps (20-80 %), the set_input_transition; load "
        f"{LOAD * 1e15:g} fF on `out`.  Delays 50 %-50 %, slews 20-80 %, in ps; (%) is "
        f"OpenSTA / ngspice - 1.  Bounds (agwire/gates.py): cell delay "
        f"{gates.CHAIN_STAGE_DELAY.hi:.0%}, stage slew {gates.CHAIN_STAGE_SLEW.hi:.0%}, "
        f"path {gates.CHAIN_PATH.hi:.0%}.",
        "",
        "| net | route | R total (ohm) | C total (fF) |",
        "|---|---|---|---|",
    ]
    for x in NETS:
        rc = nets[x.name]
        route = " / ".join(f"{l} {g:g} um" if l != "via1" else "via1" for l, g in x.route)
        out.append(f"| {x.name} | {route} | {sum(r for _, _, r in rc.res):.1f} | "
                   f"{rc.total_cap * 1e15:.2f} |")
    head = ("| input | {w} | ngspice, ramp in | OpenSTA, ramp lib | (%) | "
            "ngspice, driver in | OpenSTA, driver lib | (%) |")
    sep = "|---|---|---|---|---|---|---|---|"

    def row(k, label, get):
        cells = []
        for lib in ("ramp", "driver"):
            a, b = get(s[lib, DELAY_CALC][k]), get(n[lib][k])
            cells += [ps(b), ps(a), _pct(a, b)]
        return f"| {k} | {label} | " + " | ".join(cells) + " |"

    out += ["", "## Path in -> out", "", head.format(w="path"), sep]
    out += [row(k, "in -> out", lambda e: e.delay) for k in edges]
    figs = lambda runs: {k: figures(runs[k]) for k in edges}  # noqa: E731
    conv = abs(worst_error({(lib, k): f for lib in fine for k, f in figs(fine[lib]).items()},
                           {(lib, k): f for lib in fine for k, f in figs(n[lib]).items()})[0])
    out += ["", f"ngspice at tmax/4 and reltol/10 moves no path, cell delay or slew by more "
                f"than {100 * conv:.1g} %."]
    out += ["", "## Per stage: delay", "", head.format(w="stage"), sep]
    for k in edges:
        for label, _ in stages(n["driver"][k]):
            out.append(row(k, label, lambda e, label=label: dict(stages(e))[label]))
    out += ["", "## Per stage: output slew (cell output pin, and the net's far end)", "",
            head.format(w="pin"), sep]
    for k in edges:
        for inst, pins in ENDS.items():
            for pin in pins:
                out.append(row(k, pin, lambda e, pin=pin: e.slew[pin]))

    inv = {"rise": "fall", "fall": "rise"}
    err = lambda lib, insts: cell_error_range(figs(s[lib, DELAY_CALC]), figs(n[lib]), insts)
    cell = lambda e, inst="X2": dict(stages(e))[f"cell {inst}"]
    out += ["", "## Where the per-stage error came from", "",
            f"With the ramp library, X1 (driven by the ramp the tables were made with) is "
            f"within {err('ramp', ['X1'])[1]:.1f} % of ngspice, but X2 and X3, driven by "
            f"real edges of nearly the same 20-80 % slew, are "
            f"{err('ramp', ['X2', 'X3'])[0]:.1f} to {err('ramp', ['X2', 'X3'])[1]:.1f} % "
            f"off.  X2 alone in ngspice (its RC load and X3 kept), driven at X2/A by a linear "
            f"ramp and by the driver waveform, each at the slew ngspice measures at X2/A in "
            f"that library's chain: the ramp gives the ramp library's delay, the driver "
            f"waveform the real edge's.  A real edge's slow approach to the rail, outside "
            f"the 20-80 % that the slew states, delays the cell; the driver library's tables "
            f"hold it, and every cell is within {err('driver', ['X1', 'X2', 'X3'])[1]:.1f} %.",
            "", "| library | chain input | X2/A edge | X2/A slew | X2 in chain | X2 alone, ramp "
            "| X2 alone, driver waveform | OpenSTA X2 |", "|---|---|---|---|---|---|---|---|"]
    for lib in libs:
        for k in edges:
            e = inv[k]
            out.append(f"| {lib} | {k} | {e} | {ps(n[lib][k].slew['X2/A'])} | "
                       f"{ps(cell(n[lib][k]))} | {ps(cell(x2[lib, 'ramp'][e]))} | "
                       f"{ps(cell(x2[lib, 'driver'][e]))} | {ps(cell(s[lib, DELAY_CALC][k]))} |")
    # -- the delay calculators
    same = [c for c in CALCULATORS if c != "dmp_ceff_elmore"
            and all(s[lib, c][k].arrival == s[lib, "dmp_ceff_elmore"][k].arrival
                    and s[lib, c][k].slew == s[lib, "dmp_ceff_elmore"][k].slew
                    for lib in libs for k in edges)]
    shown = [c for c in CALCULATORS if c not in same]

    def worst(lib, calc, prefix):
        v, name, k = worst_error(figs(s[lib, calc]), figs(n[lib]), prefix)
        return f"{100 * v:+.2f} ({name.split()[1]}, {k})"

    out += ["", "## Delay calculator", "",
            f"OpenSTA's calculators that time the RC nets, on both libraries (sta/chain.tcl "
            f"`set_delay_calculator`; the choice, `{DELAY_CALC}`, is DELAY_CALC in "
            f"agwire/chain.py).  "
            + (f"{', '.join(f'`{c}`' for c in same)} gave `dmp_ceff_elmore`'s figures to the "
               f"last printed digit: they need CCS output-current tables, which ours (NLDM) "
               f"do not have, and then fall back to it." if same else ""),
            "", "| library | calculator | path rise (%) | path fall (%) | worst cell delay (%) "
            "| worst slew (%) |", "|---|---|---|---|---|---|"]
    for lib in libs:
        for c in shown:
            out.append(f"| {lib} | {c} | {_pct(s[lib, c]['rise'].delay, n[lib]['rise'].delay)} "
                       f"| {_pct(s[lib, c]['fall'].delay, n[lib]['fall'].delay)} | "
                       f"{worst(lib, c, 'cell')} | {worst(lib, c, 'slew')} |")
    out += ["", "Driver library, per figure (%):", "",
            "| input | figure | ngspice (ps) | " + " | ".join(shown) + " |",
            "|---|---|---|" + "---|" * len(shown)]
    for k in edges:
        ref = figures(n["driver"][k])
        got = {c: figures(s["driver", c][k]) for c in shown}
        for name, b in ref.items():
            out.append(f"| {k} | {name} | {ps(b)} | "
                       + " | ".join(_pct(got[c][name], b) for c in shown) + " |")
    return "\n".join(out) + "\n"


def main(argv: list[str]) -> Path:
    """python -m agwire.chain [DRIVER_LIB] [RAMP_LIB]: writes reports/chain.md.
    Without arguments, the committed per-cell files, merged."""
    if len(argv) > 2:
        raise ValueError("usage: python -m agwire.chain [DRIVER_LIB] [RAMP_LIB]")
    given = [Path(p) for p in argv]
    for p in given:
        if not p.is_file():
            raise FileNotFoundError(f"{p}: no such Liberty file")
        # read whole before any simulation: a bad file is refused here
        liberty.read_cell(p, CELL)
        drive_of(p)
    with tempfile.TemporaryDirectory(prefix="agwire-chain-libs-") as tmp:
        defaults = [lambda: merged(ROOT / "lib", Path(tmp) / "driver"),
                    lambda: merged(ROOT / "lib" / "ramp", Path(tmp) / "ramp")]
        libs = given + [f() for f in defaults[len(given):]]
        text = report(libs[0], libs[1], Kit(),
                      made_by=" ".join(["python -m agwire.chain"] + [_rel(p) for p in given]))
    return files.write_text(ROOT / "reports" / "chain.md", text)


def _main(argv: list[str]) -> int:
    print(main(argv))
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(command.run(_main, None, "agwire.chain"))
