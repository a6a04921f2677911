"""Measurements behind the wire tests and reports/wire.md.

Each function runs its ngspice decks under `rundir` (a temp dir) and returns
plain numbers; the tests assert bounds on them, report.py writes them down.
Relative errors are (estimate - reference) / reference; crossing times are
from the start of the input edge.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from agwire import gates, spef
from . import sim
from .cli import analyse
from .exact import exact
from .moments import RCTree
from .trees import random_tree
from .twopole import exact_crossing, node_delay

ALPHAS = (0.1, 0.5, 0.9)
PCT = (10, 50, 90)
# Stage-net input: a saturated ramp of this 0-100 % time (sky130 hd cells
# switch in tens of ps), and the cell-like driver resistances tried.
STAGE_RAMP = 40e-12
STAGE_RDRV = (300.0, 2000.0)


def bound(t_ref: float) -> float:
    """The accuracy asked of a delay estimate: 5 % or 2 ps, whichever is larger."""
    return max(0.05 * abs(t_ref), 2e-12)


def ratio(t: float, t_ref: float) -> float:
    """|t - t_ref| / bound(t_ref): the figure gates.WIRE_DELAY holds."""
    return abs(t - t_ref) / bound(t_ref)


def node_misses(delays: dict[str, tuple[float, float]]) -> list[str]:
    """Every node of `delays` ({node: (estimate, reference) [s]}) whose
    estimate is past gates.WIRE_DELAY of its reference, one line each naming
    the node; each node is judged on its own (a NaN passes no gate)."""
    out = []
    for n, (t, t_ref) in delays.items():
        r = ratio(t, t_ref)
        if not gates.WIRE_DELAY.passes(r):
            out.append(f"{n}: {t * 1e12:.4g} ps against {t_ref * 1e12:.4g} ps, "
                       f"{r:.3g} x the bound")
    return out


def probes(tree: RCTree) -> list[str]:
    """All nodes except one tied to the ideal source."""
    return [n for n in tree.order if not (n == tree.driver and tree.rdrv == 0.0)]


# ---------------------------------------- ngspice against the exact solution
def selfcheck_trees() -> list[RCTree]:
    """Random trees (seed 7) with and without driver resistance, plus the
    stiff tree and the stage net: the reference set for ngspice's accuracy."""
    here = Path(__file__).resolve().parents[2] / "tests" / "cases"
    rng = np.random.default_rng(7)
    trees = [random_tree(rng, 15, rd, f"self{k}") for k, rd in enumerate((0.0, 0.0, 100.0, 1000.0))]
    trees.append(spef.read(here / "stiff10.spef").net("stiff").tree(0.0))
    trees.append(spef.read(here / "stage_net.spef").net("n_stage").tree(500.0))
    return trees


def spice_selfcheck(rundir: Path, settings: str, trees: list[RCTree] | None = None) -> dict:
    """Worst |ngspice - eigen exact| / exact per input and percent point.

    Returns {("step"|"ramp", pct): (worst relative error, tree, node)}.
    """
    trees = trees or selfcheck_trees()
    out = {}
    for inp, tt in (("step", None), ("ramp", 50e-12)):
        cases = [sim.Case(t, tt, probes(t)) for t in trees]
        half = (len(cases) + 1) // 2
        res = sim.simulate([cases[:half], cases[half:]], Path(rundir) / f"{settings}_{inp}",
                           settings)
        waves = res[0] + res[1]
        for t, w in zip(trees, waves):
            ex = exact(t)
            cr = sim.crossings(w, ALPHAS)
            for n in w:
                i = ex.index(n)
                for a, pct, ts in zip(ALPHAS, PCT, cr[n]):
                    te = ex.crossing(i, a, sim.STEP_TT if tt is None else tt)
                    e = abs(ts - te) / te
                    if e > out.get((inp, pct), (-1.0,))[0]:
                        out[(inp, pct)] = (e, t.name, n)
    return out


# --------------------------- stage net: explicit delay and played-back model
@dataclass
class StageRow:
    rdrv: float
    inp: str                 # "step" or "ramp"
    pin: str
    explicit: list[float]    # t10, t50, t90 from the CLI path
    fallback: str
    spice: list[float]       # the tree in ngspice
    playback: float          # 50 % of the two-pole model played back in ngspice
    model_exact: float       # 50 % of the same model by brentq

    def err(self, k: int) -> float:
        return (self.explicit[k] - self.spice[k]) / self.spice[k]


def stage_check(rundir: Path, spef_path: Path, rdrvs=STAGE_RDRV, ramp=STAGE_RAMP) -> list[StageRow]:
    net = spef.read(spef_path).nets[0]
    todo = []
    for rd in rdrvs:
        for inp, tt in (("step", None), ("ramp", ramp)):
            rows = [r for r in analyse(str(spef_path), rd, tt) if r["net"] == net.name]
            tree = net.tree(rd)
            models = {}
            for r in rows:
                d = node_delay(tree.moments()[r["pin"]], ALPHAS, tt)
                if d.model is None:
                    raise ValueError(f"{spef_path}: pin {r['pin']} has no two-pole model "
                                     f"({r['fallback']}): nothing to play back")
                models[f"pb:{r['pin']}"] = d.model
            todo.append((rd, inp, tt, rows, sim.Case(tree, tt, [r["pin"] for r in rows] +
                                                     list(models), models)))
    res = sim.simulate([[c for *_, c in todo]], Path(rundir) / "stage")[0]
    out = []
    for (rd, inp, tt, rows, case), w in zip(todo, res):
        cr = sim.crossings(w, ALPHAS)
        for r in rows:
            m = case.models[f"pb:{r['pin']}"]
            # the deck's "step" is an edge of STEP_TT: compare like with like
            out.append(StageRow(rd, inp, r["pin"], [r["t10"], r["t50"], r["t90"]], r["fallback"],
                                cr[r["pin"]], cr[f"pb:{r['pin']}"][1],
                                exact_crossing(m, 0.5, sim.STEP_TT if tt is None else tt)))
    return out


# ---------------------------------------------------------------- stiff tree
@dataclass
class StiffRow:
    node: str
    explicit: list[float]
    fallback: list[str]
    model_exact: list[float | None]   # brentq on the two-pole model (None: no model)
    eigen: list[float]                # ideal step
    eigen_edge: list[float]           # the STEP_TT edge ngspice is given
    spice: list[float]


def stiff_check(rundir: Path, spef_path: Path) -> list[StiffRow]:
    tree = spef.read(spef_path).net("stiff").tree(0.0)
    ex = exact(tree)
    mom = tree.moments()
    nodes = probes(tree)
    w = sim.simulate([[sim.Case(tree, None, nodes)]], Path(rundir) / "stiff")[0][0]
    cr = sim.crossings(w, ALPHAS)
    rows = []
    for n in nodes:
        d = node_delay(mom[n], ALPHAS)
        i = ex.index(n)
        rows.append(StiffRow(
            n, [c.t for c in d.crossings], [c.fallback for c in d.crossings],
            [exact_crossing(d.model, a) if d.model else None for a in ALPHAS],
            [ex.crossing(i, a) for a in ALPHAS],
            [ex.crossing(i, a, sim.STEP_TT) for a in ALPHAS], cr[n]))
    return rows


# ------------------------------------------------- histogram over many trees
def population_errors(rundir: Path, seed: int = 1, ntrees: int = 24) -> dict[str, np.ndarray]:
    """50 % step errors (explicit vs ngspice) over every node of random trees
    (numpy default_rng(seed); driver 0-2 kohm, 5-40 nodes).  Returns the
    relative errors, the absolute errors (s), the fallback, the driver
    resistance and the ngspice reference time of each node."""
    rng = np.random.default_rng(seed)
    trees = []
    for k in range(ntrees):
        rd = float(rng.choice([0.0, 100.0, 300.0, 1000.0, 2000.0]))
        trees.append(random_tree(rng, int(rng.integers(5, 41)), rd, f"pop{k}"))
    batches = [[sim.Case(t, None, probes(t)) for t in trees[i::2]] for i in range(2)]
    res = sim.simulate(batches, Path(rundir) / "population")
    rel, ab, fb, rd, ref = [], [], [], [], []
    for b, waves in zip(batches, res):
        for c, w in zip(b, waves):
            mom = c.tree.moments()
            cr = sim.crossings(w, (0.5,))
            for n in w:
                x = node_delay(mom[n], (0.5,)).crossings[0]
                rel.append((x.t - cr[n][0]) / cr[n][0])
                ab.append(x.t - cr[n][0])
                fb.append(x.fallback)
                rd.append(c.tree.rdrv)
                ref.append(cr[n][0])
    return {"rel": np.array(rel), "abs": np.array(ab), "fallback": np.array(fb),
            "rdrv": np.array(rd), "ref": np.array(ref)}


# ---------------------------------------------------------------- every node
NODE_SEED = 20261217
NODE_TREES = 8                   # per kind: 8 x 4 kinds x 3 inputs, about 30 s
NODE_INPUTS = {"step": None, "ramp 50 ps": 50e-12, "ramp 500 ps": 500e-12}


@dataclass
class EveryNode:
    """One kind of tree under one input, every node (eigen exact the reference)."""
    ratio: np.ndarray            # |t - exact| / bound, shape (nodes, 3): t10, t50, t90 as reported
    rel: np.ndarray              # (t - exact) / exact, same shape
    before: np.ndarray           # t50 |error| / bound of the three-moment path alone (inf: none)
    models: list[str]            # the model each node's times came from
    false_negatives: int         # nodes the screen trusted whose three-moment t50 was out of bound
    t50: dict[str, tuple[float, float]] = field(default_factory=dict)
                                 # {"tree node": (t50, exact t50)}, what node_misses judges


def every_node(kind: str, tt: float | None, ntrees: int = NODE_TREES, seed: int = NODE_SEED
               ) -> EveryNode:
    from .delays import tree_delays
    from .trees import KINDS
    rng = np.random.default_rng(seed)
    rs, rel, before, models, fn, t50 = [], [], [], [], 0, {}
    for k in range(ntrees):
        tree = KINDS[kind](rng, k)
        ex = exact(tree)
        for n, r in tree_delays(tree, tt=tt).items():
            i = ex.index(n)
            ref = [ex.crossing(i, a, tt) for a in ALPHAS]
            rs.append([ratio(t, e) for t, e in zip(r.times, ref)])
            t50[f"{tree.name} {n}"] = (r.times[1], ref[1])
            # a node behind the driver with no capacitance of its own jumps at t = 0
            rel.append([(t - e) / e if e > 0 else np.nan for t, e in zip(r.times, ref)])
            b = abs(r.explicit[1] - ref[1]) / bound(ref[1]) if r.explicit else np.inf
            before.append(b)
            models.append(r.model)
            fn += int(r.model == "explicit" and b > 1.0)
    return EveryNode(np.array(rs), np.array(rel), np.array(before), models, fn, t50)
