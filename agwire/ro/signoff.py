"""Sign-off of the routed ring: what the tools share, the power grid check
with its KAPWR bridges counted, and the flow's own reports read as gates.

DRC is in `drc`, LVS in `lvs`.  `python -m agwire.ro.signoff [BUILD]` runs
every gate on a finished flow build and prints the figures.
"""
from __future__ import annotations

import json
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from agwire.decks import render


class SignoffError(RuntimeError):
    """A tool failed or an input is not what sign-off needs."""


def need(path: Path, what: str) -> Path:
    """`path` made absolute (tools run in their work folder), or an error."""
    if not Path(path).is_file():
        raise SignoffError(f"{path}: no {what} there")
    return Path(path).resolve()


def run(cmd: list[str], cwd: Path, log: Path) -> float:
    """Run one tool with its output in `log`; seconds taken.  A non-zero exit
    is an error naming the log and quoting its last line."""
    t0 = time.monotonic()
    with open(log, "w") as f:
        r = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL)
    dt = time.monotonic() - t0
    if r.returncode:
        lines = [ln for ln in log.read_text(errors="replace").splitlines() if ln.strip()]
        raise SignoffError(f"{log}: {cmd[0]} failed (exit {r.returncode}): "
                           f"{lines[-1] if lines else 'no output'}")
    return dt


def openroad(script: Path, cwd: Path) -> subprocess.CompletedProcess:
    """`openroad` in batch on `script`, its output captured as text; callers
    check the exit and their script's own done line."""
    return subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                          cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, stdin=subprocess.DEVNULL)


def klayout_script(deck: str, work: Path, **fields) -> str:
    """Render a KLayout Ruby deck into `work` and run it in batch; its output."""
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    stem = Path(deck).stem
    script = work / deck
    script.write_text(render(deck, **fields))
    log = work / f"{stem}.log"
    run(["klayout", "-b", "-r", str(script)], work, log)
    return log.read_text()


# -- the power grid --------------------------------------------------------

@dataclass(frozen=True)
class PsmResult:
    connected: bool        # check_power_grid -net VPWR passed
    bridges: int           # KAPWR bridges found
    codes: tuple[str, ...]  # PSM messages that are not INFO (e.g. PSM-0069)
    seconds: float
    log: Path


def psm(odb: Path, work: Path) -> PsmResult:
    """OpenROAD's check_power_grid on VPWR of `odb`, and its KAPWR bridges counted."""
    odb = need(odb, "OpenROAD database")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    script = work / "psm.tcl"
    script.write_text(render("ro_psm.tcl", odb=odb))
    log = work / "psm.log"
    dt = run(["openroad", "-no_init", "-exit", str(script)], work, log)
    text = log.read_text()
    m = re.search(r"^bridges (\d+)$", text, re.M)
    verdict = re.search(r"^check (passed|failed)", text, re.M)
    if not m or not verdict:
        raise SignoffError(f"{log}: the power grid script did not finish")
    codes = tuple(re.findall(r"\[(?:WARNING|ERROR) (PSM-\d+)\]", text))
    return PsmResult(verdict.group(1) == "passed", int(m.group(1)), codes, dt, log)


# -- the flow's own reports, read as gates -----------------------------------

@dataclass(frozen=True)
class FlowCheck:
    name: str
    count: int      # violations the flow reported; 0 passes
    source: str     # the files read, under the logs folder
    what: str


def _text(p: Path) -> str:
    return need(p, "flow log").read_text(errors="replace")


def _numbers(logs: Path, file: str, pattern: str, what: str) -> list[int]:
    """Every number `pattern` captures in a log; none is an error (the flow
    did not report it, or the log is not the flow's)."""
    got = [int(n) for n in re.findall(pattern, _text(logs / file), re.M)]
    if not got:
        raise SignoffError(f"{logs / file}: no line reporting {what}")
    return got


def _metric(logs: Path, file: str, key: str) -> int:
    p = need(logs / file, "flow metrics")
    try:
        d = json.loads(p.read_text())
    except json.JSONDecodeError as e:
        raise SignoffError(f"{p}: not JSON ({e})") from None
    if key not in d:
        raise SignoffError(f"{p}: no metric {key}")
    return int(d[key])


def antenna(logs: Path) -> FlowCheck:
    """Antenna checks after global and after detailed routing; every one
    counts, so a violation the flow repaired with a diode fails too (the
    ring is meant to need none)."""
    n = 0
    for f in ("5_1_grt.log", "5_2_route.log"):
        n += sum(_numbers(logs, f, r"GRT-0012\] Found (\d+) antenna violations", "GRT antenna"))
        n += sum(_numbers(logs, f, r"ANT-0002\] Found (\d+) net violations", "ANT net violations"))
        n += sum(_numbers(logs, f, r"ANT-0001\] Found (\d+) pin violations", "ANT pin violations"))
    return FlowCheck("antenna", n, "5_1_grt.log, 5_2_route.log",
                     "GRT-0012 antenna, ANT-0002 net and ANT-0001 pin violations")


def route_drc(logs: Path, reports: Path) -> FlowCheck:
    """The detailed router's last violation count and its DRC report."""
    last = _numbers(logs, "5_2_route.log", r"DRT-0199\]\s+Number of violations = (\d+)",
                    "detailed route violations")[-1]
    rpt = reports / "5_route_drc.rpt"
    listed = len(re.findall(r"^\s*violation type:", need(rpt, "route DRC report").read_text(), re.M))
    return FlowCheck("route_drc", last + listed, "5_2_route.log, ../reports/5_route_drc.rpt",
                     "DRT-0199 final 'Number of violations' + entries in 5_route_drc.rpt")


def power_grid(logs: Path, nets=("VPWR", "VGND")) -> FlowCheck:
    """6_report's check_power_grid: each net 'All shapes ... connected'
    (PSM-0040), and no PSM warning or error (unconnected shape/instance)."""
    text = _text(logs / "6_report.log")
    missing = [n for n in nets if not re.search(rf"PSM-0040\] All shapes on net {n} are connected", text)]
    bad = re.findall(r"\[(?:WARNING|ERROR) PSM-\d+\]", text)
    return FlowCheck("power_grid", len(missing) + len(bad), "6_report.log",
                     f"nets of {'/'.join(nets)} without PSM-0040 + PSM warnings/errors")


def floating(logs: Path) -> FlowCheck:
    """report_floating_nets after resizing (its metrics)."""
    n = sum(_metric(logs, "3_4_place_resized.json", f"placeopt__timing__drv__floating__{k}")
            for k in ("nets", "pins"))
    return FlowCheck("floating", n, "3_4_place_resized.json", "floating nets + floating pins")


def placement(logs: Path) -> FlowCheck:
    """check_placement after detailed placement, global routing and fill."""
    n = (_metric(logs, "3_5_place_dp.json", "detailedplace__design__violations")
         + _metric(logs, "5_1_grt.json", "globalroute__design__violations")
         + _metric(logs, "5_3_fillcell.json", "design__violations"))
    return FlowCheck("placement", n, "3_5_place_dp.json, 5_1_grt.json, 5_3_fillcell.json",
                     "check_placement violations")


def flow_checks(logs: Path, reports: Path) -> list[FlowCheck]:
    return [antenna(logs), route_drc(logs, reports), power_grid(logs), floating(logs),
            placement(logs)]


# -- everything, for the report ------------------------------------------------

def main(build: Path, work: Path) -> None:
    from . import drc, flow, lvs
    lay = flow.Layout(build)
    for c in flow_checks(lay.logs, lay.reports):
        print(f"flow {c.name}: {c.count} ({c.what})")
    p = psm(lay.odb, work / "psm")
    print(f"psm VPWR, {p.bridges} bridges: connected={p.connected} "
          f"codes={sorted(set(p.codes))} {p.seconds:.1f} s")
    for r in (drc.magic(lay.gds, work / "magic"), drc.klayout(lay.gds, work / "klayout")):
        print(f"drc {r.tool}: {r.count} {r.rules} {r.seconds:.1f} s")
    r = lvs.run(lay.gds, lay.pwr_verilog, work / "lvs")
    print(f"lvs: {r.verdict!r} match={r.match} extract {r.extract_seconds:.1f} s "
          f"compare {r.compare_seconds:.1f} s")


def _main(argv: list[str]) -> int:
    import tempfile
    from . import flow
    if len(argv) > 1:
        raise ValueError("usage: python -m agwire.ro.signoff [BUILD]")
    build = Path(argv[0]) if argv else flow.BUILD
    with tempfile.TemporaryDirectory(prefix="agwire-signoff-") as tmp:
        main(build, Path(tmp))
    return 0


if __name__ == "__main__":
    import sys
    from agwire import command
    sys.exit(command.run(_main, None, "agwire.ro.signoff"))
