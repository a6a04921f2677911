"""Length of diffusion: BSIM4's `sa` and `sb` of every extracted transistor,
measured on the layout.

`sa` and `sb` are the distances from a gate's two edges to the ends of its
diffusion (the OD).  The sky130 models respond to them strongly (the stress
terms ku0, kvth0 with saref = sbref of their bin): in a DC operating point at
25 C, |Vgs| = |Vds| = 1.8 V, an hvt pfet (w = 1 um) gives 133.7 uA with none and
154.7 uA with sa = sb = 0.265 um, an nfet (w = 0.65 um) 296.2 and 278.8 uA
(tests/test_lod.py).  Magic writes neither, so without this step every
extracted device is modelled as if its diffusion ran to the bin's reference
distance.

The method: for each gate, on every row along its width, walk the
diffusion of the same polarity (diffusion, diffusion contact and the gate
types that sit on that diffusion) outwards to its ends on both sides of the
channel; that gives sa(y) and sb(y).  They are averaged as BSIM4 averages an
OD of varying shape:

    1 / (sa_eff + L/2) = mean over the width of 1 / (sa(y) + L/2)

and likewise sb.  The walk runs through neighbouring gates on the same
strip, which is what BSIM4's multi-finger formula does with `sd`: Magic
writes every finger as its own device (nf = 1), and the kit's BSIM4 4.5
models read `sd` only for nf > 1, so `sd` is not written.  The stress terms
are symmetric in sa and sb; `sa` is the side of lower coordinate.

Which layer types are gates and diffusion of one polarity is read from the
kit's Magic tech file (`types`, `contact` and the extract section's `device`
lines), never from a cell name: the function takes a layout and an extracted
netlist (Magic's `.ext`, whose device lines ext2spice copies onto the X
lines parameters and all), so a cell and the closed ring go through the
same code.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path


class LodError(RuntimeError):
    pass


Rect = tuple[int, int, int, int]          # x1, y1, x2, y2 in Magic internal units


# -- the tech file ---------------------------------------------------------------

@dataclass(frozen=True)
class Tech:
    """Per device model: the gate types that sit on its diffusion (its own and
    those of every model with the same terminal types) and the diffusion
    types of its terminals, contacts included; canonical Magic type names."""
    gates: dict[str, frozenset[str]]       # model -> its own gate types
    strip: dict[str, frozenset[str]]       # model -> every type its diffusion walk crosses
    diffusion: dict[str, frozenset[str]]   # model -> its terminal (diffusion) types


def _sections(text: str) -> dict[str, list[str]]:
    """Top-level sections of a Magic tech file (`name` ... `end`), lines
    joined across backslash continuations, comments dropped."""
    text = re.sub(r"\\\n", " ", text)
    out: dict[str, list[str]] = {}
    cur = None
    for ln in text.splitlines():
        s = ln.split("#", 1)[0].strip()
        if not s:
            continue
        if cur is None:
            cur = s.split()[0]
            out.setdefault(cur, [])
        elif s == "end" and not ln.startswith((" ", "\t")):
            cur = None
        else:
            out[cur].append(s)
    return out


def read_tech(path: Path) -> Tech:
    sec = _sections(Path(path).read_text())
    for need in ("types", "contact", "extract"):
        if need not in sec:
            raise LodError(f"{path}: no `{need}` section")
    canon: dict[str, str] = {}
    for ln in sec["types"]:
        f = ln.split()
        if len(f) == 2:
            names = f[1].split(",")
            for n in names:
                canon[n] = names[0]
    residues: dict[str, set[str]] = {}       # canonical contact -> canonical residues
    for ln in sec["contact"]:
        f = ln.split()
        if len(f) >= 3 and all(n in canon for n in f[:3]):
            residues[canon[f[0]]] = {canon[n] for n in f[1:]}

    def expand(spec: str) -> set[str]:
        out = set()
        for n in spec.split(","):
            base = n.lstrip("*").split("/")[0]
            if base not in canon:
                continue
            c = canon[base]
            out.add(c)
            if n.startswith("*"):
                out |= {k for k, r in residues.items() if c in r}
        return out

    gates: dict[str, set[str]] = {}
    diff: dict[str, set[str]] = {}
    for ln in sec["extract"]:
        f = ln.split()
        if f[0] != "device" or len(f) < 5 or f[1] not in ("msubcircuit", "mosfet", "msubckt"):
            continue
        model = f[2]
        gates.setdefault(model, set()).update(expand(f[3]))
        diff.setdefault(model, set()).update(expand(f[4]))
    if not gates:
        raise LodError(f"{path}: no MOS device in the extract section")
    strip = {}
    for m, d in diff.items():
        # every gate type that sits on the same diffusion, whatever its model
        on_it = set().union(*(gates[o] for o, od in diff.items() if od == d))
        strip[m] = frozenset(d | on_it)
    return Tech({m: frozenset(g) for m, g in gates.items()}, strip,
                {m: frozenset(d) for m, d in diff.items()})


# -- the layout ------------------------------------------------------------------

def read_mag(text: str, where: str = "layout") -> dict[str, list[Rect]]:
    """The rectangles of a flat Magic `.mag` cell, by canonical type name."""
    out: dict[str, list[Rect]] = {}
    cur = None
    for ln in text.splitlines():
        m = re.match(r"<<\s*(\S+)\s*>>", ln)
        if m:
            cur = m.group(1)
            continue
        f = ln.split()
        if not f:
            continue
        if f[0] == "use":
            raise LodError(f"{where}: the layout is not flat (it uses {f[1]}); flatten it first")
        if f[0] == "rect" and cur not in (None, "labels", "properties", "checkpaint"):
            out.setdefault(cur, []).append(tuple(int(v) for v in f[1:5]))
        elif f[0] == "tri" and cur not in (None, "labels", "properties"):
            raise LodError(f"{where}: non-Manhattan {cur} geometry is not handled")
    return out


def _touch(a: Rect, b: Rect) -> bool:
    """Share an edge of positive length (or overlap)."""
    ox = min(a[2], b[2]) - max(a[0], b[0])
    oy = min(a[3], b[3]) - max(a[1], b[1])
    return (ox >= 0 and oy > 0) or (ox > 0 and oy >= 0)


def _gate(rects: list[Rect], x: int, y: int) -> list[Rect]:
    """The connected gate region holding the point (x, y)."""
    seed = [r for r in rects if r[0] <= x < r[2] and r[1] <= y < r[3]]
    if not seed:
        raise LodError(f"no gate at ({x}, {y})")
    region, todo = [seed[0]], [seed[0]]
    rest = [r for r in rects if r != seed[0]]
    while todo:
        g = todo.pop()
        near = [r for r in rest if _touch(g, r)]
        rest = [r for r in rest if r not in near]
        region += near
        todo += near
    return region


def _flip(r: Rect) -> Rect:
    return (r[1], r[0], r[3], r[2])


def _side_contact(gate: list[Rect], diff: list[Rect]) -> tuple[int, int]:
    """Length of the gate's edges shared with diffusion: (vertical, horizontal)."""
    v = h = 0
    for g in gate:
        for d in diff:
            if d[2] == g[0] or d[0] == g[2]:
                v += max(0, min(g[3], d[3]) - max(g[1], d[1]))
            if d[3] == g[1] or d[1] == g[3]:
                h += max(0, min(g[2], d[2]) - max(g[0], d[0]))
    return v, h


def sa_sb(layout: dict[str, list[Rect]], tech: Tech, model: str, x: int, y: int
          ) -> tuple[float, float]:
    """(sa, sb) of the device of `model` whose gate holds (x, y), in the
    layout's units, by the width-weighted BSIM4 average of the row walks."""
    return _walk(layout, tech, model, x, y)[:2]


def _merge(intervals) -> list[list[int]]:
    """Sorted (a, b) intervals with touching or overlapping ones merged."""
    out: list[list[int]] = []
    for a, b in sorted(intervals):
        if out and a <= out[-1][1]:
            out[-1][1] = max(out[-1][1], b)
        else:
            out.append([a, b])
    return out


def _walk(layout: dict[str, list[Rect]], tech: Tech, model: str, x: int, y: int
          ) -> tuple[float, float, int]:
    """(sa, sb, gates on the strip at the middle of the gate's width)."""
    if model not in tech.gates:
        raise LodError(f"{model} is not a MOS device of the tech file")
    own = [r for t in tech.gates[model] for r in layout.get(t, [])]
    gate = _gate(own, x, y)
    diff = [r for t in tech.diffusion[model] for r in layout.get(t, [])]
    walk = [r for t in tech.strip[model] for r in layout.get(t, [])]
    gate_types = set().union(*tech.gates.values())
    others = [r for t in tech.strip[model] & gate_types for r in layout.get(t, [])]
    v, h = _side_contact(gate, diff)
    if v == 0 and h == 0:
        raise LodError(f"{model} at ({x}, {y}): its gate touches no diffusion")
    if h > v:        # channel along y: walk the transposed layout
        gate, walk, others = ([_flip(r) for r in rs] for rs in (gate, walk, others))
    ys = sorted({c for r in gate for c in (r[1], r[3])}
                | {c for r in walk for c in (r[1], r[3])})
    lo, hi = min(r[1] for r in gate), max(r[3] for r in gate)
    mid = (lo + hi) / 2
    w = inv_a = inv_b = lsum = 0.0
    n_mid = 0
    for ya, yb in zip(ys, ys[1:]):
        if ya < lo or yb > hi:
            continue
        row = lambda rs: sorted((r[0], r[2]) for r in rs if r[1] <= ya and r[3] >= yb)
        gx = row(gate)
        if not gx:
            continue
        g1, g2 = gx[0][0], max(e for _, e in gx)
        spans = _merge(row(walk))       # the strip on this row
        span = next((s for s in spans if s[0] <= g1 and g2 <= s[1]), None)
        if span is None:
            raise LodError(f"{model} at ({x}, {y}): the gate is not inside its strip on row {ya}")
        if ya <= mid < yb:
            n_mid = len(_merge(g for g in row(others) if span[0] <= g[0] and g[1] <= span[1]))
        dy, length = yb - ya, g2 - g1
        w += dy
        lsum += dy * length
        inv_a += dy / (g1 - span[0] + length / 2)
        inv_b += dy / (span[1] - g2 + length / 2)
    if w == 0:
        raise LodError(f"{model} at ({x}, {y}): no row of the gate")
    half = lsum / w / 2
    sa, sb = w / inv_a - half, w / inv_b - half
    if sa <= 0 or sb <= 0:
        raise LodError(f"{model} at ({x}, {y}): no diffusion beside the gate (sa {sa}, sb {sb})")
    return sa, sb, n_mid


# -- the extracted netlist ---------------------------------------------------------

_DEVICE = re.compile(r"^(device\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+)(.*)$", re.M)


def annotate(ext: str, layout: dict[str, list[Rect]], tech: Tech, um_per_unit: float,
             where: str = "extraction") -> str:
    """Magic `.ext` (or `.res.ext`) text with `sa=... sb=...` in um on every
    MOS device line; other devices are left as they are."""
    n = 0

    def one(m: re.Match) -> str:
        nonlocal n
        model, rest = m.group(2), m.group(5)
        if model not in tech.gates:
            return m.group(0)
        if re.search(r"\bs[ab]=", rest):
            raise LodError(f"{where}: {model} at ({m.group(3)}, {m.group(4)}) has sa/sb already")
        sa, sb = sa_sb(layout, tech, model, int(m.group(3)), int(m.group(4)))
        n += 1
        return f"{m.group(1)} sa={sa * um_per_unit:.6g} sb={sb * um_per_unit:.6g}{rest}"

    try:
        return _DEVICE.sub(one, ext)
    except LodError as e:
        raise LodError(f"{where}: {e}") from None


@dataclass(frozen=True)
class Device:
    """One MOS device of an extraction, with what the layout says of it."""
    model: str
    gate: str                   # node names, as the .ext writes them
    terminals: tuple[str, str]
    sa: float                   # um
    sb: float
    strip_gates: int            # gates on its diffusion strip, at the middle of its width


def devices(ext: str, layout: dict[str, list[Rect]], tech: Tech, um_per_unit: float
            ) -> list[Device]:
    """Every MOS device of a Magic `.ext`, with its sa/sb and strip."""
    out = []
    for m in _DEVICE.finditer(ext):
        model = m.group(2)
        if model not in tech.gates:
            continue
        nodes = re.findall(r'"([^"]*)"', m.group(5))
        if len(nodes) < 4:
            raise LodError(f"{model} at ({m.group(3)}, {m.group(4)}): fewer than 4 nodes")
        sa, sb, n = _walk(layout, tech, model, int(m.group(3)), int(m.group(4)))
        out.append(Device(model, nodes[1], (nodes[2], nodes[3]), sa * um_per_unit,
                          sb * um_per_unit, n))
    return out


# A strip of at most this many gates is "short": the class of pull-ups whose
# rise tables carry their own bound against the kit (gates.KIT_MEDIAN_SHORT_STRIP).
SHORT_STRIP = 2


def short_pullup(devs: list[Device], output: str) -> bool:
    """Every pfet with a terminal on the output sits on a short strip."""
    ups = [d for d in devs if "pfet" in d.model and output in d.terminals]
    if not ups:
        raise LodError(f"no pfet on the output {output}")
    return max(d.strip_gates for d in ups) <= SHORT_STRIP


def annotate_files(folder: Path, cell: str, tech_file: Path, um_per_unit: float
                   ) -> list[Device]:
    """Annotate `cell`.ext and, where extresist wrote one, `cell`.res.ext in
    `folder`, from the layout `cell`.mag there; return its devices."""
    folder = Path(folder)
    mag = folder / f"{cell}.mag"
    layout = read_mag(mag.read_text(), str(mag))
    tech = read_tech(tech_file)
    for ext in (folder / f"{cell}.ext", folder / f"{cell}.res.ext"):
        if ext.is_file():
            ext.write_text(annotate(ext.read_text(), layout, tech, um_per_unit, str(ext)))
    return devices((folder / f"{cell}.ext").read_text(), layout, tech, um_per_unit)


def drop(subckt: str) -> str:
    """The same netlist without sa/sb (what Magic alone writes): the
    comparison without length of diffusion (agwire.char.lod_effect's medians,
    the control cells' in tests/test_lod_class.py)."""
    return re.sub(r"[ \t]+s[ab]=\S+", "", subckt)
