"""reports/driver.md: the libraries' input waveforms, measured in one run.

    python -m agwire.driver_report [--out reports]

Three measurements, each made afresh by this command (nothing is carried
over from an earlier run):
- the waveform check (agwire.waveform_check) on every committed per-cell file
  (lib/<corner>/ and lib/ramp/<corner>/), at every index_1 row and at the
  geometric midpoints between rows, with the planted rows of tests/test_driver.py;
- the driver waveform's shape per slew at each corner, read from the
  committed files;
- what one shape for all slews would cost: DRIVER_CELL's first arc at
  TARGET, simulated by tables.simulate with the library's per-slew rows and
  with its middle row scaled to every slew.
The gate that holds the check is tests/test_driver.py; this report adds no gate.
"""
from __future__ import annotations

import math
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import arcs, command, files, gates, liberty, sta
from . import waveform_check as wc
from .char import driver, tables
from .char.kit import Kit
from .decks import render_file

ROOT = Path(__file__).resolve().parents[1]
LIB, RAMP_LIB = ROOT / "lib", ROOT / "lib" / "ramp"
CORNERS = ("tt_085C_1v60", "tt_025C_1v80")
TARGET = CORNERS[0]
COMMAND = "python -m agwire.driver_report"
# The shape table's fractions of the swing (all of them rows of driver.FRACTIONS).
SHAPE_AT = (0.02, 0.1, 0.5, 0.9, 0.98)
# One shape for all slews: the middle index row, scaled in time to each slew
# (its 20-80 % slew stays exact, the thresholds being rows of the table).
ONE_SHAPE_ROW = len(tables.SLEWS) // 2
# The points of the one-shape comparison: index slews from the fastest to the
# slowest, loads at the grid's first, fourth (about one chain stage's load)
# and last index.
COST_SLEWS = (0, 2, 3, 8, len(tables.SLEWS) - 1)
COST_LOADS = (0, 3, tables.N_LOADS - 1)
PLANTED = (1.011, 0.989)     # as tests/test_driver.py plants them
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class DriverReportError(RuntimeError):
    """A figure this report cannot stand behind."""


def _files() -> list[Path]:
    out = [root / c / f"{n}.lib" for root in (LIB, RAMP_LIB) for c in CORNERS
           for n in arcs.CELLS]
    missing = [str(f) for f in out if not f.is_file()]
    if missing:
        raise DriverReportError(f"committed Liberty files missing: {', '.join(missing)}")
    return out


def _scaled(d: driver.Drive, k: float) -> driver.Drive:
    """Deliberate test bug (as tests/test_driver.py plants it): every row's
    times multiplied by k, in a copy."""
    w = lambda x: driver.Waveform(x.name, x.slews, x.fractions, x.times * k)  # noqa: E731
    return driver.Drive(d.kind, w(d.rise), w(d.fall))


def _finite(x: float, what: str) -> float:
    if not math.isfinite(x):
        raise DriverReportError(f"{what}: {x!r} is not a number")
    return x


def check_section(rundir: Path) -> list[str]:
    """The waveform check's table, in one ngspice process."""
    groups = wc.distinct(_files())
    todo, keys = [], []
    for fs, d, th in groups:
        key = f"{d.kind} {fs[0].parent.name}"
        keys.append((key, fs, d))
        todo += wc.rows(key, d, th)
        mid = np.sqrt(d.rise.slews[:-1] * d.rise.slews[1:])
        todo += [wc.Row(f"{key} between [{i}]", d, th, float(s), float(s))
                 for i, s in enumerate(mid)]
    d_t, th_t = next((d, th) for fs, d, th in groups
                     if d.kind == "driver" and fs[0].parent.name == TARGET)
    for k in PLANTED:
        todo += wc.rows(f"planted x{k}", _scaled(d_t, k), th_t)
    got = wc.measure(todo, rundir, "reports/driver.md")
    by: dict[str, list[wc.Measured]] = {}
    for m in got:
        by.setdefault(m.row.label.split(" [")[0], []).append(m)
    out = ["## The waveform's own check", "",
           f"Every committed per-cell file (lib/<corner>/ and lib/ramp/<corner>/, "
           f"{len(CORNERS)} corners, {len(_files())} files) is read back with "
           "`liberty.read_drive`.  Each row goes into one deck as the PWL the "
           "characterisation applies (`Drive.points`), and ngspice's `.meas` times it at "
           "the file's own slew thresholds, over its `slew_derate_from_library`.  The "
           f"{len(_files())} files hold {len(groups)} distinct waveform pairs, so one "
           "ngspice process measures them all.  Error = measured / index slew - 1.", "",
           "| kind | corner | waveform | files | index rows | worst error (at slew) |",
           "|---|---|---|---|---|---|"]
    between = []
    for key, fs, d in keys:
        e, m, edge = wc.worst(by[key])
        slew = m.row.rise_slew if edge == "rise" else m.row.fall_slew
        name = (d.rise.name if d.rise.name == d.fall.name
                else f"{d.rise.name}, {d.fall.name}")
        out.append(f"| {d.kind} | {fs[0].parent.name} | {name} | {len(fs)} | {len(by[key])} "
                   f"| {_finite(e, key):+.1e} ({slew * 1e12:.4g} ps) |")
        between += by[f"{key} between"]
    e_b = _finite(wc.worst(between)[0], "between rows")
    planted = [err for k in PLANTED for m in by[f"planted x{k}"]
               for err in (m.rise_error, m.fall_error)]
    caught = sum(not gates.WAVEFORM_SLEW.passes(err) for err in planted)
    out += ["", f"The {len(between)} interpolated rows between index values (geometric "
                f"midpoints) are checked too: the worst is {e_b:+.1e}.  The gate is "
                f"{gates.WAVEFORM_SLEW.hi:.0%} (`gates.WAVEFORM_SLEW`).  The table holds both "
                "thresholds as breakpoints, so a row's slew is exact by construction: what "
                "is left is the 7 digits of the Liberty values and of meas's output.  "
                f"Planted: the {TARGET} driver rows with times x{PLANTED[0]} and "
                f"x{PLANTED[1]} measure {min(planted):+.3e} to {max(planted):+.3e}, and "
                f"{caught} of their {len(planted)} edges fail the gate.", ""]
    return out


def _shape(w: driver.Waveform) -> np.ndarray:
    """Times of SHAPE_AT per row, in units of the row's slew, from its start."""
    idx = [int(np.flatnonzero(np.isclose(w.fractions, f))[0]) for f in SHAPE_AT]
    return w.times[:, idx] / w.slews[:, None]


def _spread(a: np.ndarray) -> np.ndarray:
    return a.max(axis=0) - a.min(axis=0)


def shape_section() -> list[str]:
    cell = driver.DRIVER_CELL
    drives = {c: liberty.read_drive(LIB / c / f"{cell}.lib", cell) for c in CORNERS}
    d = drives[TARGET]
    r, f = _shape(d.rise), _shape(d.fall)
    pct = lambda x: f"{100 * x:g} %"  # noqa: E731
    head = (["slew (ps)"] + [f"rise {pct(x)}" for x in SHAPE_AT]
            + [f"fall {pct(x)}" for x in SHAPE_AT])
    out = ["## Does the shape change with slew?", "",
           "The time at which the edge completes each fraction of its swing, in units of "
           f"the index slew, from the row's start ({driver.END:.1%} of the swing).  Driver "
           f"waveforms at {TARGET}, read from lib/{TARGET}/{cell}.lib:", "",
           "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for i, s in enumerate(d.rise.slews):
        out.append(f"| {s * 1e12:.4g} | " + " | ".join(f"{x:.3f}" for x in (*r[i], *f[i]))
                   + " |")
    out.append("| largest row difference | "
               + " | ".join(f"{x:.3f}" for x in (*_spread(r), *_spread(f))) + " |")
    same = [f"{s * 1e12:.4g}" for i, s in enumerate(d.rise.slews)
            if np.allclose(r[i], r[0], rtol=1e-5) and np.allclose(f[i], f[0], rtol=1e-5)]
    out += [""]
    if len(same) > 1:
        out += [f"The {', '.join(same[:-1])} and {same[-1]} ps rows are one shape: below "
                "the slew the lightest load reaches, the generator scales that edge "
                "(agwire.char.driver).", ""]
    j50 = SHAPE_AT.index(0.5)
    others = [x for x in SHAPE_AT if x != 0.5]
    lines = []
    for c, dd in drives.items():
        rr, ff = _shape(dd.rise), _shape(dd.fall)
        ar, af = _spread(rr - rr[:, [j50]]), _spread(ff - ff[:, [j50]])
        keep = [k for k, x in enumerate(SHAPE_AT) if x != 0.5]
        lines.append(
            f"at {c}, from the start, {_spread(rr).max():.2f} slew (rise) and "
            f"{_spread(ff).max():.2f} (fall); aligned at each row's 50 % crossing, "
            + " / ".join(f"{ar[k]:.2f}" for k in keep) + " (rise) and "
            + " / ".join(f"{af[k]:.2f}" for k in keep) + " (fall) at "
            + " / ".join(pct(x) for x in others))
    out += ["The largest difference between rows: " + "; ".join(lines) + ".", ""]
    return out


def one_shape(d: driver.Drive, row: int = ONE_SHAPE_ROW) -> driver.Drive:
    """`d` with every row replaced by row `row` scaled in time to its slew."""
    def w(x: driver.Waveform) -> driver.Waveform:
        t = x.times[row][None, :] * (x.slews / x.slews[row])[:, None]
        return driver.Waveform(x.name, x.slews, x.fractions, t)
    return driver.Drive(d.kind, w(d.rise), w(d.fall))


def cost_section(kit: Kit, rundir: Path) -> list[str]:
    cell = arcs.cell(driver.DRIVER_CELL)
    d = liberty.read_drive(LIB / TARGET / f"{cell.name}.lib", cell.name)
    ones = one_shape(d)
    slews = tables.SLEWS[list(COST_SLEWS)]
    loads = tables.loads(cell, TARGET)[list(COST_LOADS)]
    pts = tables.grid_points(slews, loads)
    for k in ("per_slew", "one_shape"):
        (rundir / k).mkdir(parents=True, exist_ok=True)
    per, one = tables.pool([
        (lambda dr=dr, k=k: tables.simulate(kit, cell.name, TARGET, "extracted", pts, dr,
                                            workdir=rundir / k))
        for dr, k in ((d, "per_slew"), (ones, "one_shape"))])
    err = {n: getattr(one, n) / getattr(per, n) - 1 for n in TABLES}
    for n in TABLES:
        for v in (*getattr(per, n), *err[n]):
            _finite(float(v), f"{cell.short} {n}")
    bound = gates.CHAIN_STAGE_DELAY.hi
    def mark(e: float) -> str:
        return f"**{100 * e:+.1f} %**" if abs(e) > bound else f"{100 * e:+.1f} %"
    a = cell.arcs[0]
    mid = d.rise.slews[ONE_SHAPE_ROW]
    out = ["## What one shape for all slews would cost", "",
           f"`{cell.short}` {a.name} at {TARGET}, extracted netlist, run through "
           "`tables.simulate` twice: with the library's per-slew rows (lib/"
           f"{TARGET}), and with one shape, its middle row ({mid * 1e12:.4g} ps) scaled in "
           "time to each index slew (its 20-80 % slew stays exact).  The figures are one "
           f"shape / per-slew - 1; bold: past the chain's per-stage delay bound "
           f"({bound:.0%}, `gates.CHAIN_STAGE_DELAY`).", "",
           "| slew (ps) | load (fF) | cell_rise (ps) | one shape | cell_fall (ps) | one shape "
           "| rise_tr | fall_tr |", "|---|---|---|---|---|---|---|---|"]
    for i, p in enumerate(pts):
        out.append(f"| {p.slew * 1e12:.4g} | {p.load * 1e15:.3g} | "
                   f"{per.cell_rise[i] * 1e12:.2f} | {mark(err['cell_rise'][i])} | "
                   f"{per.cell_fall[i] * 1e12:.2f} | {mark(err['cell_fall'][i])} | "
                   f"{100 * err['rise_transition'][i]:+.1f} % | "
                   f"{100 * err['fall_transition'][i]:+.1f} % |")
    worst = lambda sel: max(((abs(err[n][i]), err[n][i], n, pts[i]) for n in TABLES  # noqa: E731
                             for i in range(len(pts)) if sel(pts[i])), key=lambda x: x[0])
    _, e, n, p = worst(lambda p: True)
    per_slew = "; ".join(
        f"{s * 1e12:.4g} ps {100 * worst(lambda p, s=s: p.slew == s)[0]:.1f} %" for s in slews)
    out += ["", f"One shape would move the inverter's timing by up to {100 * e:+.1f} % ({n}, "
                f"{p.slew * 1e12:.4g} ps, {p.load * 1e15:.3g} fF).  The largest |difference| "
                f"per slew, over loads and the four tables: {per_slew}.  This is why the "
                "library carries one row per index slew.", "",
            "The shape's variation and this delay effect have no gate: they describe the "
            "kit's inverter, not whether our files are right, and a bound on them would pin "
            "a measured number to itself.  A library made with one shape would still agree "
            "with the waveform it declares; its error would show where real edges drive the "
            "cells: the chain (tests/test_chain.py).", ""]
    return out


def _sta_read(rundir: Path, lib: Path) -> list[str]:
    """OpenSTA's warning and error lines on reading `lib`.  A run that fails
    with none (a crash, a script cut short) is an error, never a clean read."""
    rundir.mkdir(parents=True, exist_ok=True)
    script = rundir / "read.tcl"
    script.write_text(render_file(ROOT / "sta" / "read.tcl", commands=f"read_liberty {lib}"))
    try:
        sta.run(script, rundir)
        return []
    except sta.StaError as e:
        bad = sta.complaints((rundir / "read.log").read_text())
        if not bad:
            raise DriverReportError(f"{lib}: {e}") from None
        return bad


def sta_section(rundir: Path) -> list[str]:
    """OpenSTA reading one committed file, and the same file with the
    waveform's template written as a normalized_driver_waveform_template."""
    import re

    src = LIB / TARGET / f"{driver.DRIVER_CELL}.lib"
    text = src.read_text()
    rundir.mkdir(parents=True, exist_ok=True)
    good = rundir / "ours.lib"
    good.write_text(text)
    clean = _sta_read(rundir / "good", good)
    name = re.findall(r'^  lu_table_template \("(driver_waveform_\w+)"\)', text, re.M)[0]
    bad = rundir / "template_group.lib"
    bad.write_text(text.replace(f'lu_table_template ("{name}")',
                                f'normalized_driver_waveform_template ("{name}")'))
    warned = [w.replace(str(bad), "<file>")
              for w in _sta_read(rundir / "bad", bad)]
    return ["## OpenSTA and the waveform's template", "",
            f"OpenSTA read lib/{TARGET}/{driver.DRIVER_CELL}.lib with "
            + (f"{len(clean)} warnings or errors" if clean else "no warning or error")
            + ": our form puts the template in an `lu_table_template` with `variable_1 : "
            "input_net_transition; variable_2 : normalized_voltage`, as in the Liberty "
            "reference manual.  The same file with that template written as a "
            f"`normalized_driver_waveform_template` group gives {len(warned)} lines "
            "(tests/test_driver.py asserts them):", ""] + [f"    {w}" for w in warned] + [""]


def write(out: Path, kit: Kit | None = None) -> Path:
    kit = kit or Kit()
    with tempfile.TemporaryDirectory(prefix="agwire-driver-report-") as tmp:
        tmp = Path(tmp)
        body = (check_section(tmp / "check") + shape_section() + cost_section(kit, tmp)
                + sta_section(tmp / "sta"))
    head = ["# Input waveforms: the check, and why one row per slew", "",
            f"Written by `{COMMAND}`: every figure below is from that one run.  The gate "
            "on the waveforms is tests/test_driver.py, which measures every row again on "
            "each test run.  Check code: `agwire/waveform_check.py`, decks "
            "`agwire/decks/wave_check.sp` and `wave_source.sp`.", ""]
    return files.write_text(Path(out) / "driver.md", "\n".join(head + body))


def main(argv: list[str] | None = None) -> int:
    return command.run(_main, argv, COMMAND)


def _main(argv: list[str]) -> int:
    ap = command.Parser(prog=COMMAND)
    ap.add_argument("--out", default=str(ROOT / "reports"))
    a = ap.parse_args(argv)
    print(write(Path(a.out)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
