"""Benchmark of a characterisation (`make bench`): the six cells at one
corner on a fixed number of workers, and reports/perf.md from that run.

    python -m agwire.char.bench [--workers 2] [--corner tt_085C_1v60] [--out reports]
    python -m agwire.char.bench --only VARIANT [--json]     (one row, printed)

Each variant of VARIANTS characterises the six cells afresh in a process of
its own (so that each one's peak memory is its own) and measures: wall time,
the summed ngspice analysis time (ngspice's own `rusage` after every chunk),
their ratio (workers x wall / analysis: 1 would be every core analysing all
the time), points per second, and the peak memory of the largest child
process (ngspice, or a libngspice worker) and of the variant's Python
process.  The variants differ in the chunks' order (given: as made; longest:
the costliest first), the extraction cache (cold: emptied first) and how
chunks reach ngspice (tables.RUNNER).  Then one chunk of REPEAT_CELL's
points runs REPEATS times in one ngspice process, reset between, for the
analysis time of each run.  Not a timed test.
"""
from __future__ import annotations

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from .. import arcs, command, files, liberty
from ..decks import render
from . import netlist, spice, tables
from .kit import Kit

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "make bench"
# name: (chunk order, extraction cache emptied first, runner); run in this
# order, the cold one first (it fills the cache the others read).
VARIANTS = {
    "before": ("given", True, "chunk"),
    "after": ("longest", False, "chunk"),
    "batch": ("longest", False, "batch"),
    "shared": ("longest", False, "shared"),
}
# Goals of the characterisation's speed: the ratio, and memory per worker
# (the largest child process and a worker's share of the Python parent).
RATIO_GOAL = 1.3
MB_PER_WORKER_GOAL = 300
# One process running on: the same chunk REPEATS times in one ngspice -b.
REPEAT_CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
REPEATS = 4


class BenchError(RuntimeError):
    pass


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
    if not a.analysis > 0:
        raise BenchError(f"{runner}: no ngspice analysis time was reported")
    return dict(workers=workers, corner=corner, input=input, order=order, cold=cold,
                runner=runner, loads=a.loads,
                wall=wall, analysis=a.analysis, ratio=workers * wall / a.analysis,
                points=a.points, pps=a.points / wall, processes=a.processes,
                child_mb=resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024,
                self_mb=resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024)


def repeat(corner: str, times: int = REPEATS, cell: str = REPEAT_CELL) -> dict:
    """The first chunk of `cell`'s points at `corner` (its grid, pin
    capacitance and input-pin points, the committed library's input edges),
    `times` times in one ngspice -b, the circuit reset between; the analysis
    time ngspice reports after each."""
    kit = Kit()
    c = arcs.cell(cell)
    drive = liberty.read_drive(ROOT / "lib" / corner / f"{c.name}.lib", c.name)
    sub = netlist.get(kit, c.name, "extracted")
    pts = tables.grid_points(tables.SLEWS, tables.loads(c, corner))
    pts.append(tables.Point(tables.CAP_SLEW, tables.CAP_LOAD))
    jobs = [tables._Job(c, a, corner, "extracted", sub, pts, drive) for a in c.arcs]
    jobs += [tables._Job(c, h, corner, "extracted", sub,
                         [tables.Point(s, tables.CAP_LOAD) for s in tables.SLEWS], drive)
             for h in c.hidden]
    with tempfile.TemporaryDirectory(prefix="agwire-bench-repeat-") as tmp:
        tmp = Path(tmp)
        ch = tables._chunks(kit, tables._groups(jobs)[0], tmp)[0]
        deck = tmp / "repeat.sp"
        deck.write_text(render("char.sp", circuit=ch.text,
                               chunks="\nreset\n".join([ch.lines] * times)))
        log = spice.run(deck, tmp, ch.raws, kit.combined)
    secs = [float(x) for x in re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)]
    if len(secs) != times:
        raise BenchError(f"{deck}: {len(secs)} analysis times reported for {times} runs")
    return dict(cell=c.short, corner=corner, points=len(ch.items), analysis=secs)


def row(name: str, r: dict) -> str:
    per_worker = r["child_mb"] + r["self_mb"] / r["workers"]
    return (f"| {name} | {r['order']} | {'cold' if r['cold'] else 'warm'} | {r['runner']} | "
            f"{r['loads']} | {r['wall']:.1f} | {r['analysis']:.1f} | {r['ratio']:.2f} | "
            f"{r['pps']:.2f} | {r['child_mb']:.0f} | {r['self_mb']:.0f} | {per_worker:.0f} |")


HEAD = ("| variant | chunk order | extraction cache | runner | model loads | wall (s) "
        "| analysis (s) | ratio | points/s | largest child (MB) | Python (MB) | per worker (MB) |\n"
        "|---|---|---|---|---|---|---|---|---|---|---|---|")


def _variant(name: str, workers: int, corner: str) -> dict:
    """One variant in a process of its own: its peak memory is its own."""
    p = subprocess.run([sys.executable, "-m", "agwire.char.bench", "--only", name, "--json",
                        "--workers", str(workers), "--corner", corner],
                       stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if p.returncode:
        tail = " | ".join(p.stderr.strip().splitlines()[-3:])
        raise BenchError(f"variant {name} failed (exit {p.returncode}): {tail}")
    return json.loads(p.stdout.strip().splitlines()[-1])


def report(got: dict[str, dict], rep: dict, workers: int, corner: str) -> str:
    meets = lambda r: (r["ratio"] <= RATIO_GOAL  # noqa: E731
                       and r["child_mb"] + r["self_mb"] / r["workers"] <= MB_PER_WORKER_GOAL)
    runners = {n: r for n, r in got.items() if VARIANTS[n][0] == "longest" and not VARIANTS[n][1]}
    fastest = min(runners, key=lambda n: runners[n]["wall"])
    slower = ", ".join(f"{r['runner']} by {100 * (r['wall'] / runners[fastest]['wall'] - 1):.0f} %"
                       for n, r in runners.items() if n != fastest)
    out = [
        "# Characterisation speed", "",
        f"Written by `{COMMAND}` (`python -m agwire.char.bench --workers {workers} --corner "
        f"{corner}`): every figure below is from that one run.  The six cells at {corner}, "
        "driver-waveform edges (the waveform made first, as `make lib` does), on "
        f"{workers} workers, each variant in a process of its own, one after another.  "
        "Ratio = workers x wall / the summed ngspice analysis time (ngspice's own `rusage "
        "all` after every chunk): 1 would be every core analysing all the time.  Memory: "
        "the peak RSS of the largest child process (an ngspice, or a libngspice worker) and "
        "of the variant's Python process; per worker, the first and a worker's share of the "
        f"second.  Goals: ratio at most {RATIO_GOAL}, at most {MB_PER_WORKER_GOAL} MB per "
        "worker.", "",
        HEAD] + [row(n, r) for n, r in got.items()] + [
        "",
        "Variants: *before*, the chunks in the order they were made and every cell's Magic "
        "extraction run afresh (the cache emptied first); *after*, the costliest chunks "
        "first (a chunk's points times its netlist's element count) and the extractions "
        "read from the cache (`AGWIRE_CACHE`); *batch* and *shared*, the same as *after* "
        "with the chunks given to ngspice otherwise (`tables.RUNNER`): *after* runs one "
        "`ngspice -b` per chunk of at most 64 points; *batch* one `ngspice -b` per cell "
        "running all its chunks one after another; *shared* libngspice in one worker "
        "process per pool thread (`agwire/char/ngshared.py`), holding one circuit and "
        "taking the next chunk as it frees.  Every runner resets the circuit between "
        "chunks (tests/test_speed.py: the same numbers bit for bit).", "",
        f"Goals met by: {', '.join(n for n, r in got.items() if meets(r)) or 'none'}.  "
        f"Fastest runner in this run: {runners[fastest]['runner']} ({slower} slower in wall "
        "time); "
        "`tables.RUNNER` keeps chunk.", "",
        "## One ngspice process running on", "",
        f"The first chunk of {rep['cell']}'s points at {rep['corner']} ({rep['points']} "
        f"points, the committed library's input edges) run {len(rep['analysis'])} times in "
        "one `ngspice -b`, the circuit reset between: analysis "
        + ", ".join(f"{s:.2f}" for s in rep["analysis"])
        + " s.  A chunk's process ends after at most 64 points; a libngspice worker keeps "
        "one process for a whole run.", ""]
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    return command.run(_main, argv, "agwire.char.bench")


def _main(argv: list[str]) -> int:
    ap = command.Parser(prog="python -m agwire.char.bench")
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--corner", default="tt_085C_1v60")
    ap.add_argument("--out", default=str(ROOT / "reports"),
                    help="where perf.md goes (every variant run)")
    ap.add_argument("--only", choices=tuple(VARIANTS),
                    help="run one variant and print its row; no report")
    ap.add_argument("--json", action="store_true", help="with --only: the row as JSON")
    a = ap.parse_args(argv)
    Kit().check_corners([a.corner])    # refused before any simulation
    if a.only:
        order, cold, runner = VARIANTS[a.only]
        r = run(a.workers, a.corner, "driver", order, cold, runner)
        print(json.dumps(r) if a.json else HEAD + "\n" + row(a.only, r))
        return 0
    print(HEAD, flush=True)
    got = {}
    for n in VARIANTS:
        got[n] = _variant(n, a.workers, a.corner)
        print(row(n, got[n]), flush=True)
    rep = repeat(a.corner)
    print(files.write_text(Path(a.out) / "perf.md", report(got, rep, a.workers, a.corner)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
