"""Benchmark of a characterisation (`make bench`): the six cells at one
corner on a fixed number of workers.

    python -m agwire.char.bench [--workers 2] [--corner tt_085C_1v60] [--input ramp]
                               [--order given|longest] [--cold] [--runner chunk|batch|shared]

Prints wall time, the summed ngspice analysis time (ngspice's own `rusage
totalanalysistime` of every process), their ratio (workers x wall / analysis:
1 would be every core analysing all the time), points per second, and the
peak memory of the largest ngspice process and of this process.  --cold
empties the extraction cache first (a fresh machine); --order given runs the
chunks in the order they were made (before issue 10), longest the costliest
first; --runner how chunks reach ngspice (tables.RUNNER).  Not a timed
test; reports/perf.md records runs.
"""
from __future__ import annotations

import argparse
import os
import resource
import shutil
import sys
import tempfile
import time

from .. import arcs
from . import netlist, tables
from .kit import Kit


def run(workers: int, corner: str, input: str, order: str, cold: bool,
        runner: str = "chunk") -> dict:
    os.environ["AGWIRE_WORKERS"] = str(workers)
    tables.LONGEST_FIRST = order == "longest"
    tables.RUNNER = runner
    if cold:
        shutil.rmtree(netlist.cache_dir(), ignore_errors=True)
    tables.ACCOUNT.reset()
    kit = Kit()
    t0 = time.perf_counter()
    with tempfile.TemporaryDirectory(prefix="agwire-bench-") as tmp:
        tables.characterise_many(kit, [(c, corner) for c in arcs.CELLS], input=input,
                                 workdir=tmp)
    wall = time.perf_counter() - t0
    a = tables.ACCOUNT
    return dict(workers=workers, corner=corner, input=input, order=order, cold=cold,
                runner=runner, loads=a.loads,
                wall=wall, analysis=a.analysis, ratio=workers * wall / a.analysis,
                points=a.points, pps=a.points / wall, processes=a.processes,
                child_mb=resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024,
                self_mb=resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024)


def row(r: dict) -> str:
    return (f"| {r['workers']} | {r['corner']} | {r['input']} | {r['order']} | "
            f"{'cold' if r['cold'] else 'warm'} | {r['runner']} | {r['loads']} | {r['wall']:.1f} | {r['analysis']:.1f} | "
            f"{r['ratio']:.2f} | {r['pps']:.2f} | {r['child_mb']:.0f} | {r['self_mb']:.0f} |")


HEAD = ("| workers | corner | input | chunk order | extraction cache | runner | model loads "
        "| wall (s) | analysis (s) | ratio | points/s | largest ngspice (MB) | Python (MB) |\n"
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m agwire.char.bench")
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--corner", default="tt_085C_1v60")
    ap.add_argument("--input", choices=("driver", "ramp"), default="driver")
    ap.add_argument("--order", choices=("given", "longest"), default="longest")
    ap.add_argument("--cold", action="store_true")
    ap.add_argument("--runner", choices=("chunk", "batch", "shared"), default="chunk")
    a = ap.parse_args(sys.argv[1:] if argv is None else argv)
    print(HEAD)
    print(row(run(a.workers, a.corner, a.input, a.order, a.cold, a.runner)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
