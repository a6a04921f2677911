"""Read and write IEEE 1481 SPEF (detailed nets only).

Supported: header with *T_UNIT/*C_UNIT/*R_UNIT (and *L_UNIT), *NAME_MAP,
*POWER_NETS/*GROUND_NETS, *PORTS, and *D_NET with *CONN (*P/*I, attributes
*C *L *S *D), *CAP and *RES; min:typ:max triples use typ.  Internal nodes are
`<net>:<n>`.  Everything else a detailed-RC flow cannot use (*R_NET, *D_PNET,
*R_PNET, *INDUC, *DEFINE/*PDEFINE hierarchy) is refused with the file and line.

Coupling capacitors: by default each one is GROUNDED at the node of the net
whose *D_NET lists it (the aggressor taken as quiet, Miller factor 1); with
coupling="reject" they are an error.  Values are held in SI units (s, F, ohm).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from agwire.wire.moments import RCTree
from . import files

_T = {"NS": 1e-9, "PS": 1e-12}
_C = {"PF": 1e-12, "FF": 1e-15}
_R = {"OHM": 1.0, "KOHM": 1e3}
_L = {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}
_KEYWORD = re.compile(r"^\*[A-Z_]+$")
_MAPREF = re.compile(r"^\*(\d+)")


class SpefError(ValueError):
    """Malformed or unsupported SPEF; the message names the file and line."""


@dataclass
class Conn:
    name: str            # port name, or instance<delim>pin
    kind: str            # "P" (port) or "I" (instance pin)
    direction: str       # "I", "O" or "B" as written
    load: float | None = None     # *L, farad
    cell: str | None = None       # *D driving cell
    coord: tuple[float, float] | None = None
    slews: tuple[float, ...] | None = None

    @property
    def drives(self) -> bool:
        # An instance output pin drives its net; a port drives the net when it
        # is an input of the design (IEEE 1481: directions are as seen from
        # the design, so *P ... O is a load: the net leaves the design there).
        return (self.kind == "I" and self.direction == "O") or \
               (self.kind == "P" and self.direction == "I")


@dataclass
class Net:
    name: str
    total_cap: float
    conns: list[Conn] = field(default_factory=list)
    caps: list[tuple[str, float]] = field(default_factory=list)       # grounded
    couplings: list[tuple[str, str, float]] = field(default_factory=list)
    res: list[tuple[str, str, float]] = field(default_factory=list)
    where: str = ""      # "file:line" of the *D_NET, for later messages

    def driver(self) -> Conn:
        d = [c for c in self.conns if c.drives]
        if len(d) != 1:
            what = "no driver (an *I pin of direction O or a *P port of direction I)" if not d \
                else f"{len(d)} drivers ({', '.join(c.name for c in d)})"
            raise SpefError(f"{self.where}: net {self.name!r} has {what}")
        return d[0]

    def sinks(self) -> list[Conn]:
        drv = self.driver()
        return [c for c in self.conns if c is not drv]

    def tree(self, rdrv: float = 0.0, pin_loads: bool = True) -> RCTree:
        """RC tree from the driver pin; coupling caps are grounded here
        (they were kept apart only so that the writer can reproduce them)."""
        drv = self.driver()
        caps: dict[str, float] = {}
        for n, c in self.caps:
            caps[n] = caps.get(n, 0.0) + c
        for n, _other, c in self.couplings:
            caps[n] = caps.get(n, 0.0) + c
        if pin_loads:
            for cn in self.sinks():
                if cn.load:
                    caps[cn.name] = caps.get(cn.name, 0.0) + cn.load
        nodes = {a for a, b, _ in self.res} | {b for a, b, _ in self.res} | {drv.name}
        for cn in self.sinks():
            if cn.name not in nodes:
                raise SpefError(f"{self.where}: net {self.name!r}: pin {cn.name!r} is not "
                                f"reached by any *RES entry")
        try:
            return RCTree(self.name, drv.name, list(self.res), caps, rdrv=rdrv)
        except ValueError as e:
            raise SpefError(f"{self.where}: {e}") from None


@dataclass
class Spef:
    design: str = "agwire"
    header: dict[str, str] = field(default_factory=dict)
    ports: dict[str, str] = field(default_factory=dict)     # name -> direction
    nets: list[Net] = field(default_factory=list)
    divider: str = "/"
    delimiter: str = ":"
    bus: str = "[ ]"
    source: str = ""

    def net(self, name: str) -> Net:
        for n in self.nets:
            if n.name == name:
                return n
        raise KeyError(name)


# ------------------------------------------------------------------ reading
def _tokens(text: str):
    """(token, line) pairs; // and /* */ comments removed, "strings" kept whole."""
    out = []
    i, line, n = 0, 1, len(text)
    while i < n:
        ch = text[i]
        if ch == "\n":
            line += 1
            i += 1
        elif ch.isspace():
            i += 1
        elif text.startswith("//", i):
            j = text.find("\n", i)
            i = n if j < 0 else j
        elif text.startswith("/*", i):
            j = text.find("*/", i + 2)
            if j < 0:
                raise _Err(line, "unterminated /* comment")
            line += text.count("\n", i, j)
            i = j + 2
        elif ch == '"':
            j = text.find('"', i + 1)
            if j < 0:
                raise _Err(line, "unterminated string")
            out.append((text[i:j + 1], line))
            line += text.count("\n", i, j)
            i = j + 1
        else:
            j = i
            while j < n and not text[j].isspace():
                j += 2 if text[j] == "\\" else 1
            out.append((text[i:j], line))
            i = j
    return out


class _Err(Exception):
    def __init__(self, line: int, msg: str):
        super().__init__(msg)
        self.line, self.msg = line, msg


class _Reader:
    def __init__(self, toks, coupling: str):
        self.toks, self.i = toks, 0
        self.coupling = coupling
        self.map: dict[str, str] = {}
        self.units: dict[str, float] = {}
        self.sp = Spef()

    # token helpers
    def peek(self) -> str | None:
        return self.toks[self.i][0] if self.i < len(self.toks) else None

    def line(self) -> int:
        return self.toks[min(self.i, len(self.toks) - 1)][1] if self.toks else 1

    def take(self, what: str) -> str:
        if self.i >= len(self.toks):
            raise _Err(self.line(), f"unexpected end of file, expected {what}")
        t = self.toks[self.i][0]
        self.i += 1
        return t

    def expect(self, kw: str) -> None:
        ln = self.line()
        t = self.take(kw)
        if t != kw:
            raise _Err(ln, f"expected {kw}, found {t!r}")

    def number(self, what: str) -> float:
        ln = self.line()
        t = self.take(what)
        try:
            parts = t.split(":")
            if len(parts) == 3:
                return float(parts[1])    # min:typ:max -> typ
            if len(parts) == 1:
                return float(t)
        except ValueError:
            pass
        raise _Err(ln, f"expected a number for {what}, found {t!r}")

    def is_kw(self, t: str | None) -> bool:
        return t is not None and bool(_KEYWORD.match(t))

    def name(self, t: str) -> str:
        """Resolve *NAME_MAP references (also in `*12:3` and `*5:A`)."""
        m = _MAPREF.match(t)
        if not m:
            return t
        key = m.group(0)
        if key not in self.map:
            raise _Err(self.toks[self.i - 1][1], f"name map index {key} is not defined")
        return self.map[key] + t[len(key):]

    # sections
    def header(self) -> None:
        self.expect("*SPEF")
        self.sp.header["SPEF"] = self.take("SPEF version")
        while self.is_kw(self.peek()):
            ln = self.line()
            kw = self.peek()
            if kw in ("*NAME_MAP", "*PORTS", "*D_NET", "*POWER_NETS", "*GROUND_NETS",
                      "*PHYSICAL_PORTS", "*DEFINE", "*PDEFINE", "*R_NET", "*D_PNET",
                      "*R_PNET", "*VARIATION_PARAMETERS"):
                break
            self.take(kw)
            if kw in ("*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION"):
                self.sp.header[kw[1:]] = self.take(kw)
                if kw == "*DESIGN":
                    self.sp.design = self.sp.header["DESIGN"].strip('"')
            elif kw == "*DESIGN_FLOW":
                vals = []
                while (p := self.peek()) is not None and p.startswith('"'):
                    vals.append(self.take(kw))
                self.sp.header["DESIGN_FLOW"] = " ".join(vals)
            elif kw == "*DIVIDER":
                self.sp.divider = self.take(kw)
            elif kw == "*DELIMITER":
                self.sp.delimiter = self.take(kw)
            elif kw == "*BUS_DELIMITER":
                a = self.take(kw)
                b = self.take(kw) if not self.is_kw(self.peek()) else ""
                self.sp.bus = f"{a} {b}".strip()
            elif kw in ("*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"):
                val = self.number(kw)
                unit = self.take(kw).upper()
                table = {"*T_UNIT": _T, "*C_UNIT": _C, "*R_UNIT": _R, "*L_UNIT": _L}[kw]
                if unit not in table or not val > 0:
                    raise _Err(ln, f"{kw} {val} {unit}: unit must be one of {sorted(table)} "
                                   f"with a positive multiplier")
                self.units[kw] = val * table[unit]
            else:
                raise _Err(ln, f"unknown header keyword {kw}")
        for kw in ("*T_UNIT", "*C_UNIT", "*R_UNIT"):
            if kw not in self.units:
                raise _Err(self.line(), f"header has no {kw}")
        if self.sp.delimiter != ":":
            raise _Err(self.line(), f"*DELIMITER {self.sp.delimiter!r}: only ':' is supported")

    def name_map(self) -> None:
        self.expect("*NAME_MAP")
        while (t := self.peek()) is not None and _MAPREF.fullmatch(t):
            ln = self.line()
            self.take("name map index")
            if self.peek() is None or self.is_kw(self.peek()):
                raise _Err(ln, f"name map entry {t} has no name")
            if t in self.map:
                raise _Err(ln, f"name map index {t} defined twice")
            self.map[t] = self.take("mapped name")

    def names_list(self) -> None:
        self.take("net list keyword")
        while (t := self.peek()) is not None and not self.is_kw(t):
            self.take("net name")

    def ports(self) -> None:
        self.take("*PORTS")
        while (t := self.peek()) is not None and not self.is_kw(t):
            ln = self.line()
            nm = self.name(self.take("port name"))
            d = self.take("port direction")
            if d not in ("I", "O", "B"):
                raise _Err(ln, f"port {nm!r}: direction {d!r} is not I, O or B")
            self.sp.ports[nm] = d
            self.conn_attrs(Conn(nm, "P", d))

    def conn_attrs(self, c: Conn) -> Conn:
        while (t := self.peek()) in ("*C", "*L", "*S", "*D"):
            self.take(t)
            if t == "*C":
                c.coord = (self.number("*C x"), self.number("*C y"))
            elif t == "*L":
                c.load = self.number("*L") * self.units["*C_UNIT"]
            elif t == "*S":
                c.slews = (self.number("*S rise"), self.number("*S fall"))
            else:
                c.cell = self.take("*D cell")
        return c

    def d_net(self, where_file: str) -> Net:
        ln = self.line()
        self.expect("*D_NET")
        net_tok = self.take("net name")
        if self.is_kw(net_tok):
            raise _Err(ln, f"*D_NET has no net name (found {net_tok})")
        net = Net(self.name(net_tok), self.number("total capacitance") * self.units["*C_UNIT"],
                  where=f"{where_file}:{ln}")
        if self.peek() == "*V":
            self.take("*V")
            self.number("routing confidence")
        own = {net.name}
        if self.peek() == "*CONN":
            self.take("*CONN")
            while (t := self.peek()) in ("*P", "*I"):
                cl = self.line()
                self.take(t)
                nm = self.name(self.take("connection name"))
                d = self.take("direction")
                if d not in ("I", "O", "B"):
                    raise _Err(cl, f"net {net.name!r}: connection {nm!r} direction {d!r} "
                                   f"is not I, O or B")
                if t == "*I" and ":" not in nm:
                    raise _Err(cl, f"net {net.name!r}: *I connection {nm!r} is not instance:pin")
                net.conns.append(self.conn_attrs(Conn(nm, t[1], d)))
                own.add(nm)
        pins = {c.name for c in net.conns}

        def mine(node: str) -> bool:
            return node in pins or node.startswith(net.name + ":")

        if self.peek() == "*CAP":
            self.take("*CAP")
            while (t := self.peek()) is not None and not self.is_kw(t):
                cl = self.line()
                self.take("cap id")
                a = self.name(self.take("cap node"))
                nxt = self.peek()
                if nxt is None or self.is_kw(nxt):
                    raise _Err(cl, f"net {net.name!r}: *CAP entry {t} has no value")
                try:
                    float(nxt.split(":")[1] if nxt.count(":") == 2 and nxt[0] != "*" else nxt)
                    b = None
                except ValueError:
                    b = self.name(self.take("cap node"))
                c = self.number(f"*CAP entry {t} value") * self.units["*C_UNIT"]
                if not c >= 0:
                    raise _Err(cl, f"net {net.name!r}: *CAP entry {t} is negative ({c} F)")
                if b is None:
                    if not mine(a):
                        raise _Err(cl, f"net {net.name!r}: *CAP entry {t} node {a!r} "
                                       f"is not on this net")
                    net.caps.append((a, c))
                else:
                    if self.coupling == "reject":
                        raise _Err(cl, f"net {net.name!r}: coupling capacitor {t} ({a} - {b}) "
                                       f"refused (coupling='reject')")
                    if mine(a) == mine(b):
                        raise _Err(cl, f"net {net.name!r}: coupling capacitor {t} ({a} - {b}) "
                                       f"must join one node of this net to another net")
                    net.couplings.append((a, b, c) if mine(a) else (b, a, c))
        if self.peek() == "*RES":
            self.take("*RES")
            while (t := self.peek()) is not None and not self.is_kw(t):
                cl = self.line()
                self.take("res id")
                a = self.name(self.take("res node"))
                b = self.name(self.take("res node"))
                r = self.number(f"*RES entry {t} value") * self.units["*R_UNIT"]
                if not r >= 0:
                    raise _Err(cl, f"net {net.name!r}: *RES entry {t} is negative ({r} ohm)")
                for x in (a, b):
                    if not mine(x):
                        raise _Err(cl, f"net {net.name!r}: *RES entry {t} node {x!r} "
                                       f"is not on this net")
                net.res.append((a, b, r))
        t = self.peek()
        if t == "*INDUC":
            raise _Err(self.line(), f"net {net.name!r}: *INDUC (RLC nets) is not supported")
        if t != "*END":
            raise _Err(self.line(), f"net {net.name!r}: expected *CONN/*CAP/*RES or *END, "
                                    f"found {t!r}" if t else f"net {net.name!r}: no *END")
        self.take("*END")
        return net

    def body(self, where_file: str) -> None:
        if self.peek() == "*NAME_MAP":
            self.name_map()
        while self.peek() in ("*POWER_NETS", "*GROUND_NETS"):
            self.names_list()
        while self.peek() in ("*PORTS", "*PHYSICAL_PORTS"):
            self.ports()
        while (t := self.peek()) is not None:
            if t == "*D_NET":
                self.sp.nets.append(self.d_net(where_file))
            elif t in ("*R_NET", "*D_PNET", "*R_PNET", "*DEFINE", "*PDEFINE"):
                raise _Err(self.line(), f"{t} is not supported (detailed *D_NET only)")
            else:
                raise _Err(self.line(), f"expected *D_NET, found {t!r}")
        if not self.sp.nets:
            raise _Err(self.line(), "no *D_NET in file")


def read(path: str | Path, coupling: str = "ground") -> Spef:
    """Parse a SPEF file.  SpefError names the file and line of any fault."""
    if coupling not in ("ground", "reject"):
        raise ValueError(f"coupling must be 'ground' or 'reject', not {coupling!r}")
    path = Path(path)
    try:
        text = path.read_text(errors="strict")
    except (OSError, UnicodeDecodeError) as e:
        raise SpefError(f"{path}: cannot read SPEF: {e}") from None
    try:
        r = _Reader(_tokens(text), coupling)
        r.header()
        r.body(str(path))
    except _Err as e:
        raise SpefError(f"{path}:{e.line}: {e.msg}") from None
    r.sp.source = str(path)
    return r.sp


# ------------------------------------------------------------------ writing
def _v(x: float) -> str:
    return format(x, ".9g")


_FLOW = ("EXTERNAL_LOADS", "EXTERNAL_SLEWS", "MISSING_NETS")


def write(sp: Spef, path: str | Path, date: str = "agwire",
          design_flow: tuple[str, ...] = _FLOW) -> None:
    """Write SPEF with units 1 NS / 1 PF / 1 OHM / 1 HENRY and no name map.
    `design_flow`: the *DESIGN_FLOW strings (free text, each written quoted)."""
    if any('"' in f or "\n" in f for f in design_flow):
        raise ValueError(f"*DESIGN_FLOW strings may not hold quotes or newlines: {design_flow}")
    C = 1e12
    out = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{sp.design}"',
        f'*DATE "{date}"',
        '*VENDOR "agwire"',
        '*PROGRAM "agwire.spef"',
        '*VERSION "0.1"',
        "*DESIGN_FLOW " + " ".join(f'"{f}"' for f in design_flow),
        f"*DIVIDER {sp.divider}",
        "*DELIMITER :",
        f"*BUS_DELIMITER {sp.bus}",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 PF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
    ]
    if sp.ports:
        out.append("*PORTS")
        out += [f"{n} {d}" for n, d in sp.ports.items()]
        out.append("")
    for net in sp.nets:
        total = sum(c for _, c in net.caps) + sum(c for *_, c in net.couplings)
        out.append(f"*D_NET {net.name} {_v(total * C)}")
        out.append("*CONN")
        for c in net.conns:
            attrs = ""
            if c.coord is not None:
                attrs += f" *C {_v(c.coord[0])} {_v(c.coord[1])}"
            if c.load is not None:
                attrs += f" *L {_v(c.load * C)}"
            if c.slews is not None:
                attrs += " *S " + " ".join(_v(s) for s in c.slews)
            if c.cell is not None:
                attrs += f" *D {c.cell}"
            out.append(f"*{c.kind} {c.name} {c.direction}{attrs}")
        k = 0
        if net.caps or net.couplings:
            out.append("*CAP")
            for n, c in net.caps:
                k += 1
                out.append(f"{k} {n} {_v(c * C)}")
            for a, b, c in net.couplings:
                k += 1
                out.append(f"{k} {a} {b} {_v(c * C)}")
        if net.res:
            out.append("*RES")
            for j, (a, b, r) in enumerate(net.res, 1):
                out.append(f"{j} {a} {b} {_v(r)}")
        out.append("*END")
        out.append("")
    files.write_text(path, "\n".join(out))
