"""Write reports/wire.md and reports/wire_hist.png from fresh measurements.

    python -m agwire.wire.report [OUTDIR]     (default: reports/ of the repo)

All ngspice runs go to a temporary folder that is removed afterwards.  The
planted fault's figures are the test run's (write_fault, called by
agwire.report.write with AGWIRE_REPORT set): the fault is a patch that a test
applies to a copy of this package, never something this module plants.
"""
from __future__ import annotations

import sys
import tempfile
from pathlib import Path

import numpy as np

from . import bench, checks, krylov
from .trees import KINDS
from agwire import files

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases"


def _pct(x: float) -> str:
    return f"{100 * x:+.3f} %"


def worst_signed(values) -> float:
    """The value of the largest magnitude, with its sign (the first of equals)."""
    return max(values, key=abs)


def playback_worst(stage) -> tuple:
    """(row of the largest |played-back t50 / ngspice - 1|, largest |played
    back / brentq on the model - 1|) over the stage-net rows."""
    pb = max(stage, key=lambda r: abs(r.playback - r.spice[1]) / r.spice[1])
    pm = max(abs(r.playback - r.model_exact) / r.model_exact for r in stage)
    return pb, pm


def node_row(kind: str, inp: str, r) -> str:
    """One row of the every-node table: counts in bound, worst (largest) and
    p90 of |error| / bound, before and after the screen."""
    fin = np.isfinite(r.before)
    kr = sum(1 for mo in r.models if mo.startswith("krylov"))
    return (f"| {kind} | {inp} | {len(r.before)} | {int((r.before <= 1).sum())} | "
            f"{np.max(r.before[fin]):.2f} | {int((r.ratio[:, 1] <= 1).sum())} | "
            f"{r.ratio[:, 1].max():.2f} | {r.ratio[:, 0].max():.2f} / "
            f"{np.percentile(r.ratio[:, 0], 90):.2f} | {r.ratio[:, 2].max():.2f} / "
            f"{np.percentile(r.ratio[:, 2], 90):.2f} | {kr} | {r.false_negatives} |")


def in_bound(err: np.ndarray, ref: np.ndarray) -> np.ndarray:
    """Per node: |error| within max(5 % of the reference, 2 ps)."""
    return np.abs(err) <= np.maximum(0.05 * ref, 2e-12)


def population_row(name: str, rel: np.ndarray, inb: np.ndarray, sel: np.ndarray) -> str:
    """One row of the three-moment-path table: nodes, in bound, median and
    worst (largest) |relative error| of the nodes `sel` picks."""
    return (f"| {name} | {sel.sum()} | {inb[sel].sum()} | "
            f"{100 * np.median(np.abs(rel[sel])):.3f} % | "
            f"{100 * np.abs(rel[sel]).max():.1f} % |")


def fault_lines(fig: dict) -> list[str]:
    """The planted m2 sign fault's section, from the figures a test run measured
    (tests/test_wire_fault.py: figures["wire_fault"] and ["wire_fault_stage"]);
    [] when the run did not measure it."""
    f, s = fig.get("wire_fault"), fig.get("wire_fault_stage")
    if f is None and s is None:
        return []
    if f is None or s is None:
        missing = "wire_fault" if f is None else "wire_fault_stage"
        raise ValueError(f"the planted m2 fault's figures lack {missing}: the run measured half of it")
    return ["# Wire delay: the planted fault, m2 with the wrong sign", "",
            "Measured by tests/test_wire_fault.py in the test run (`make report`): a deliberate "
            "test bug (tests/faults/wire_m2_wrong_sign.patch) applied to a copy of agwire/wire, whose "
            "moment recursion then gives every node's m2, and so m3, the wrong sign.", "",
            f"Random tree (seed {f['seed']}, {f['nodes']} nodes, {f['rdrv']:g} ohm): correct "
            f"worst |err|/bound {f['ok_ratio']:.2f}; faulty formulas worst {_pct(f['fault_rel'])} "
            f"({f['fault_abs'] * 1e12:+.2f} ps, |err|/bound {f['fault_ratio']:.2f}).",
            f"Stage net: faulty formulas worst |err|/bound {s['ratio']:.2f} ({_pct(s['rel'])}): "
            "the 50 % check alone cannot see this fault on a driver-dominated net; the sign "
            f"screen in `node_delay` (moments must alternate in sign) refused it in "
            f"{s['refused']} of {s['cases']} cases (sinks x drivers x inputs).", ""]


def write_fault(fig: dict, out: Path) -> None:
    """out/wire_fault.md, when the run measured the planted fault."""
    lines = fault_lines(fig)
    if lines:
        out.mkdir(parents=True, exist_ok=True)
        files.write_text(out / "wire_fault.md", "\n".join(lines))


def build(outdir: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    outdir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="agwire_wire_report_") as tmp:
        tmp = Path(tmp)
        tight = checks.spice_selfcheck(tmp, "tight")
        default = checks.spice_selfcheck(tmp, "default")
        stage = checks.stage_check(tmp, CASES / "stage_net.spef")
        stiff = checks.stiff_check(tmp, CASES / "stiff10.spef")
        pop = checks.population_errors(tmp, seed=1)
    nodes = {(k, i): checks.every_node(k, tt) for k in KINDS for i, tt in checks.NODE_INPUTS.items()}
    bench_rows = [(n, *bench.run(n)) for n in (10 ** 3, 10 ** 4, 10 ** 5, 10 ** 6)]

    L = ["# Wire delay: measured figures", "",
         "Generated by `python -m agwire.wire.report` (fresh ngspice runs, fixed seeds).",
         "Errors are (estimate - reference) / reference; crossing times from the start of",
         "the input edge; \"bound\" is max(5 %, 2 ps).", "",
         "## ngspice against the exact (eigen) solution",
         "", "Worst error over every node of 4 random trees (seed 7, driver 0/0/100/1000 ohm),",
         "the stiff tree and the stage net; step and 50 ps ramp.", "",
         "| input | point | our settings | ngspice defaults |", "|---|---|---|---|"]
    for key in sorted(tight):
        e, tr, n = tight[key]
        d, dtr, dn = default[key]
        L.append(f"| {key[0]} | {key[1]} % | {e:.1e} ({tr}/{n}) | {d:.1e} ({dtr}/{dn}) |")
    L += ["", "Our settings: reltol 1e-6, abstol 1e-15, vntol 1e-9, chgtol 1e-22, "
          "tmax <= run/20000 and <= 1e-3 x the smallest probed Elmore delay.", ""]

    L += ["## Stage net (tests/cases/stage_net.spef), explicit delay vs ngspice", "",
          "200 um of met1/met2, 3 sinks; step and 40 ps ramp.", "",
          "| rdrv | input | pin | t10 err | t50 err | t90 err | t50 err (ps) | fallback |",
          "|---|---|---|---|---|---|---|---|"]
    for r in stage:
        L.append(f"| {r.rdrv:g} | {r.inp} | {r.pin} | {_pct(r.err(0))} | {_pct(r.err(1))} | "
                 f"{_pct(r.err(2))} | {(r.explicit[1] - r.spice[1]) * 1e12:+.4f} | {r.fallback} |")
    for inp in ("step", "ramp"):
        sel = [r for r in stage if r.inp == inp]
        L.append(f"\nWorst {inp}: " + ", ".join(
            f"t{p} {_pct(worst_signed(r.err(k) for r in sel))}"
            for k, p in enumerate(checks.PCT)))
    pb, pm = playback_worst(stage)
    L += ["", "## Two-pole model played back in ngspice (two RC sections + VCVS)", "",
          f"50 % of the played-back model vs the full tree: worst "
          f"{_pct((pb.playback - pb.spice[1]) / pb.spice[1])} (rdrv {pb.rdrv:g}, {pb.inp}, {pb.pin}); "
          f"vs brentq on the model: worst {pm:.1e} relative.", ""]

    L += ["## Stiff 10-capacitor tree (tests/cases/stiff10.spef, ideal source)", "",
          "Explicit delay vs eigen exact; in brackets the fallback taken.", "",
          "| node | t10 | t50 | t90 | explicit vs two-pole root (t50) |", "|---|---|---|---|---|"]
    for r in stiff:
        cells = [f"{_pct((x - e) / e)} [{f}]" for x, e, f in zip(r.explicit, r.eigen, r.fallback)]
        me = r.model_exact[1]
        mx = f"{_pct((r.explicit[1] - me) / me)}" if "single_pole" not in r.fallback[1] \
            else "n/a (single pole used)"
        L.append(f"| {r.node} | " + " | ".join(cells) + f" | {mx} |")
    L += ["", "l4:A is C4 of Figure 1 in \"An Explicit RC-Circuit Delay Approximation Based on",
          "the First Three Moments of the Impulse Response\" (Tutuianu, Dartu and Pileggi,",
          "Section 3.2).  Nodes near the source whose response is fast but",
          "whose moments are dominated by slow distant poles (l1, l8, l9, and l2/l3 at",
          "10/50 %) are beyond any three-moment model; they are flagged by a fallback.", ""]

    L += ["## Planted fault: m2 with the wrong sign", "",
          "Measured by the test run, not here (a planted fault is a patch that a test applies "
          "to a copy of the code): [wire_fault.md](wire_fault.md).", ""]

    L += ["## Every node of four kinds of trees: the screen and the Krylov fallback", "",
          f"{checks.NODE_TREES} trees of each kind (numpy default_rng({checks.NODE_SEED}), "
          "agwire/wire/trees.py), every node a sink, against the exact eigen solution.  "
          "*Before*: the three-moment path alone (explicit delay, or its named fallback); "
          "*after*: what is reported, the three-moment answer where the screen trusts it and "
          f"the Krylov model (order {krylov.Q_MIN}-{krylov.Q_MAX}, by convergence) elsewhere "
          "(agwire/wire/delays.py).  Bound max(5 %, 2 ps).  False negatives: nodes the screen "
          "trusted whose three-moment t50 was outside the bound.", "",
          "| kind | input | nodes | t50 in bound, before | worst before | t50 in bound, after "
          "| worst after | t10 worst / p90 | t90 worst / p90 | Krylov used | false negatives |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (k, i), r in nodes.items():
        L.append(node_row(k, i, r))
    L += ["", "Worst and p90 are |error| / bound; t10 and t90 are reported, not gated.", "",
          "![every node, before and after](wire_hist.png)", "",
          "## The O(n) engine (`python -m agwire.wire.bench`)", "",
          "Moments m0..m3 and every node's explicit 50 % delay (step) on random trees, "
          "one core, best of 3 (agwire/wire/engine.py: two sparse triangular solves per "
          "order).", "", "| nodes | time (s) | per node (ns) | growth exponent | "
          "explicit not taken |", "|---|---|---|---|---|"]
    for j, (n, sec, bad) in enumerate(bench_rows):
        g = (f"{np.log(sec / bench_rows[j - 1][1]) / np.log(n / bench_rows[j - 1][0]):.2f}"
             if j else "-")
        L.append(f"| {n:.0e} | {sec:.4f} | {sec / n * 1e9:.0f} | {g} | {bad} |")
    L.append("")

    rel = pop["rel"]
    inb = in_bound(pop["abs"], pop["ref"])
    none = pop["fallback"] == "none"
    drv = pop["rdrv"] > 0
    L += ["## The three-moment path alone against ngspice", "",
          f"{len(rel)} nodes of 24 random trees (numpy default_rng(1), 5-40 nodes, driver",
          "0/100/300/1000/2000 ohm), step input, explicit delay vs ngspice (the fallback",
          "above is what is reported for the nodes past the bound here).", "",
          "| set | nodes | within bound | median abs err | worst abs err |", "|---|---|---|---|---|"]
    for name, sel in (("all", np.ones_like(none)), ("driver > 0", drv), ("driver = 0", ~drv),
                      ("no fallback", none), ("fallback taken", ~none)):
        if sel.sum():
            L.append(population_row(name, rel, inb, sel))
    L.append("")
    files.write_text(outdir / "wire.md", "\n".join(L))

    # histogram: every node of the four kinds, t50 against the exact solution,
    # before (three-moment path alone) and after (screen + Krylov fallback)
    L_hist = np.concatenate([r.ratio[:, 1] for r in nodes.values()])
    B_hist = np.concatenate([r.before for r in nodes.values()])
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    bins = np.logspace(-4, 2, 61)
    clip = lambda v: np.clip(v[np.isfinite(v)], 1.01e-4, 99)
    ax.hist([clip(B_hist), clip(L_hist)], bins=bins, label=["before", "after"],
            color=["C1", "C0"], alpha=0.7, histtype="stepfilled")
    ax.axvline(1.0, color="k", lw=0.8)
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.set_xlabel("|t50 - exact| / max(5 %, 2 ps)  (1: the bound)")
    ax.set_ylabel("nodes")
    ax.set_title(f"{len(L_hist)} node-inputs: four kinds of random RC trees", fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    files.write_bytes_of(fig.savefig, outdir / "wire_hist.png")
    plt.close(fig)

def _main(argv: list[str]) -> int:
    if len(argv) > 1:
        raise ValueError("usage: python -m agwire.wire.report [OUTDIR]")
    build(Path(argv[0]) if argv else REPO / "reports")
    return 0


if __name__ == "__main__":
    from agwire import command
    sys.exit(command.run(_main, None, "agwire.wire.report"))
