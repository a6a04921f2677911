"""Run ngspice in batch mode and read its raw files.

One ngspice process is one thread (`num_threads=1` in every deck, OMP off in
the environment); callers give each worker its own run folder.  A run that
fails, does not converge, or leaves a raw file missing raises SpiceError naming
the deck: nothing downstream ever sees a default value.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

NGSPICE = os.environ.get("AGWIRE_NGSPICE", "ngspice")

# Lines that mean the run's numbers are not to be trusted, even if ngspice
# exits 0 (it does after many of these in batch mode).
_FATAL = re.compile(
    r"(timestep too small|singular matrix|no convergence|"
    r"could not find a valid|error on line|unknown (?:subckt|model|parameter)|"
    r"fatal error|simulation\(s\) aborted|cannot open|unable to find definition|"
    r"measure .* failed|tran simulation\(s\) aborted|too many parameters|"
    r"too few parameters|incomplete or empty netlist|simulation interrupted)",
    re.IGNORECASE,
)


class SpiceError(RuntimeError):
    """An ngspice run that cannot be used."""


def spiceinit(kit_combined: Path | None) -> str:
    """The .spiceinit text for a run folder.

    sky130's combined models need ngbehavior=hsa (nf vs W) and load faster with
    nomodcheck; read it from the kit when one is given, so it follows the kit.
    """
    lines = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]
    if kit_combined is not None:
        src = kit_combined / "spinit"
        if src.is_file():
            lines = ["set num_threads=1"] + [
                ln for ln in src.read_text().splitlines()
                if ln.strip() and not ln.lstrip().startswith("*")
            ]
    return "\n".join(lines) + "\n"


def run(deck: Path, rundir: Path, raws: list[str] | tuple[str, ...] = (),
        kit_combined: Path | None = None) -> str:
    """Run `deck` in `rundir` with ngspice -b; return its log.

    `raws` are the raw files the deck must leave behind; any that is missing
    or empty is an error.  Stale copies are removed first so that an old file
    is never read as a new result.
    """
    deck = Path(deck)
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(spiceinit(kit_combined))
    for r in raws:
        (rundir / r).unlink(missing_ok=True)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    log_path = rundir / (deck.stem + ".log")
    if shutil.which(NGSPICE) is None:
        raise SpiceError(f"ngspice ({NGSPICE}) is not on PATH: cannot run deck {deck}")
    proc = subprocess.run(
        [NGSPICE, "-b", "-o", str(log_path), str(deck.resolve())],
        cwd=rundir, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
        text=True,
    )
    log = (log_path.read_text(errors="replace") if log_path.exists() else "") + proc.stdout
    judge(log, proc.returncode, deck, rundir, raws, f" (log {log_path})")
    return log


def judge(log: str, returncode: int, deck: Path, rundir: Path, raws, where: str = "") -> None:
    """Raise SpiceError if a run's log or exit code says its numbers are not
    to be trusted, or a raw file it must leave is missing or empty."""
    # The title line echoes the deck's own words; judge only ngspice's.
    judged = "\n".join(ln for ln in log.splitlines() if not ln.startswith("Circuit:"))
    bad = _FATAL.search(judged)
    if returncode != 0 or bad:
        for r in raws:  # a partial raw file must not be mistaken for a result
            (rundir / r).unlink(missing_ok=True)
        found = [ln.strip() for ln in judged.splitlines() if _FATAL.search(ln)]
        why = "; ".join(dict.fromkeys(found)) if found else f"exit code {returncode}"
        raise SpiceError(f"ngspice failed on deck {deck}: {why[:2000]}{where}")
    for r in raws:
        p = rundir / r
        if not p.is_file() or p.stat().st_size == 0:
            raise SpiceError(f"ngspice left no raw file {p} for deck {deck}{where}")


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Read an ngspice raw file (binary or ascii, real data, one plot).

    Returns {vector name (lower case): array}.  The independent variable is
    under its own name ('time' for tran).
    """
    path = Path(path)
    data = path.read_bytes()
    if not data:
        raise SpiceError(f"{path}: empty raw file")
    try:
        return _read_raw(path, data)
    except ValueError as e:           # a header line cut short
        raise SpiceError(f"{path}: not a whole ngspice raw file ({e})") from None


def _read_raw(path: Path, data: bytes) -> dict[str, np.ndarray]:
    names: list[str] = []
    nvars = npoints = None
    pos = 0
    flags = ""
    while True:
        end = data.index(b"\n", pos)
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        key, _, val = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            flags = val.strip().lower()
        elif key == "no. variables":
            nvars = int(val)
        elif key == "no. points":
            npoints = int(val)
        elif key == "variables":
            if nvars is None:
                raise SpiceError(f"{path}: raw header has Variables before No. Variables")
            for _ in range(nvars):
                end = data.index(b"\n", pos)
                parts = data[pos:end].decode("latin-1").split()
                pos = end + 1
                names.append(parts[1].lower())
        elif key in ("binary", "values"):
            break
    if nvars is None or npoints is None:
        raise SpiceError(f"{path}: not an ngspice raw file (no variable or point count)")
    if "complex" in flags:
        raise SpiceError(f"{path}: complex raw data is not supported here")
    if key == "binary":
        need = nvars * npoints * 8
        arr = np.frombuffer(data, dtype="<f8", count=nvars * npoints, offset=pos) \
            if len(data) - pos >= need else None
        if arr is None:
            raise SpiceError(f"{path}: raw file truncated ({len(data) - pos} of {need} bytes)")
        arr = arr.reshape(npoints, nvars)
    else:
        toks = data[pos:].decode("latin-1").split()
        vals = []
        i = 0
        for _ in range(npoints):
            i += 1  # point index
            vals.append([float(t) for t in toks[i:i + nvars]])
            i += nvars
        arr = np.asarray(vals)
        if arr.shape != (npoints, nvars):
            raise SpiceError(f"{path}: raw file truncated")
    out = {n: arr[:, k].copy() for k, n in enumerate(names)}
    if not np.all(np.isfinite(arr)):
        raise SpiceError(f"{path}: raw file holds non-finite values")
    return out


def have_ngspice() -> bool:
    return shutil.which(NGSPICE) is not None
