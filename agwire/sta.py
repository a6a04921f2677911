"""Run OpenSTA on a rendered Tcl script and read the numbers it reports.

A run passes only if OpenSTA exits 0, the script reaches its last line (it
prints SENTINEL), and no output line holds "warning" or "error" (any case):
OpenSTA reports a misread Liberty, SPEF or SDF entry as a warning and then
carries on with a default or a dropped value, so a warning means the numbers
are not those of the files the project wrote.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

STA = os.environ.get("AGWIRE_STA", "sta")
SENTINEL = "agwire-sta-done"
_BAD = re.compile(r"warning|error", re.IGNORECASE)


class StaError(RuntimeError):
    """An OpenSTA run whose output cannot be used."""


def have_sta() -> bool:
    return shutil.which(STA) is not None


def complaints(log: str) -> list[str]:
    """Every line of an OpenSTA log that holds a warning or an error."""
    return [ln for ln in log.splitlines() if _BAD.search(ln)]


def run(script: Path, rundir: Path) -> str:
    """Run `script` with one thread in `rundir`; return stdout + stderr.

    The script must end with `puts {SENTINEL}` (the templates under sta/ do).
    """
    script = Path(script).resolve()
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    if shutil.which(STA) is None:
        raise StaError(f"OpenSTA ({STA}) is not on PATH: cannot run {script}")
    proc = subprocess.run(
        [STA, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
        cwd=rundir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        stdin=subprocess.DEVNULL)
    log = proc.stdout
    (rundir / (script.stem + ".log")).write_text(log)
    bad = complaints(log)
    if proc.returncode != 0 or bad or SENTINEL not in log.splitlines():
        why = (f"{len(bad)} warning/error line(s): " + " | ".join(bad[:5]) if bad
               else f"exit code {proc.returncode}" if proc.returncode
               else f"script did not reach its end ({SENTINEL!r} not printed)")
        tail = "\n".join(log.strip().splitlines()[-6:])
        raise StaError(f"OpenSTA on {script}: {why}\n{tail}")
    return log


@dataclass(frozen=True)
class PathRow:
    """One pin of a `report_checks -fields {slew cap input_pin}` full path, library units."""
    pin: str
    rising: bool
    slew: float
    delay: float
    time: float


_ROW = re.compile(r"^\s*((?:-?[0-9.]+\s+){3,4})([\^v])\s+(\S+)\s+\(.*\)\s*$")


def path_rows(report: str) -> list[PathRow]:
    rows = []
    for ln in report.splitlines():
        m = _ROW.match(ln)
        if m:
            try:
                nums = [float(x) for x in m.group(1).split()]
            except ValueError:          # "1.2.3": the row's form, not a number
                raise StaError(f"OpenSTA report row not read: {ln.strip()!r}") from None
            rows.append(PathRow(m.group(3), m.group(2) == "^", nums[-3], nums[-2], nums[-1]))
    return rows


def path_section(log: str, marker: str, script: Path | str = "") -> list[PathRow]:
    """The path rows printed after `puts "<marker>"` and before the next marker
    line (`agwire-...`)."""
    lines = log.splitlines()
    try:
        i = lines.index(marker)
    except ValueError:
        raise StaError(f"OpenSTA output of {script} has no section {marker!r}") from None
    j = next((k for k in range(i + 1, len(lines)) if lines[k].startswith("agwire-")),
             len(lines))
    rows = path_rows("\n".join(lines[i + 1:j]))
    if not rows:
        raise StaError(f"OpenSTA output of {script}: no path under {marker!r}")
    return rows


def path_times(log: str, marker: str, pins, script: Path | str = "") -> tuple[dict, dict]:
    """(arrival, slew) [s] of every pin of the path printed under `marker`,
    in the order of `pins`; a pin missing from the report is an error."""
    rows = path_section(log, marker, script)
    arr = {r.pin: r.time * 1e-9 for r in rows}
    sl = {r.pin: r.slew * 1e-9 for r in rows}
    missing = [p for p in pins if p not in arr]
    if missing:
        raise StaError(f"OpenSTA report of {script} lacks pins {missing}")
    return {p: arr[p] for p in pins}, {p: sl[p] for p in pins}
