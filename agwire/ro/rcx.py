"""OpenRCX extraction of the ring's stage nets, one SPEF per PVT corner.

OpenRCX runs once per RC corner (`ro_rcx.tcl`) with the kit's rules file
rules.openrcx.sky130A.<rc>.calibre, -max_res 0 and -no_merge_via_res: every
wire shape and every via is its own resistor, and the deck lists each one's
layer (the dbRSeg's wire shape: a routing layer, or a via's cut layer).
Via cuts get the kit's nominal resistance (parameters_res_<rc>.spice).

Resistance temperature.  The rules file's met1-met5 R is the tech LEF sheet
resistance over the kit model's electrical width (met1: 0.125 ohm/sq /
(0.14 - 0.039) um = 1.2376 ohm/um, as in the file); it names no temperature.
Its sheet values (li1 12.2, met1/2 0.125, met3/4 0.047, met5 0.0285) are
the kit's rsh at tref 30 C (12.3, 0.124, 0.046, 0.0275) to the rounding of
the published table: read as a temperature offset they would mean -13 to
+10 C depending on the layer, i.e. no common temperature but rounding.  So
OpenRCX's R is taken as R(30 C), like the via values, and each resistor is
scaled by its layer's 1 + tc1*dT + tc2*dT^2 to the corner's rc_temperature.

Coupling caps are grounded at the node of the net whose *D_NET lists them
(Miller factor 1, as agwire.spef reads them), so each file holds the seven
stage nets and nothing else; total capacitance excludes pin caps (OpenSTA
adds the Liberty pin caps).

`python -m agwire.ro.rcx OUT_DIR [BUILD]` writes the per-corner files.
"""
from __future__ import annotations

import functools
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from agwire import command, spef
from agwire.decks import render
from agwire.char.kit import Kit, cell_span
from . import design, kit_res, lengths, signoff
from . import spec as ro_spec

# Values in OpenRCX's SPEF carry 6 significant digits; the layer list prints
# the database's float: they agree within that rounding.
_SPEF_REL = 1e-5
DATE = "agwire"          # fixed *DATE: the files regenerate byte for byte
# The tie cell is not ours: its timing-free Liberty comes from the kit.
TIE_CELL = "sky130_fd_sc_hd__conb_1"
TIE_LIB_CORNER = "tt_025C_1v80"


class RcxError(RuntimeError):
    pass


@dataclass(frozen=True)
class Raw:
    """One OpenRCX run: its SPEF of the stage nets and each resistor's layer."""
    spef: spef.Spef
    layers: dict[str, dict[frozenset, str]]     # net -> {node pair: layer}


def _key(odb: Path) -> tuple:
    st = odb.stat()
    return (str(odb.resolve()), st.st_mtime_ns, st.st_size)


@functools.lru_cache(maxsize=8)
def _raw(odb_key: tuple, rc: str, nets: tuple[str, ...]) -> Raw:
    odb = Path(odb_key[0])
    kit = Kit()
    vias = kit_res.via_ohms(rc, kit)
    with tempfile.TemporaryDirectory(prefix="agwire-rcx-") as tmp:
        tmp = Path(tmp)
        script = tmp / "rcx.tcl"
        script.write_text(render(
            "ro_rcx.tcl", odb=odb, rc=rc, rules=kit_res.rules_file(rc, kit),
            via_ohms=" ".join(f"{k} {v!r}" for k, v in vias.items()),
            nets=" ".join(nets), spef=tmp / "rcx.spef", layers=tmp / "layers.txt"))
        p = signoff.openroad(script, tmp)
        if p.returncode or "agwire-rcx-done" not in p.stdout:
            raise RcxError(f"{odb}: OpenRCX failed (exit {p.returncode}): "
                           f"{lengths.why(p.stdout)}")
        sp = spef.read(tmp / "rcx.spef")
        layers: dict[str, dict[frozenset, str]] = {}
        values: dict[str, dict[frozenset, float]] = {}
        for ln in (tmp / "layers.txt").read_text().splitlines():
            _, net, a, b, lay, r = ln.split()
            layers.setdefault(net, {})[frozenset((a, b))] = lay
            values.setdefault(net, {})[frozenset((a, b))] = float(r)
    for net in sp.nets:
        for a, b, r in net.res:
            k = frozenset((a, b))
            got = values.get(net.name, {}).get(k)
            if got is None or abs(got - r) > _SPEF_REL * max(abs(r), 1e-3):
                raise RcxError(f"{odb}: net {net.name}: SPEF resistor {a} {b} {r} ohm has "
                               f"no matching rseg in the layer list (got {got})")
    missing = set(nets) - {n.name for n in sp.nets}
    if missing:
        raise RcxError(f"{odb}: OpenRCX wrote no *D_NET for {sorted(missing)}")
    return Raw(sp, layers)


def raw(lay, rc: str, nets: list[str]) -> Raw:
    """OpenRCX's own SPEF (R as extracted) and the layer of each resistor."""
    return _raw(_key(lay.odb), rc, tuple(nets))


def corner_of(spec: dict, name: str) -> dict:
    for c in ro_spec.corners(spec):
        if c["name"] == name:
            return c
    raise RcxError(f"{ro_spec.path()}: no corner {name!r} (has "
                   f"{[c['name'] for c in ro_spec.corners(spec)]})")


def extract(lay, corner: str, spec: dict | None = None) -> spef.Spef:
    """The stage nets at PVT corner `corner`: R scaled to its rc_temperature,
    coupling caps grounded."""
    spec = spec or ro_spec.load()
    c = corner_of(spec, corner)
    nets = [st.net for st in ro_spec.stages(spec)]
    r = raw(lay, c["rc"], nets)
    tcs = kit_res.tempcos()
    temp = float(c["rc_temperature"])
    out = spef.Spef(design=spec["design"]["top"])
    for name in nets:
        src = r.spef.net(name)
        caps: dict[str, float] = {}
        for node, cap in src.caps:
            caps[node] = caps.get(node, 0.0) + cap
        for node, _other, cap in src.couplings:
            caps[node] = caps.get(node, 0.0) + cap
        res = []
        for a, b, ohm in src.res:
            layer = r.layers[name][frozenset((a, b))]
            if layer not in tcs:
                raise RcxError(f"{lay.odb}: net {name}: resistor {a} {b} is on layer "
                               f"{layer!r}, which has no kit resistor model")
            res.append((a, b, ohm * tcs[layer].factor(temp)))
        out.nets.append(spef.Net(name, sum(caps.values()), list(src.conns),
                                 list(caps.items()), [], res))
    return out


def header(corner: dict) -> tuple[str, ...]:
    """*DESIGN_FLOW strings: the standard ones, then the corner's facts."""
    return ("EXTERNAL_LOADS", "EXTERNAL_SLEWS", "MISSING_NETS", "PIN_CAP NONE",
            f"PVT_CORNER {corner['name']}", f"RC_CORNER {corner['rc']}",
            f"RC_TEMPERATURE {corner['rc_temperature']:g}")


def file_name(corner: str, spec: dict) -> str:
    return f"{spec['design']['top']}_{corner}.spef"


FIXTURES = ro_spec.REPO / "tests" / "cases" / "ro"


def fixture(corner: str, spec: dict | None = None) -> Path:
    """The committed extraction of the ring's stage nets at `corner`."""
    return FIXTURES / file_name(corner, spec or ro_spec.load())


def write_all(lay, out_dir: Path, spec: dict | None = None) -> list[Path]:
    """One SPEF per corner of the spec in `out_dir`; all are made before any
    is written, so a failure leaves no partial set."""
    spec = spec or ro_spec.load()
    out_dir = Path(out_dir)
    made = [(c, extract(lay, c["name"], spec)) for c in ro_spec.corners(spec)]
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for c, sp in made:
        p = out_dir / file_name(c["name"], spec)
        spef.write(sp, p, date=DATE, design_flow=header(c))
        paths.append(p)
    return paths


@dataclass(frozen=True)
class NetRC:
    r_path: float     # ohm, driver pin to the sink furthest in resistance
    r_sum: float      # ohm, every resistor of the net
    c_total: float    # F, wire only (pin caps excluded)


def net_rc(net: spef.Net) -> NetRC:
    adj: dict[str, list[tuple[str, float]]] = {}
    for a, b, r in net.res:
        adj.setdefault(a, []).append((b, r))
        adj.setdefault(b, []).append((a, r))
    drv = net.driver().name
    dist, todo = {drv: 0.0}, [drv]
    while todo:                         # a tree: one path to every node
        n = todo.pop()
        for m, r in adj.get(n, []):
            if m not in dist:
                dist[m] = dist[n] + r
                todo.append(m)
    sinks = [c.name for c in net.sinks()]
    if any(s not in dist for s in sinks):
        raise RcxError(f"{net.where}: net {net.name}: a sink is not reached by the resistors")
    return NetRC(max(dist[s] for s in sinks), sum(r for *_, r in net.res), net.total_cap)


def one_cell_lib(src: Path, cell: str, out: Path) -> Path:
    """`src`'s header with only `cell` (the kit's tie cell: reading the whole
    kit library beside ours makes OpenSTA compare the two lpflow cell sets)."""
    text = Path(src).read_text()
    first = re.search(r'^\s*cell\s*\(', text, re.M)
    span = cell_span(text, cell)
    if not first or span is None:
        raise RcxError(f"{src}: no closed cell {cell}")
    # renamed: our merged library of the same corner has the kit's name
    head = re.sub(r'^library\s*\(\s*"?([^")]*)"?\s*\)', r'library ("\1_tie_only")',
                  text[:first.start()], count=1, flags=re.M)
    out = Path(out)
    out.write_text(head + text[span[0]:span[1]] + "\n}\n")
    return out


def sta_read(spef_path: Path, lib: Path, rundir: Path, spec: dict | None = None) -> str:
    """OpenSTA reads `spef_path` against the ring netlist with our merged
    Liberty `lib` (and the kit's tie cell); its log.  agwire.sta.run raises
    on any warning or error line."""
    from agwire import sta
    spec = spec or ro_spec.load()
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    tie = one_cell_lib(Kit().liberty(TIE_LIB_CORNER), TIE_CELL, rundir / "tie.lib")
    script = rundir / "read_ro_spef.tcl"
    script.write_text(render(
        "ro_rcx_sta.tcl", lib=lib, kit_lib=tie, verilog=design.netlist_path(spec),
        top=spec["design"]["top"], spef=Path(spef_path).resolve(),
        nets=" ".join(st.net for st in ro_spec.stages(spec))))
    return sta.run(script, rundir)


def _main(argv: list[str]) -> int:
    """OUT_DIR [BUILD]: the layout in BUILD as it is, else the flow's (made
    or reused by flow.run)."""
    if len(argv) not in (1, 2):
        raise ValueError("usage: python -m agwire.ro.rcx OUT_DIR [BUILD]")
    from . import flow
    lay = flow.Layout(Path(argv[1])) if len(argv) == 2 else flow.run()
    if not lay.odb.is_file():
        raise RcxError(f"{lay.odb}: no routed database")
    for p in write_all(lay, Path(argv[0])):
        print(p)
    return 0


def main(argv: list[str] | None = None) -> int:
    return command.run(_main, argv, "agwire.ro.rcx")


if __name__ == "__main__":
    sys.exit(main())
