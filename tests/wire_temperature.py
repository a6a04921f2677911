"""The stage-net SPEF's wire and via R against the kit's temperature law,
with the kit read here on its own (never through agwire.ro.kit_res).

The law: each interconnect resistor model in the kit's
libs.tech/combined/continuous/models_resistors.spice carries tc1, tc2 and
tref, and R(T) = R(tref) (1 + tc1 dT + tc2 dT^2), dT = T - tref (ngspice
User's Manual, "Semiconductor Resistor Model (R)").  Two extractions of one
layout at RC temperatures Th and Tc hold the same R(tref) for each resistor,
so R(Th) / R(Tc) = f(Th) / f(Tc) for that resistor's layer, whatever its
length or width.

A SPEF does not name a resistor's layer.  It is found from the route itself
and the kit's stack, without the project's layer list:
- a cell pin is on the layer of its PORT in the kit's cell LEF (li1 in
  sky130_fd_sc_hd);
- a via joins the two routing layers around its cut layer, in the order of
  the kit's tech LEF (LEF/DEF Language Reference, "LAYER (Cut)": layers are
  defined bottom to top);
- a wire resistor has the layer of both its nodes.
A resistor whose ratio is within TOL of a cut's kit ratio is taken as that
cut (at 85/25 C the nearest cut and routing-layer ratios, mcon's and li1's,
are 1.3 % apart; each call checks them 2 TOL apart), any other as wire;
each node's possible layers are narrowed until one is left.  A wrong ratio
then matches no layer, is not its layer's ratio, or breaks the stack: each
is a problem, never a pass.
"""
from __future__ import annotations

import functools
import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from agwire.char.kit import Kit

# R is printed with 9 significant digits (agwire.spef.write, format ".9g"):
# each value is within 5e-9 of its own size, so the ratio of two is within
# 1e-8 of the true one (to first order; the rest, ~1e-16, is float
# arithmetic).  The kit's coefficients are exact decimals in its file.
# Measured on the committed pair: 4.8e-9 at most.
TOL = 1e-8

# Layer (tech LEF name) -> the kit's resistor model of it.  mrcl1 is the
# li1-met1 contact (mcon: rcl1, parameters_res_nom.spice sw_rcl1 9.3 ohm);
# mrcvia, mrcvia2 ... mrcvia4 are via, via2 ... via4.
MODEL = {
    "li1": "sky130_fd_pr__res_generic_l1",
    **{f"met{k}": f"sky130_fd_pr__res_generic_m{k}" for k in range(1, 6)},
    "mcon": "mrcl1", "via": "mrcvia",
    **{f"via{k}": f"mrcvia{k}" for k in range(2, 5)},
}
CELL_LEF = Path("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
TECH_LEF = Path("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
MODELS = Path("libs.tech/combined/continuous/models_resistors.spice")


class CannotCheck(AssertionError):
    """An input is missing or unreadable: the check fails, it never skips."""


# ------------------------------------------------------------------ the kit
@dataclass(frozen=True)
class Coef:
    model: str
    tc1: float
    tc2: float
    tref: float

    def f(self, temp: float) -> float:
        d = temp - self.tref
        return 1.0 + self.tc1 * d + self.tc2 * d * d


def _read(p: Path, what: str) -> str:
    try:
        return p.read_text()
    except OSError as e:
        raise CannotCheck(f"{p}: cannot read {what}: {e}") from None


def _spice_statements(text: str) -> list[str]:
    out: list[str] = []
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise CannotCheck(f"continuation line with nothing to continue: {ln!r}")
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


_ASSIGN = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}=]+)")


def kit_coefficients(root: Path | None = None) -> dict[str, Coef]:
    """{layer: Coef} for every layer of MODEL, from the kit's models_resistors.spice."""
    root = Path(root) if root else Kit().path
    path = root / MODELS
    params: dict[str, str] = {}
    models: dict[str, dict[str, str]] = {}
    for s in _spice_statements(_read(path, "the kit's resistor models")):
        head = s.split(None, 1)
        if head[0].lower() == ".param" and len(head) == 2:
            params.update(_ASSIGN.findall(head[1]))
        elif head[0].lower() == ".model":
            m = re.match(r"\.model\s+(\S+)\s+r\s+(.*)$", s, re.I)
            if m:
                models[m.group(1)] = dict(_ASSIGN.findall(m.group(2)))

    def number(model: str, key: str) -> float:
        raw = models[model].get(key)
        if raw is None:
            raise CannotCheck(f"{path}: .model {model} has no {key}")
        raw = raw.strip("{}").strip()
        raw = params.get(raw, raw)            # one level: {tc1rl1} -> .param tc1rl1
        try:
            v = float(raw)
        except ValueError:
            raise CannotCheck(f"{path}: .model {model} {key} = {raw!r}: not a number") from None
        if not math.isfinite(v):
            raise CannotCheck(f"{path}: .model {model} {key} = {raw!r}: not finite")
        return v

    out = {}
    for layer, model in MODEL.items():
        if model not in models:
            raise CannotCheck(f"{path}: no .model {model} r (the {layer} resistor)")
        out[layer] = Coef(model, number(model, "tc1"), number(model, "tc2"), number(model, "tref"))
    return out


def kit_stack(root: Path | None = None) -> tuple[list[str], dict[str, tuple[str, str]]]:
    """(routing layers bottom to top, {cut: (layer below, layer above)}) from
    the kit's tech LEF, for the layers of MODEL."""
    root = Path(root) if root else Kit().path
    path = root / TECH_LEF
    layers = re.findall(r"^LAYER (\S+)\s*\n\s*TYPE (\w+) ;", _read(path, "the tech LEF"), re.M)
    routing = [n for n, t in layers if t == "ROUTING"]
    cuts = {}
    for i, (n, t) in enumerate(layers):
        if t != "CUT":
            continue
        below = [m for m, u in layers[:i] if u == "ROUTING"]
        above = [m for m, u in layers[i + 1:] if u == "ROUTING"]
        if below and above:
            cuts[n] = (below[-1], above[0])
    missing = set(MODEL) - set(routing) - set(cuts)
    if missing or not set(routing) <= set(MODEL):
        raise CannotCheck(f"{path}: layers {sorted(missing)} not in the stack, or a routing "
                          f"layer without a kit resistor model ({routing})")
    return routing, {c: ab for c, ab in cuts.items() if c in MODEL}


@functools.lru_cache(maxsize=4)
def _lef(path: Path) -> str:
    return _read(path, "the cell LEF")


def pin_layer(cell: str, pin: str, root: Path | None = None) -> str:
    """The one layer of `cell`'s `pin` PORT shapes in the kit's cell LEF."""
    path = (Path(root) if root else Kit().path) / CELL_LEF
    text = _lef(path)
    c = re.escape(cell)
    m = re.search(rf"^MACRO {c}\s*$(.*?)^END {c}\s*$", text, re.M | re.S)
    p = m and re.search(rf"^\s*PIN {re.escape(pin)}\s*$(.*?)^\s*END {re.escape(pin)}\s*$",
                        m.group(1), re.M | re.S)
    if not p:
        raise CannotCheck(f"{path}: no MACRO {cell} with PIN {pin}")
    got = set(re.findall(r"^\s*LAYER (\S+) ;", p.group(1), re.M))
    if len(got) != 1:
        raise CannotCheck(f"{path}: {cell} pin {pin} is on layers {sorted(got)}, not one")
    return got.pop()


# ------------------------------------------------------------------ SPEF
@dataclass
class Res:
    a: str
    b: str
    ohm: float
    line: int


@dataclass
class SNet:
    name: str
    pins: dict[str, str] = field(default_factory=dict)      # node -> cell
    ports: list[str] = field(default_factory=list)
    res: dict[frozenset, Res] = field(default_factory=dict)


@dataclass
class SpefR:
    path: Path
    temp: float
    rc: str
    r_unit: tuple[float, str]
    nets: dict[str, SNet]


_NUMRE = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_spef(path: Path) -> SpefR:
    """The resistors, pins, RC corner and temperature of a SPEF as agwire.spef
    writes it (no name map).  Any *CONN or *RES line that does not parse is an
    error naming the line: a resistor left out would go unchecked."""
    path = Path(path)
    lines = _read(path, "the SPEF").splitlines()
    flow = temp = rc = r_unit = None
    nets: dict[str, SNet] = {}
    net = sec = None

    def bad(i: int, why: str):
        raise CannotCheck(f"{path}:{i}: {why}: {lines[i - 1]!r}")

    for i, ln in enumerate(lines, 1):
        s = ln.strip()
        if net is None:
            if s.startswith("*DESIGN_FLOW"):
                flow = re.findall(r'"([^"]*)"', s)
            elif s.startswith("*R_UNIT"):
                m = re.fullmatch(rf"\*R_UNIT\s+({_NUMRE})\s+(\w+)", s)
                if not m:
                    bad(i, "unparsed *R_UNIT")
                r_unit = (float(m.group(1)), m.group(2).upper())
            elif s.startswith("*NAME_MAP"):
                bad(i, "a name map is not read here")
            elif s.startswith("*D_NET"):
                parts = s.split()
                if len(parts) != 3 or parts[1] in nets:
                    bad(i, "unparsed or repeated *D_NET")
                net, sec = SNet(parts[1]), None
                nets[net.name] = net
            continue
        if s in ("*CONN", "*CAP", "*RES"):
            sec = s
        elif s == "*END":
            net = sec = None
        elif not s:
            continue
        elif sec == "*CONN":
            m = re.fullmatch(r"\*I\s+(\S+:\S+)\s+[IOB]\b.*?\*D\s+(\S+)", s)
            if m:
                net.pins[m.group(1)] = m.group(2)
            elif re.fullmatch(r"\*P\s+\S+\s+[IOB]\b.*", s):
                net.ports.append(s.split()[1])
            else:
                bad(i, "unparsed *CONN line")
        elif sec == "*RES":
            m = re.fullmatch(rf"\d+\s+(\S+)\s+(\S+)\s+({_NUMRE})", s)
            if not m:
                bad(i, "unparsed resistor line")
            r = float(m.group(3))
            key = frozenset((m.group(1), m.group(2)))
            if not r > 0 or len(key) != 2 or key in net.res:
                bad(i, "resistor not positive, a loop or a repeat")
            net.res[key] = Res(m.group(1), m.group(2), r, i)
        elif sec == "*CAP":
            continue                      # capacitance: not this check's
        else:
            bad(i, f"unexpected line in *D_NET {net.name}")
    if net is not None:
        raise CannotCheck(f"{path}: *D_NET {net.name} has no *END")
    got = {k: v for k, v in (f.split(" ", 1) for f in flow or [] if " " in f)}
    try:
        temp, rc = float(got["RC_TEMPERATURE"]), got["RC_CORNER"]
    except (KeyError, ValueError):
        raise CannotCheck(f"{path}: *DESIGN_FLOW gives no RC_TEMPERATURE and RC_CORNER "
                          f"({flow})") from None
    if r_unit is None or not nets or not all(n.res for n in nets.values()):
        raise CannotCheck(f"{path}: no *R_UNIT, no *D_NET or a net without *RES")
    return SpefR(path, temp, rc, r_unit, nets)


# ------------------------------------------------------------------ the check
@dataclass(frozen=True)
class Row:
    net: str
    a: str
    b: str
    layer: str
    ratio: float      # R(hot) / R(cold), from the files
    kit: float        # the kit's f(hot) / f(cold) for `layer`


@dataclass
class Result:
    hot: float
    cold: float
    kit: dict[str, float]     # layer -> the kit's f(hot) / f(cold)
    rows: list[Row]           # every resistor whose layer was found
    problems: list[str]


def _off(ratio: float, kit: float) -> float:
    return abs(ratio / kit - 1.0)


def _layers(res: dict, cand: dict, cuts: dict, start: dict, routing: list) -> dict[str, set]:
    """Each node's possible layers: pins fixed by the LEF, a cut resistor
    moves between its two layers, a wire resistor keeps the layer."""
    dom = {n: set(routing) for k in res for n in k}
    for node, lay in start.items():
        dom[node] = dom.get(node, set(routing)) & {lay}
    changed = True
    while changed:
        changed = False
        for k in res:
            x, y = tuple(k)
            for u, v in ((x, y), (y, x)):
                allow = ({q for cu in cand[k] for p, q in (cuts[cu], cuts[cu][::-1]) if p in dom[u]}
                         if cand[k] else dom[u])
                if not dom[v] <= allow:
                    dom[v] &= allow
                    changed = True
    return dom


def check_pair(p1: Path, p2: Path, root: Path | None = None) -> Result:
    """Every resistor of two SPEF files of one layout at two RC temperatures:
    R(hot)/R(cold) against the kit's ratio of its layer.  Problems are
    returned (all of them); an input that cannot be read raises CannotCheck."""
    a, b = read_spef(p1), read_spef(p2)
    if a.rc != b.rc or a.r_unit != b.r_unit:
        raise CannotCheck(f"{p1}, {p2}: RC corners {a.rc}/{b.rc} or R units differ: R would "
                          f"not move with the temperature alone")
    if a.temp == b.temp:
        raise CannotCheck(f"{p1}, {p2}: both at {a.temp:g} C: no temperature to check")
    hot, cold = (a, b) if a.temp > b.temp else (b, a)
    coef = kit_coefficients(root)
    routing, cuts = kit_stack(root)
    kit = {lay: c.f(hot.temp) / c.f(cold.temp) for lay, c in coef.items()}
    for c, m in itertools.product(cuts, routing):
        if _off(kit[c], kit[m]) <= 2 * TOL:
            raise CannotCheck(f"the kit's {c} and {m} ratios ({kit[c]:.9f}, {kit[m]:.9f}) "
                              f"cannot be told apart at {hot.temp:g}/{cold.temp:g} C")
    rows: list[Row] = []
    problems: list[str] = []
    if set(hot.nets) != set(cold.nets):
        problems.append(f"nets differ: {sorted(set(hot.nets) ^ set(cold.nets))}")
    for name in sorted(set(hot.nets) & set(cold.nets)):
        h, c = hot.nets[name], cold.nets[name]
        if set(h.res) != set(c.res) or h.pins != c.pins:
            problems.append(f"net {name}: resistors or pins differ between the files: "
                            f"{sorted(tuple(sorted(k)) for k in set(h.res) ^ set(c.res))}")
            continue
        if h.ports:
            raise CannotCheck(f"{hot.path}: net {name}: top-level ports {h.ports} have no "
                              f"cell LEF layer")
        ratio = {k: h.res[k].ohm / c.res[k].ohm for k in h.res}
        cand = {k: {cu for cu in cuts if _off(r, kit[cu]) <= TOL} for k, r in ratio.items()}
        start = {node: pin_layer(cell, node.split(":", 1)[1], root)
                 for node, cell in h.pins.items()}
        dom = _layers(h.res, cand, cuts, start, routing)
        for k in sorted(h.res, key=lambda k: h.res[k].line):
            r, (x, y) = h.res[k], tuple(k)
            what = (f"net {name}: resistor {r.a}-{r.b} (line {r.line}): R({hot.temp:g} C)/"
                    f"R({cold.temp:g} C) = {ratio[k]:.6f}")
            same = sorted(lay for lay in kit if _off(ratio[k], kit[lay]) <= TOL)
            if not same:
                near = min(kit, key=lambda lay: _off(ratio[k], kit[lay]))
                worse = " (< 1: the hot wire the less resistive)" if ratio[k] < 1 else ""
                problems.append(f"{what}{worse}, the kit's ratio of no layer (nearest: {near} "
                                f"{kit[near]:.9f}, off by {ratio[k] / kit[near] - 1:+.3g}; "
                                f"tolerance {TOL:g})")
            elif not (len(dom[x]) == len(dom[y]) == 1):
                problems.append(f"{what} ({'/'.join(same)}'s) does not fit the kit's stack "
                                f"at its place in the route (layers left: {sorted(dom[x])}, "
                                f"{sorted(dom[y])})")
            elif cand[k]:
                (lx,), (ly,) = dom[x], dom[y]
                cu = next(cu for cu in cand[k] if set(cuts[cu]) == {lx, ly})
                rows.append(Row(name, r.a, r.b, cu, ratio[k], kit[cu]))
            else:
                (lay,) = dom[x]
                rows.append(Row(name, r.a, r.b, lay, ratio[k], kit[lay]))
                if lay not in same:
                    co = coef[lay]
                    problems.append(f"{what} ({'/'.join(same)}'s) on {lay} by the route: the "
                                    f"kit's {co.model} (tc1 {co.tc1:g}, tc2 {co.tc2:g}, tref "
                                    f"{co.tref:g}) gives {kit[lay]:.6f}")
    return Result(hot.temp, cold.temp, kit, rows, problems)


def report(res: Result) -> str:
    """The problems, with the kit's ratios once."""
    kit = ", ".join(f"{lay} {v:.6f}" for lay, v in res.kit.items())
    return (f"{len(res.problems)} problem(s); the kit's R({res.hot:g} C)/R({res.cold:g} C): "
            f"{kit}\n" + "\n".join(res.problems))
