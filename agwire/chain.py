"""A three-stage chain of lpflow_clkinvkapwr_2 with RC stage nets: OpenSTA
against ngspice on the same circuit.

    in -> X1 -> n1 -> X2 -> n2 -> X3 -> out (port, with a load)

Each stage net is a line of met1 / via1 / met2 segments.  The nets are
written once as SPEF (tests/cases/chain3.spef); OpenSTA reads that file, and
the ngspice deck realises the very R and C elements read back from it, so both
tools see one circuit.  Wire R and C per micron come from the kit's Magic
technology file (nominal `ngspice` extraction style), see WIRE below.
"""
from __future__ import annotations

import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import arcs, driver, measure, netlist, spef, spice, sta
from .decks import render, render_file
from .kit import Corner, Kit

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
    `in`; 1: X2 driven directly at X2:A, X1 and n1 left out).  `slew` is the
    Liberty transition of the ramp, or (rising, falling) transitions."""
    cor = Corner.parse(corner)
    hdr = kit.header()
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
    t = w["time"]
    path = [p for p in PATH if p in nodes]
    out = {}
    for rising, t0, key in ((True, TD, "rise"), (False, TD + HALF, "fall")):
        what = f"{spef_path} chain deck, input {key}"
        arr, sl = {}, {}
        for k, pin in enumerate(path):
            v = w[f"v({nodes[pin]})"]
            # one inversion per cell passed (pins are listed A, then Y)
            inv = sum(1 for p in path[:k + 1] if p.endswith("/Y")) % 2
            r = rising != bool(inv)
            measure.settled(v, t, t0 + HALF - 10e-12, vdd if r else 0.0, vdd, 0.02,
                            f"{what} {pin}")
            arr[pin], sl[pin] = _cross(t, v, vdd, r, hdr, t0 - TD / 2, f"{what} {pin}")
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
    return tc, (tb - ta) * hdr.slew_derate_from_library


# -- OpenSTA ------------------------------------------------------------------

def sta_paths(liberty: Path, rundir: Path, spef_path: Path = SPEF, verilog: Path = VERILOG,
              slew: float = SLEW, load: float = LOAD, sdf_out: Path | None = None
              ) -> dict[str, Edge]:
    """OpenSTA's in->out paths for a rising and a falling input, per pin;
    writes SDF (to `sdf_out`, or beside the script)."""
    sdf_out = Path(sdf_out or Path(rundir) / f"{TOP}.sdf")
    return _sta(liberty, rundir, verilog, slew, load,
                annotate=f"read_spef {Path(spef_path).resolve()}",
                write=f'puts "agwire-sdf"\nwrite_sdf -digits 6 -no_timestamp -no_version '
                      f'{sdf_out.resolve()}')


def sta_paths_sdf(liberty: Path, sdf: Path, rundir: Path, verilog: Path = VERILOG,
                  slew: float = SLEW, load: float = LOAD) -> dict[str, Edge]:
    """The same paths in a fresh OpenSTA that reads the SDF instead of SPEF."""
    return _sta(liberty, rundir, verilog, slew, load,
                annotate=f"read_sdf {Path(sdf).resolve()}", write="")


def _sta(liberty, rundir, verilog, slew, load, annotate: str, write: str) -> dict[str, Edge]:
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    script = rundir / "chain.tcl"
    script.write_text(render_file(
        STA_DIR / "chain.tcl", liberty=Path(liberty).resolve(), verilog=Path(verilog).resolve(),
        top=TOP, slew_ns=f"{slew * 1e9:.6g}", load_pf=f"{load * 1e12:.6g}",
        annotate=annotate, write=write))
    return _paths(sta.run(script, rundir), script)


def _paths(log: str, script: Path) -> dict[str, Edge]:
    out = {}
    for key, rising in (("rise", True), ("fall", False)):
        rows = sta.path_section(log, f"agwire-path-{key}", script)
        arr = {r.pin: r.time * 1e-9 for r in rows}
        sl = {r.pin: r.slew * 1e-9 for r in rows}
        missing = [p for p in PATH if p not in arr]
        if missing:
            raise sta.StaError(f"OpenSTA report of {script} lacks pins {missing}")
        out[key] = Edge(rising, arr, sl)
    return out


# -- comparison -------------------------------------------------------------

def stages(e: Edge) -> list[tuple[str, float]]:
    """(label, delay s) per cell and per wire along the path."""
    path = [p for p in PATH[1:] if p in e.arrival]
    rows = []
    for a, b in zip(path, path[1:]):
        label = (f"cell {a.split('/')[0]}" if a.split("/")[0] == b.split("/")[0]
                 else f"wire {a}->{b}")
        rows.append((label, e.arrival[b] - e.arrival[a]))
    return rows


def _rel(p: Path) -> str:
    p = Path(p).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def report(liberty: Path, kit: Kit, workdir: Path | None = None) -> str:
    """reports/chain.md: OpenSTA against ngspice, whole path and per stage."""
    with tempfile.TemporaryDirectory(prefix="agwire-chain-sta-", dir=workdir) as tmp:
        s = sta_paths(liberty, Path(tmp))
    sub = netlist.get(kit, CELL, "extracted")
    n = simulate(kit, workdir=workdir, subckt=sub)
    fine = simulate(kit, workdir=workdir, subckt=sub, tmax=TMAX / 4, reltol=RELTOL / 10)
    nets = {k: build(v) for k, v in ((x.name, x) for x in NETS)}
    ps = lambda x: f"{x * 1e12:.2f}"
    out = [
        "# Three-stage chain: OpenSTA against ngspice",
        "",
        f"Made by `python -m agwire.chain {_rel(liberty)}`.  Cell {CELL}, corner {CORNER} "
        f"(tt models, 85 C, 1.60 V on KAPWR/VPWR/VPB), extracted (Magic, C-only) "
        f"netlist in ngspice; OpenSTA reads `{Path(liberty).name}`, "
        f"`tests/cases/chain3.v` and `tests/cases/chain3.spef`.",
        f"Input transition {SLEW * 1e12:g} ps (20-80 %, linear ramp in ngspice), "
        f"load {LOAD * 1e15:g} fF on `out`. Delays 50 %-50 %, in ps.",
        "",
        "Stage nets (met1/met2 at min width 0.14 um, R and C from the kit's Magic tech "
        "file, see agwire/chain.py):",
        "",
        "| net | route | R total (ohm) | C total (fF) |",
        "|---|---|---|---|",
    ]
    for x in NETS:
        rc = nets[x.name]
        route = " / ".join(f"{l} {g:g} um" if l != "via1" else "via1" for l, g in x.route)
        out.append(f"| {x.name} | {route} | {sum(r for _, _, r in rc.res):.1f} | "
                   f"{rc.total_cap * 1e15:.2f} |")
    out += ["", "## Path in -> out", "",
            "| input edge | OpenSTA | ngspice | STA - ngspice | (%) | ngspice, tmax/4 reltol/10 |",
            "|---|---|---|---|---|---|"]
    for k in ("rise", "fall"):
        a, b = s[k].delay, n[k].delay
        out.append(f"| {k} | {ps(a)} | {ps(b)} | {ps(a - b)} | {100 * (a / b - 1):+.2f} | "
                   f"{ps(fine[k].delay)} |")
    # X2 alone, driven by a linear ramp with the 20-80 % slew ngspice finds
    # at X2/A in the chain: separates the NLDM table from the input shape.
    x2 = simulate(kit, workdir=workdir, subckt=sub, first=1,
                  slew=(n["fall"].slew["X2/A"], n["rise"].slew["X2/A"]))
    x2d = {k: dict(stages(x2[k]))["cell X2"] for k in x2}
    for k in ("rise", "fall"):
        out += ["", f"## Per stage, input {k}", "",
                "| stage | OpenSTA | ngspice | (%) | slew at end OpenSTA | ngspice |",
                "|---|---|---|---|---|---|"]
        ends = PATH[2:]
        for (lab, a), (_, b), pin in zip(stages(s[k]), stages(n[k]), ends):
            out.append(f"| {lab} | {ps(a)} | {ps(b)} | {100 * (a / b - 1):+.1f} | "
                       f"{ps(s[k].slew[pin])} | {ps(n[k].slew[pin])} |")
    inv = {"rise": "fall", "fall": "rise"}

    def err(label):
        return [abs(100 * (dict(stages(s[k]))[label] / dict(stages(n[k]))[label] - 1))
                for k in ("rise", "fall")]

    out += ["", "## Where the per-stage error comes from", "",
            f"X1 is driven by a linear ramp: OpenSTA's X1 delay is within "
            f"{max(err('cell X1')):.1f} % of ngspice.  X2 and X3 are driven by real edges "
            f"of nearly the same 20-80 % slew and OpenSTA's delays are "
            f"{min(err('cell X2') + err('cell X3')):.1f} to "
            f"{max(err('cell X2') + err('cell X3')):.1f} % off.  The same X2, its RC load "
            f"and X3 driven in ngspice by a *linear* ramp with the slew ngspice measured "
            f"at X2/A:", "",
            "| chain input | X2/A edge | X2 in chain (real edge) | X2 from linear ramp | "
            "OpenSTA X2 |", "|---|---|---|---|---|"]
    for k in ("rise", "fall"):
        out.append(f"| {k} | {inv[k]} | {ps(dict(stages(n[k]))['cell X2'])} | "
                   f"{ps(x2d[inv[k]])} | {ps(dict(stages(s[k]))['cell X2'])} |")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    import sys
    print(report(Path(sys.argv[1] if len(sys.argv) > 1 else
                      ROOT / "lib" / f"sky130_fd_sc_hd__{CORNER}.lib"), Kit()), end="")
