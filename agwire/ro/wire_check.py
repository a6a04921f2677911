"""The wire model on the ring's extracted stage nets against ngspice.

Each stage net n_k is driven by stage k's cell, at each corner and for each
output edge, as an ideal source behind R_drv (step, and a ramp) - the model
`agwire wire` uses - with R_drv and the ramp taken from that cell's own
Liberty at that corner:

* input slew: the ring's own, self-consistent from our Liberty (each stage's
  output transition at its lumped net load is the next stage's input slew,
  iterated round the ring as the SDC iterates the lap's slew);
* R_drv = (d cell_delay / d C) / ln 2 over the table's load interval around
  the net's total C (wire + coupling grounded + sink pins): a source stepping
  behind R into C crosses 50 % at ln2 R C, so this is the R whose 50 % delay
  grows with load as the cell's does; the 50 % point is what is gated;
* ramp: the source's 0-100 % time is the output transition at zero load (the
  table extrapolated as STA does) over the slew thresholds' span: with no
  load the output is the source itself.

Sink pins get the Liberty input capacitance of the edge they see (rise for a
rising driver output) unless the SPEF already gives *L.  Each (net, edge) is
written as a one-net SPEF with those loads, so the model runs exactly as
`agwire wire FILE --rdrv R [--ramp T] --json` (cli.analyse) and ngspice
(agwire.wire.sim) gets the tree read back from that same file.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from agwire import arcs, liberty, spef
from agwire.wire import checks, sim
from agwire.wire.cli import ALPHAS, analyse
from . import design, spec as ro_spec

EDGES = ("rise", "fall")
INPUTS = ("step", "ramp")
PCT = (10, 50, 90)
# Ring slew iteration: stop when no slew moves by more than this (0.1 fs).
SLEW_TOL = 1e-16
SLEW_ITER_MAX = 100


def lib_path(corner: str, cell: arcs.Cell) -> Path:
    return ro_spec.REPO / "lib" / corner / f"{cell.name}.lib"


@dataclass
class Drive:
    """How a stage drives its net at one corner for one output edge."""
    corner: str
    net: str
    cell: str
    edge: str
    load: float          # lumped: every cap of the tree incl. sink pins, F
    slew_in: float       # ring's self-consistent input slew, s (Liberty measure)
    rdrv: float          # from the 50 % delay slope, ohm
    rdrv_slew: float     # the same from the transition slope (cross-check only)
    ramp: float          # source 0-100 % time, s
    spef: Path = Path()  # the one-net SPEF (with pin loads) the model reads


@dataclass
class Row:
    corner: str
    net: str
    pin: str
    edge: str
    inp: str             # "step" or "ramp"
    rdrv: float
    ramp: float | None
    model: list[float]   # t10, t50, t90 (cli.analyse)
    spice: list[float]
    fallback: str

    def err(self, k: int) -> float:
        """Relative error of the k-th point (model - ngspice) / ngspice."""
        return (self.model[k] - self.spice[k]) / self.spice[k]

    def ratio(self, k: int) -> float:
        """|error| over the asked accuracy max(5 %, 2 ps): > 1 fails."""
        return abs(self.model[k] - self.spice[k]) / checks.bound(self.spice[k])

    def as_dict(self) -> dict:
        d = {"corner": self.corner, "net": self.net, "pin": self.pin, "edge": self.edge,
             "input": self.inp, "rdrv": self.rdrv, "ramp": self.ramp, "fallback": self.fallback}
        for k, p in enumerate(PCT):
            d |= {f"model_t{p}": self.model[k], f"spice_t{p}": self.spice[k],
                  f"err_t{p}": self.err(k), f"abs_t{p}": self.model[k] - self.spice[k]}
        return d


def worst(rows: list[Row], k: int) -> Row:
    """The row of the largest |error| / bound at the k-th point (the first of
    equals): what the gate judges and the report names.  A NaN ratio is the
    worst wherever it is, so that no gate passes it."""
    return max(rows, key=lambda r: (math.isnan(r.ratio(k)), r.ratio(k)))


def settle(step, start: dict, tol: float, n_max: int, what: str) -> dict:
    """Iterate `step` (dict -> dict of the same keys) from `start` until no
    value moves by `tol` or more; more than n_max steps is an error naming `what`."""
    x = start
    for _ in range(n_max):
        new = step(x)
        moved = max(abs(new[k] - x[k]) for k in x)
        x = new
        if moved < tol:
            return x
    raise RuntimeError(f"{what} did not settle in {n_max} laps")


@lru_cache(maxsize=None)
def _view(corner: str, cell: str) -> liberty.CellView:
    return liberty.read_cell(lib_path(corner, arcs.cell(cell)), cell)


@lru_cache(maxsize=None)
def _thresholds(corner: str, cell: str) -> dict[str, tuple[float, float]]:
    """(lower, upper) slew thresholds, fractions of the supply, per edge."""
    lib = parse_liberty(lib_path(corner, arcs.cell(cell)).read_text())
    return {e: (float(lib[f"slew_lower_threshold_pct_{e}"]) / 100,
                float(lib[f"slew_upper_threshold_pct_{e}"]) / 100) for e in EDGES}


def _rc_lengths(edge: str, lo: float, hi: float) -> float:
    """Slew of a source stepping behind R into C, in units of RC: a rising
    edge goes lo -> hi of the way, 1 - v = e^{-t/RC}; a falling one hi -> lo."""
    return math.log((1 - lo) / (1 - hi)) if edge == "rise" else math.log(hi / lo)


def _sink_cells(spec: dict) -> dict[str, arcs.Cell]:
    cells = {st.inst: st.cell for st in ro_spec.stages(spec)}
    cells[design.TAP_INST] = arcs.cell(spec["design"]["tap"])
    return cells


def _loaded_net(net: spef.Net, corner: str, edge: str, cells: dict) -> spef.Net:
    """The net with Liberty pin loads on sinks that have no *L."""
    conns = []
    for c in net.sinks():
        inst, _, pin = c.name.partition(":")
        cell = cells.get(inst)
        if cell is None or (c.cell and c.cell != cell.name):
            raise ValueError(f"{net.where}: sink {c.name} ({c.cell}) is not the spec's "
                             f"{cell.name if cell else 'instance'}")
        if c.load is None:
            p = _view(corner, cell.name).pins[pin]
            c = replace(c, load=p.rise_capacitance if edge == "rise" else p.fall_capacitance)
        conns.append(c)
    return replace(net, conns=[net.driver()] + conns)


def _lumped(net: spef.Net) -> float:
    t = net.tree(0.0)
    return sum(t.cap(n) for n in t.order)


def drives(spef_path: Path, corner: str, rundir: Path, spec: dict | None = None) -> list[Drive]:
    """Drive of every (stage, edge), each net written to rundir as one-net SPEF."""
    spec = spec or ro_spec.load()
    stages = ro_spec.stages(spec)
    sp = spef.read(spef_path)
    cells = _sink_cells(spec)
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    nets, load, tab = {}, {}, {}
    for st in stages:
        arc = _view(corner, st.cell.name).arcs[(st.pin, st.cell.output)]
        thr = _thresholds(corner, st.cell.name)
        for e in EDGES:
            n = _loaded_net(sp.net(st.net), corner, e, cells)
            nets[st.index, e] = n
            load[st.index, e] = _lumped(n)
            tab[st.index, e] = (arc.tables[f"cell_{e}"], arc.tables[f"{e}_transition"], thr[e])
    # input edge of stage k for output edge e: the same edge unless it inverts
    flip = {"rise": "fall", "fall": "rise"}
    src = {(st.index, e): (st.index - 1) % len(stages) for st in stages for e in EDGES}
    e_in = {(st.index, e): flip[e] if st.cell.arc(st.pin).inverting else e
            for st in stages for e in EDGES}

    def lap(slew_in: dict) -> dict:
        out = {k: liberty.lookup(tab[k][1], slew_in[k], load[k]) for k in tab}
        return {k: out[src[k], e_in[k]] for k in tab}
    # start: the first slew index
    slew_in = settle(lap, {k: tab[k][1][0][0] for k in tab}, SLEW_TOL, SLEW_ITER_MAX,
                     f"{corner}: ring slews")
    res = []
    for st in stages:
        for e in EDGES:
            k = (st.index, e)
            delay, trans, (vlo, vhi) = tab[k]
            s, c = slew_in[k], load[k]
            slope = liberty.reader.load_slope(delay, s, c)
            tslope = liberty.reader.load_slope(trans, s, c)
            path = rundir / f"{corner}_{st.net}_{e}.spef"
            spef.write(spef.Spef(design=sp.design, nets=[nets[k]]), path)
            res.append(Drive(corner, st.net, st.cell.name, e, c, s, slope / math.log(2),
                             tslope / _rc_lengths(e, vlo, vhi),
                             liberty.lookup(trans, s, 0.0) / (vhi - vlo), path))
    return res


def model_rows(d: Drive, inp: str) -> list[dict]:
    """cli.analyse on the drive's SPEF, R_drv and (for a ramp) source time."""
    return analyse(str(d.spef), d.rdrv, None if inp == "step" else d.ramp)


def run(spefs: dict[str, Path], rundir: Path, spec: dict | None = None
        ) -> tuple[list[Drive], list[Row]]:
    """Drives and per-sink rows (model vs ngspice) of every corner, net, edge, input."""
    spec = spec or ro_spec.load()
    todo, all_drives = [], []
    for corner, path in spefs.items():
        ds = drives(path, corner, Path(rundir) / "spef", spec)
        all_drives += ds
        for d in ds:
            tree = spef.read(d.spef).net(d.net).tree(d.rdrv)
            for inp in INPUTS:
                rows = model_rows(d, inp)
                tt = None if inp == "step" else d.ramp
                todo.append((corner, d, inp, rows, sim.Case(tree, tt, [r["pin"] for r in rows])))
    half = (len(todo) + 1) // 2
    batches = [[c for *_, c in todo[:half]], [c for *_, c in todo[half:]]]
    res = sim.simulate(batches, Path(rundir) / "sim")
    waves = res[0] + res[1]
    out = []
    for (corner, d, inp, rows, case), w in zip(todo, waves):
        cr = sim.crossings(w, ALPHAS)
        # The deck's "step" is an edge of STEP_TT, whose crossings come
        # STEP_TT/2 after an ideal step's (to O(STEP_TT^2)): take that off, so
        # that the model's ideal step is compared like with like.
        lag = sim.STEP_TT / 2 if case.tt is None else 0.0
        for r in rows:
            out.append(Row(corner, d.net, r["pin"], d.edge, inp, d.rdrv, case.tt,
                           [r["t10"], r["t50"], r["t90"]], [t - lag for t in cr[r["pin"]]],
                           r["fallback"]))
    return all_drives, out


def report_rows(spefs: dict[str, Path], rundir: Path) -> list[dict]:
    """Per-sink rows for the report: corner, net, pin, edge, input, rdrv, ramp,
    model and ngspice t10/t50/t90, relative and absolute errors."""
    return [r.as_dict() for r in run(spefs, rundir)[1]]


def axis_limit(data) -> float:
    """The histogram's half-width: 1.2 x the largest |value| of every series."""
    return 1.2 * max(abs(x) for d in data for x in d)


def histogram(rows: list[Row], path: Path) -> Path:
    """Relative errors (model - ngspice) at 10/50/90 % over every row, stacked
    by corner; the axis follows the data, the +-5 % bound drawn when in range."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = sorted({r.corner for r in rows})
    fig, axes = plt.subplots(1, 3, figsize=(12, 3.8), sharey=True)
    for k, (ax, p) in enumerate(zip(axes, PCT)):
        data = [[100 * r.err(k) for r in rows if r.corner == c] for c in corners]
        lim = axis_limit(data)
        ax.hist(data, bins=np.linspace(-lim, lim, 41), stacked=True, label=corners)
        if lim >= 5.0:
            for x in (-5.0, 5.0):
                ax.axvline(x, color="k", ls="--", lw=0.8)
        ax.set_title(f"t{p}: worst |err| / max(5 %, 2 ps) = {worst(rows, k).ratio(k):.2g}",
                     fontsize=9)
        ax.set_xlabel(f"t{p} error, % of ngspice")
    axes[0].set_ylabel(f"{len(rows)} sink x edge x input")
    axes[0].legend(fontsize=8)
    fig.suptitle("Ring stage nets: three-moment model vs ngspice (same tree, R_drv from Liberty)",
                 fontsize=10)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)
    return path
