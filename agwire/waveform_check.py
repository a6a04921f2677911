"""The input waveform's own check: every index_1 row of a library's
normalized_driver_waveform, applied as the characterisation applies it (the
PWL of Drive.points, as liberty.read_drive reads the file back), measured by
ngspice's own .meas at the file's slew thresholds, gives its index slew.

Kept apart from agwire.char.driver (how a waveform is made): the thresholds, the
derate and the voltage come from the file under test, the crossings from
ngspice's meas, and the only thing taken from the project is the PWL that the
characterisation deck is given.  All rows of all files go into one deck, one
source per row, so one ngspice process measures everything.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import gates, liberty
from .char import driver, spice
from .decks import render


class WaveformCheckError(RuntimeError):
    """A file or a run the waveform check cannot use."""


@dataclass(frozen=True)
class Thresholds:
    """A Liberty file's own slew convention: fractions of its voltage."""
    vdd: float
    lo_rise: float
    hi_rise: float
    lo_fall: float
    hi_fall: float
    derate: float


def thresholds(path: Path) -> Thresholds:
    """The slew thresholds, derate and nom_voltage the file states."""
    from liberty.parser import parse_liberty

    path = Path(path)
    try:
        lib = parse_liberty(path.read_text())
        num = lambda k: float(lib[k])
        return Thresholds(num("nom_voltage"),
                          num("slew_lower_threshold_pct_rise") / 100,
                          num("slew_upper_threshold_pct_rise") / 100,
                          num("slew_lower_threshold_pct_fall") / 100,
                          num("slew_upper_threshold_pct_fall") / 100,
                          num("slew_derate_from_library"))
    except Exception as e:  # a missing attribute is None (TypeError); the parser's vary
        raise WaveformCheckError(f"{path}: no slew convention: {e}") from None


@dataclass(frozen=True)
class Row:
    """One source: the rising edge at rise_slew, then the falling edge at fall_slew."""
    label: str
    drive: driver.Drive
    th: Thresholds
    rise_slew: float
    fall_slew: float


@dataclass(frozen=True)
class Measured:
    row: Row
    rise: float    # Liberty slew of the rising edge, by meas [s]
    fall: float

    @property
    def rise_error(self) -> float:
        return self.rise / self.row.rise_slew - 1

    @property
    def fall_error(self) -> float:
        return self.fall / self.row.fall_slew - 1


def rows(label: str, drive: driver.Drive, th: Thresholds) -> list[Row]:
    """One row per index_1 value of both waveforms (paired by position; a
    waveform with fewer rows repeats its last)."""
    r, f = drive.rise.slews, drive.fall.slews
    n = max(len(r), len(f))
    return [Row(f"{label} [{i}]", drive, th, float(r[min(i, len(r) - 1)]),
                float(f[min(i, len(f) - 1)])) for i in range(n)]


def distinct(files) -> list[tuple[list[Path], driver.Drive, Thresholds]]:
    """Each distinct (slew convention, waveform pair) of `files` once, with
    the files that carry it (all files of a corner share one header)."""
    groups: dict[tuple, tuple[list[Path], driver.Drive, Thresholds]] = {}
    for f in files:
        f = Path(f)
        cell = f.stem          # <cell>.lib: one cell per file, as liberty.write names it
        d = liberty.read_drive(f, cell)
        th = thresholds(f)
        key = (th,) + tuple((w.name, w.slews.tobytes(), w.fractions.tobytes(),
                             w.times.tobytes()) for w in (d.rise, d.fall))
        if key in groups:
            groups[key][0].append(f)
        else:
            groups[key] = ([f], d, th)
    return list(groups.values())


_RESULT = re.compile(r"^\s*(w\d+_[rf])\s*=\s*([-+0-9.eE]+)", re.M)
GAP = 50e-12    # before, between and after the two edges


def measure(todo: list[Row], rundir: Path, what: str = "waveform check") -> list[Measured]:
    """Every row as one PWL source in one deck; one ngspice process."""
    if not todo:
        raise WaveformCheckError(f"{what}: nothing to measure")
    longest = max(max(r.drive.rise.duration(r.rise_slew), r.drive.fall.duration(r.fall_slew))
                  for r in todo)
    t_rise, t_fall = GAP, 2 * GAP + longest
    tstop = t_fall + longest + GAP
    sources = []
    for n, r in enumerate(todo):
        pts = r.drive.points(r.rise_slew, t_rise, t_fall, r.th.vdd, fall_slew=r.fall_slew)
        v = r.th.vdd
        sources.append(render(
            "wave_source.sp", n=n, label=r.label, pwl=driver.pwl_text(pts),
            lo_rise=f"{r.th.lo_rise * v:.9g}", hi_rise=f"{r.th.hi_rise * v:.9g}",
            lo_fall=f"{r.th.lo_fall * v:.9g}", hi_fall=f"{r.th.hi_fall * v:.9g}"))
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    deck = rundir / "wave_check.sp"
    # the step only bounds the output grid: meas reads the PWL's own corners
    deck.write_text(render("wave_check.sp", what=what, sources="\n".join(sources),
                           tstep=f"{tstop / 2000:.6g}", tstop=f"{tstop:.6g}"))
    log = spice.run(deck, rundir)
    got: dict[str, float] = {}
    for k, v in _RESULT.findall(log):
        if k in got:
            raise WaveformCheckError(f"deck {deck}: measurement {k} printed twice")
        got[k] = float(v)
    out = []
    for n, r in enumerate(todo):
        missing = [k for k in (f"w{n}_r", f"w{n}_f") if k not in got]
        if missing:
            raise WaveformCheckError(f"deck {deck}: {missing[0]} ({r.label}) not in its log")
        out.append(Measured(r, got[f"w{n}_r"] / r.th.derate, got[f"w{n}_f"] / r.th.derate))
    return out


def misses(ms: list[Measured]) -> list[str]:
    """Every row's rising and falling edge whose measured slew is past
    gates.WAVEFORM_SLEW of its index slew, one line each naming the row and
    the edge; each edge is judged on its own (a NaN passes no gate)."""
    out = []
    for m in ms:
        for edge, err, slew in (("rise", m.rise_error, m.row.rise_slew),
                                ("fall", m.fall_error, m.row.fall_slew)):
            if not gates.WAVEFORM_SLEW.passes(err):
                out.append(f"{m.row.label} {edge} at {slew:.4g} s: {err:+.3e}")
    return out


def worst(ms: list[Measured]) -> tuple[float, Measured, str]:
    """The largest |error| of `ms`: (signed error, its row, "rise" or "fall");
    a NaN error is the worst wherever it is."""
    cand = [(m.rise_error, m, "rise") for m in ms] + [(m.fall_error, m, "fall") for m in ms]
    return max(cand, key=lambda c: (math.isnan(c[0]), abs(c[0])))
