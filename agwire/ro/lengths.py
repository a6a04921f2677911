"""Routed length of the ring's stage nets, from the routed database.

`ro_rcx_wires.tcl` (OpenROAD) lists each net's wire segments, vias and pin
shapes.  Here they become a graph: points on one layer joined by segments
(split wherever another point of the net lies on them), a via joining two
layers at one point.  Each pin is attached to its nearest wire point on the
pin's own layer, and the routed length is the shortest path along the wire
(Dijkstra) from the driver's point to the farthest sink's.  Lengths are
along segment centre lines, vias count zero.
"""
from __future__ import annotations

import heapq
import math
import re
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from agwire.decks import render
from . import signoff, spec as ro_spec

# A pin further than this from every wire point of its net is not reached by
# the route (a via lands on the pin shape: distance 0 on a good layout).
ATTACH_MAX_UM = 0.5


class LengthError(RuntimeError):
    pass


def why(log: str) -> str:
    """One line of a tool's log that says what went wrong: its first line
    naming an error, else its last line."""
    lines = [ln.strip() for ln in log.splitlines() if ln.strip()]
    bad = [ln for ln in lines if re.search(r"error", ln, re.I)]
    return (bad or lines or ["(no output)"])[0 if bad else -1]


@dataclass
class NetWires:
    name: str
    segs: list[tuple[str, int, int, int, int]] = field(default_factory=list)
    vias: list[tuple[int, int, str, str]] = field(default_factory=list)
    # pin -> (io type, [(layer, xl, yl, xh, yh)])
    pins: dict[str, tuple[str, list[tuple[str, int, int, int, int]]]] = field(default_factory=dict)


@dataclass(frozen=True)
class Length:
    routed_um: float      # driver pin to the farthest sink, along the wire
    total_um: float       # every segment of the net
    farthest: str         # that sink
    attach_um: float      # the largest pin-to-wire distance


KINDS = ("DBU", "SEG", "VIA", "PIN")


def parse(text: str, where: str) -> tuple[float, dict[str, NetWires]]:
    """(database units per um, {net: NetWires}) from ro_rcx_wires.tcl's
    listing.  Every line is one of KINDS, and the last is END: a line not
    understood, or a listing cut short, is an error naming the file and line."""
    dbu, nets, ended = None, {}, False
    for k, ln in enumerate(text.splitlines(), 1):
        f = ln.split()
        if ended:
            raise LengthError(f"{where}:{k}: line after END {ln!r}")
        if f == ["END"]:
            ended = True
            continue
        if not f or f[0] not in KINDS:
            raise LengthError(f"{where}:{k}: not a line of the wire listing {ln!r}")
        try:
            if f[0] == "DBU":
                if len(f) != 2:
                    raise ValueError
                dbu = float(f[1])
                continue
            if len(f) != {"SEG": 7, "VIA": 6, "PIN": 9}[f[0]]:
                raise ValueError
            net = nets.setdefault(f[1], NetWires(f[1]))
            if f[0] == "SEG":
                net.segs.append((f[2], *map(int, f[3:7])))
            elif f[0] == "VIA":
                net.vias.append((int(f[2]), int(f[3]), f[4], f[5]))
            else:
                io, shapes = net.pins.setdefault(f[2], (f[3], []))
                shapes.append((f[4], *map(int, f[5:9])))
        except ValueError:
            raise LengthError(f"{where}:{k}: malformed line {ln!r}") from None
    if not ended:
        raise LengthError(f"{where}: no END line (the listing was cut short)")
    if not dbu or not math.isfinite(dbu) or dbu <= 0:
        raise LengthError(f"{where}: no DBU line")
    return dbu, nets


def _on(p, a, b) -> bool:
    """Point p on the closed segment a-b (integer coordinates)."""
    cross = (b[0] - a[0]) * (p[1] - a[1]) - (b[1] - a[1]) * (p[0] - a[0])
    return cross == 0 and min(a[0], b[0]) <= p[0] <= max(a[0], b[0]) \
        and min(a[1], b[1]) <= p[1] <= max(a[1], b[1])


def _dist(a, b) -> float:
    return ((a[0] - b[0]) ** 2 + (a[1] - b[1]) ** 2) ** 0.5


def _graph(w: NetWires) -> dict:
    nodes = {(l, x1, y1) for l, x1, y1, *_ in w.segs} | \
            {(l, x2, y2) for l, _, _, x2, y2 in w.segs}
    for x, y, bot, top in w.vias:
        nodes |= {(bot, x, y), (top, x, y)}
    adj: dict = {n: [] for n in nodes}
    for l, x1, y1, x2, y2 in w.segs:
        a, b = (x1, y1), (x2, y2)
        # every point of this layer on the segment splits it
        pts = sorted({(x, y) for (ll, x, y) in nodes if ll == l and _on((x, y), a, b)},
                     key=lambda p: _dist(p, a))
        for p, q in zip(pts, pts[1:]):
            adj[(l, *p)].append(((l, *q), _dist(p, q)))
            adj[(l, *q)].append(((l, *p), _dist(p, q)))
    for x, y, bot, top in w.vias:
        adj[(bot, x, y)].append(((top, x, y), 0.0))
        adj[(top, x, y)].append(((bot, x, y), 0.0))
    return adj


def _attach(adj: dict, shapes) -> tuple[tuple, float]:
    """The wire point nearest to a pin's shapes, on a pin layer if any."""
    layers = {s[0] for s in shapes}
    cand = [n for n in adj if n[0] in layers] or list(adj)

    def gap(n):
        best = float("inf")
        for _, xl, yl, xh, yh in shapes:
            dx = max(xl - n[1], 0, n[1] - xh)
            dy = max(yl - n[2], 0, n[2] - yh)
            best = min(best, (dx * dx + dy * dy) ** 0.5)
        return best
    n = min(cand, key=lambda n: (gap(n), n))
    return n, gap(n)


def measure(w: NetWires, dbu: float, where: str = "") -> Length:
    if not w.segs and not w.vias:
        raise LengthError(f"{where}: net {w.name} has no routed wire")
    adj = _graph(w)
    drivers = [p for p, (io, _) in w.pins.items() if io == "OUTPUT"]
    if len(drivers) != 1:
        raise LengthError(f"{where}: net {w.name} has {len(drivers)} driver pins "
                          f"(OUTPUT): {drivers}")
    src, gap_max = _attach(adj, w.pins[drivers[0]][1])
    dist = {src: 0.0}
    heap = [(0.0, src)]
    while heap:
        d, n = heapq.heappop(heap)
        if d > dist[n]:
            continue
        for m, w_ in adj[n]:
            if d + w_ < dist.get(m, float("inf")):
                dist[m] = d + w_
                heapq.heappush(heap, (d + w_, m))
    far, routed = None, -1.0
    for p, (io, shapes) in sorted(w.pins.items()):
        if p == drivers[0]:
            continue
        n, g = _attach(adj, shapes)
        gap_max = max(gap_max, g)
        if n not in dist:
            raise LengthError(f"{where}: net {w.name}: sink {p} is not connected to "
                              f"the driver {drivers[0]} by the routed wire")
        if dist[n] > routed:
            far, routed = p, dist[n]
    if far is None:
        raise LengthError(f"{where}: net {w.name} has no sink pin")
    if gap_max / dbu > ATTACH_MAX_UM:
        raise LengthError(f"{where}: net {w.name}: a pin is {gap_max / dbu:.3f} um from "
                          f"its wire (more than {ATTACH_MAX_UM} um: not reached)")
    total = sum(_dist((x1, y1), (x2, y2)) for _, x1, y1, x2, y2 in w.segs)
    return Length(routed / dbu, total / dbu, far, gap_max / dbu)


def wires(odb: Path, nets: list[str]) -> tuple[float, dict[str, NetWires]]:
    """Run ro_rcx_wires.tcl on `odb`; its parsed listing."""
    with tempfile.TemporaryDirectory(prefix="agwire-wires-") as tmp:
        script, out = Path(tmp) / "wires.tcl", Path(tmp) / "wires.txt"
        script.write_text(render("ro_rcx_wires.tcl", odb=odb, nets=" ".join(nets), out=out))
        p = signoff.openroad(script, tmp)
        if p.returncode or "agwire-wires-done" not in p.stdout or not out.is_file():
            raise LengthError(f"{odb}: OpenROAD wire listing failed (exit {p.returncode}): "
                              f"{why(p.stdout)}")
        return parse(out.read_text(), f"{odb} (wire listing)")


def stage_lengths(lay, spec: dict | None = None) -> dict[str, Length]:
    """{stage net: Length} of the routed ring."""
    spec = spec or ro_spec.load()
    nets = [st.net for st in ro_spec.stages(spec)]
    dbu, got = wires(lay.odb, nets)
    missing = [n for n in nets if n not in got]
    if missing:
        raise LengthError(f"{lay.odb}: no wire for stage nets {missing}")
    return {n: measure(got[n], dbu, str(lay.odb)) for n in nets}


def out_of_spec(net: str, routed_um: float, spec: dict) -> str | None:
    """Why a stage net's routed length breaks the spec's window, or None."""
    lo, hi = spec["layout"]["stage_net_min_um"], spec["layout"]["stage_net_max_um"]
    if not lo <= routed_um <= hi:
        return (f"stage net {net}: routed length {routed_um:.3f} um is outside "
                f"[{lo}, {hi}] um (the reference ring oscillator's specification, [layout])")
    return None
