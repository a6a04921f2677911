"""reports/cells.md and its histograms, from the figures a test run measured
(`make report`)."""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from . import arcs, checks, gates
from .liberty import TABLES
from . import files

TARGET, VALIDATION = "tt_085C_1v60", "tt_025C_1v80"


def bin_edges(series: dict[str, np.ndarray], bins: int) -> np.ndarray:
    """`bins` edges from the least to the greatest value of every series."""
    allv = np.concatenate(list(series.values()))
    return np.linspace(allv.min(), allv.max(), bins)


def histogram(path: Path, series: dict[str, np.ndarray], xlabel: str, title: str,
              ylabel: str = "points", bins: int = 30) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(5, 3), dpi=80)
    edges = bin_edges(series, bins)
    for label, v in series.items():
        ax.hist(v, bins=edges, alpha=0.6, label=label)
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    files.write_bytes_of(fig.savefig, path)
    plt.close(fig)


def _pct(x) -> str:
    return f"{100 * x:.1f}"


def _arc_rows(fig: dict, without: dict) -> list[str]:
    kx, kp = fig.get("kit_extracted", {}), fig.get("kit_plain", {})
    kr, short = fig.get("kit_ramp", {}), fig.get("short_strip", {})
    held, dense, grid = fig.get("held", {}), fig.get("dense", {}), fig.get("on_grid", {})
    out = ["## Timing arcs", "",
           "Kit medians: median |error| per table against the kit's tt_025C_1v80 tables "
           "(cell_rise / cell_fall / rise_transition / fall_transition, %), at the kit's own "
           "index points inside our grid's range, our table read there by the tool's "
           "bilinear lookup (the method's measured reason: the section below).  Gated, like for "
           "like: the tables made with the linear ramp the kit's header declares (lib/ramp), "
           "extracted netlist with sa/sb from the layout; gate "
           f"{_pct(gates.KIT_MEDIAN_EXTRACTED.hi)} % per table, "
           f"{_pct(gates.KIT_MEDIAN_SHORT_STRIP.hi)} % for the rise tables of cells whose "
           "output pull-up sits on a diffusion strip of one or two gates (marked *; the "
           "control cells below give the reason).  Beside it: the same without sa/sb "
           "(`python -m agwire.char.lod_effect`), the library the project ships (driver-waveform "
           "edges) and its difference from the ramp's (points), and the plain netlist "
           "(ramp edges; information, not a gate: no library is written from it by "
           "default; the fixed sample in `make test`, every cell in `make report`).  "
           "Held-out and dense: worst |table lookup - reference deck| / max(5 %, 2 ps), "
           f"per corner ({TARGET} / {VALIDATION}), the reference driven by the waveform "
           "read from the file under test; at most 1 passes.  On-grid: worst |table entry - "
           "reference deck| / max(1 %, 0.1 ps) at the table's own four corners and centre "
           "(no interpolation between them).", "",
           "| cell | arc | ramp, sa/sb (gated) | ramp, no sa/sb | driver (shipped) "
           "| driver - ramp | plain | held-out worst / bound | dense-sweep worst / bound "
           "| on-grid worst / bound |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for cell in arcs.CELLS.values():
        for a in cell.arcs:
            k = (cell.name, a.related)
            med = lambda e: " / ".join(_pct(e.median(n)) for n in TABLES) if e else "-"
            h = " / ".join(f"{held[k + (c,)].worst_ratio:.2f}" if k + (c,) in held else "-"
                           for c in (TARGET, VALIDATION))
            d = " / ".join(f"{dense[k + (c,)].worst_ratio:.2f}" if k + (c,) in dense else "-"
                           for c in (TARGET, VALIDATION))
            g = " / ".join(f"{grid[k + (c,)].worst_ratio:.2f}" if k + (c,) in grid else "-"
                           for c in (TARGET, VALIDATION))
            w = without.get(cell.short, {}).get(a.related)
            wo = " / ".join(_pct(w[n]) for n in TABLES) if w else "-"
            diff = (" / ".join(f"{100 * (kx[k].median(n) - kr[k].median(n)):+.1f}" for n in TABLES)
                    if k in kx and k in kr else "-")
            star = " *" if short.get(cell.name) else ""
            out.append(f"| {cell.short}{star} | {a.name} | {med(kr.get(k))} | {wo} "
                       f"| {med(kx.get(k))} | {diff} | {med(kp.get(k))} | {h} | {d} | {g} |")
    counts = [n for e in kr.values() for n in (e.compared or {}).values()]
    if counts:
        out += ["", f"Each gated table compared at {min(k for k, _ in counts)} to "
                    f"{max(k for k, _ in counts)} of the kit's {max(t for _, t in counts)} "
                    f"index points (those inside our grid's range; at least "
                    f"{100 * checks.KIT_POINTS_MIN:.0f} % or the comparison fails)."]
    if dense:
        (c, r, cor), w = max(dense.items(), key=lambda kv: kv[1].worst_ratio)
        n = len(next(iter(w.abs_err.values())))
        out += ["", f"Dense sweep: the reference deck at the centre of every grid cell but "
                    f"those on a point of the 17 x 17 sweep that chose the breakpoints "
                    f"({n} points per arc and corner; tests/test_independent.py).  "
                    f"Worst bilinear error over every arc: "
                    f"{w.worst_ratio:.2f} of max(5 %, 2 ps), {arcs.cell(c).short} {r}->"
                    f"{arcs.cell(c).output} at {cor}."]
    if grid:
        (c, r, cor), w = max(grid.items(), key=lambda kv: kv[1].worst_ratio)
        out += ["", f"On-grid: the reference deck at each table's four corners and centre "
                    f"against the table's own entries (tests/test_independent.py::"
                    f"test_on_grid_points).  Worst over every arc, table and corner: "
                    f"{w.worst_ratio:.2f} of max(1 %, 0.1 ps), {arcs.cell(c).short} {r}->"
                    f"{arcs.cell(c).output} at {cor}."]
    return out + [""]


def _method_rows(fig: dict) -> list[str]:
    rows = fig.get("kit_method", {})
    if not rows:
        return []
    d = lambda k: np.array([abs(v[k] - v[0]) for v in rows.values()])  # noqa: E731
    out = ["## The kit comparison's method, measured", "",
           "Each arc simulated directly at the kit's own index points inside our range "
           f"with its declared ramp ({VALIDATION}; no table of ours between), and its median "
           "|error| against the kit set beside the two ways to compare tables: ours read at "
           "the kit's points (kept) and the kit's read at our grid points "
           "(tests/test_against_kit.py::test_kit_method_is_the_nearer_to_direct_simulation; "
           f"{len(rows)} tables).  |method - direct|, median / worst, points: kept "
           f"{100 * np.median(d(1)):.2f} / {100 * d(1).max():.2f}, other "
           f"{100 * np.median(d(2)):.2f} / {100 * d(2).max():.2f}.", "",
           "| cell | arc | table | direct | ours at the kit's points | kit's at our points |",
           "|---|---|---|---|---|---|"]
    for (c, r, n), (t, b, a) in rows.items():
        out.append(f"| {arcs.cell(c).short} | {r}->{arcs.cell(c).output} | {n} | {_pct(t)} "
                   f"| {_pct(b)} | {_pct(a)} |")
    return out + [""]


def _left_out_rows(rec: dict) -> list[str]:
    out = ["## Left out of the libraries", "",
           "Groups whose model missed its gate against the kit, by the kit corner that "
           "judged them: a miss at the validation corner is left out of every library made "
           "from the same netlist and method, a miss at another kit corner out of the "
           "libraries that corner stands in for (`lib/left_out.json`, written by `make lib`; "
           "listed on UNMET.md).", ""]
    lines = [f"- {m.line()}" for by in rec.values() for k in sorted(by) for m in by[k]]
    return out + (lines or ["None."]) + [""]


def _kit_corner_rows(fig: dict) -> list[str]:
    """What the libraries made at the kit's own ss and ff corners leave out
    there (tests/test_kit_corners.py, in make report)."""
    kc = fig.get("kit_corners", {})
    if not kc:
        return []
    out = ["## Made at the kit's own ss and ff corners", "",
           "`python -m agwire lib --corner K --input ramp` on every cell, each held to the "
           "kit's tables at K like for like (tests/test_kit_corners.py).  Groups left out "
           "there, each past its gate:", ""]
    for k in sorted(kc):
        groups = {(c, m.key) for c, ms in kc[k].items() for m in ms}
        timing = {g for g in groups if g[1][0] == "timing"}
        arcs_n = sum(len(arcs.cell(c).arcs) for c in kc[k])
        out += [f"- {k}: {len(timing)} of {arcs_n} timing arcs and "
                f"{len(groups) - len(timing)} internal_power groups left out"]
        out += [f"  - {m.line()}" for c in sorted(kc[k]) for m in kc[k][c]]
    return out + [""]


def _control_rows(fig: dict) -> list[str]:
    ctl, short = fig.get("controls", {}), fig.get("short_strip", {})
    if not ctl:
        return []
    out = ["## Control cells: length of diffusion by structure", "",
           "Ordinary hd cells outside the product, extracted with sa/sb from their layouts "
           "as the product cells are, simulated at every point of the kit's own tables "
           f"with its declared ramp ({VALIDATION}) and compared there (tests/test_lod_class.py). "
           "Median |error| per table, %.  Class *: output pull-up pfets on a diffusion strip "
           "of one or two gates.", "",
           "| cell | arc | class | with sa/sb | without sa/sb |", "|---|---|---|---|---|"]
    for (c, r, w), m in ctl.items():
        if w != "lod":
            continue
        row = lambda mm: " / ".join(_pct(mm[n]) for n in TABLES)
        out.append(f"| {arcs.cell(c).short} | {r}->{arcs.cell(c).output} | "
                   f"{'*' if short.get(c) else ''} | {row(m)} | {row(ctl[(c, r, 'nolod')])} |")
    return out + [""]


def _pin_rows(fig: dict) -> list[str]:
    caps, ref = fig.get("pin_caps", {}), fig.get("cap_ref", {})
    if not caps:
        return []
    out = ["## Input pin capacitance", "",
           "Ours (Liberty): the charge into the pin up to the input threshold, over the "
           "swing to it, with the driver edge at 50 ps and 4 fF (what its driver's delay "
           "sees), against the reference deck's .meas charge integral at both corners "
           f"(gate +-{_pct(gates.CAP_REF.hi)} %).  Against the kit at {VALIDATION}, like "
           "for like: the whole-edge charge over VDD with the kit's declared ramp (gate "
           f"+-{_pct(gates.PIN_CAP_KIT.hi)} %).", "",
           "| cell | pin | rise: Liberty / whole edge / kit [fF] | fall: Liberty / whole edge "
           "/ kit [fF] | whole edge vs kit (rise, fall) | Liberty vs reference, worst |",
           "|---|---|---|---|---|---|"]
    for (cell, pin), ((gr, gf), (kr, kf), (er, ef)) in caps.items():
        worst = max((abs(o / r - 1) for c in (TARGET, VALIDATION)
                     for o, r in zip(*ref.get((cell, pin, c), ((), ())))), default=None)
        out.append(f"| {arcs.cell(cell).short} | {pin} | {gr * 1e15:.3f} / {er * 1e15:.3f} / "
                   f"{kr * 1e15:.3f} | {gf * 1e15:.3f} / {ef * 1e15:.3f} / {kf * 1e15:.3f} | "
                   f"{er / kr - 1:+.1%}, {ef / kf - 1:+.1%} "
                   f"| {'-' if worst is None else f'{100 * worst:.3f} %'} |")
    return out + [""]


def _leak_rows(fig: dict) -> list[str]:
    kit, ref = fig.get("leak_kit", {}), fig.get("leak_ref", {})
    if not kit:
        return []
    g = gates.LEAK_KIT
    out = ["## Leakage", "",
           f"cell_leakage_power (mean over the input states) against the kit at {VALIDATION}: "
           f"ratio ours / kit, gate [{g.lo}, {g.hi}]; per state, ours / kit.  Against the "
           f"second deck (a DC sweep's first point, read by ngspice's meas) at both "
           f"corners, every state, gate +-{gates.LEAK_REF.hi:.0e}.", "",
           "| cell | ours / kit [nW] | ratio | per state: ours / kit | vs second deck, worst |",
           "|---|---|---|---|---|"]
    for cell, (ours, kd, oc, kc) in kit.items():
        states = ", ".join(f"{w} {ours[w] / kd[w]:.2f}" for w in ours if w in kd)
        worst = max((abs(o[w] / r[w] - 1) for c in (TARGET, VALIDATION)
                     if (cell, c) in ref for o, r in [ref[(cell, c)]] for w in r), default=None)
        out.append(f"| {arcs.cell(cell).short} | {oc * 1e9:.5f} / {kc * 1e9:.5f} | "
                   f"{oc / kc:.2f} | {states} | "
                   f"{'-' if worst is None else f'{worst:.1e}'} |")
    return out + [""]


def _fault_rows(fig: dict) -> list[str]:
    rows = [("fault_swap", "clkinvkapwr_2 A->Y rise/fall swapped: held-out worst / bound", 1),
            ("fault_unit", "time unit off by 1000: held-out worst / bound", 1),
            ("fault_sense", "clkinvkapwr_2 wrong timing_sense: sense error", 0),
            ("fault_sleep_swap", "isobufsrc_1 SLEEP->X rise/fall swapped: held-out worst / bound", 1),
            ("fault_sleep_sense", "isobufsrc_1 SLEEP->X wrong timing_sense: sense error", 0),
            ("fault_when", "isobufsrc_1 leakage states A&!SLEEP and !A&SLEEP swapped: worst "
                           "relative error vs second deck", gates.LEAK_REF.hi),
            ("fault_min_for_max", "isobufsrc_1 max_capacitance / max_transition at the "
                                  "grid's first index: error vs the last", gates.LIMIT_AT_GRID_END.hi),
            ("fault_wave_ramp_label", "clkinvkapwr_2 A->Y driver-waveform tables labelled "
                                      "with the ramp: held-out worst / bound", 1),
            ("fault_wave_driver_label", "clkinvkapwr_2 A->Y ramp tables labelled with the "
                                        "driver waveform: held-out worst / bound", 1)]
    have = [r for r in rows if r[0] in fig]
    if not have and not {"fault_nfet", "fault_nolod", "fault_one_nfet"} & set(fig):
        return []
    out = ["## Planted faults (each must fail)", "", "| fault | measured | gate |", "|---|---|---|"]
    fmt = lambda v: ", ".join(f"{x:.3g}" for x in v) if isinstance(v, tuple) else f"{v:.3g}"
    out += [f"| {label} | {fmt(fig[k])} | {b:g} |" for k, label, b in have]
    for (cell, nth), (ratio, moved, held) in fig.get("fault_one_nfet", {}).items():
        c = arcs.cell(cell)
        out.append(f"| {c.short} one output pull-down nfet (match {nth + 1}) length doubled: "
                   f"A->{c.output} on-grid worst / bound (largest change cell_fall "
                   f"{_pct(moved['cell_fall'])} %, fall_transition "
                   f"{_pct(moved['fall_transition'])} %; {held:.2f} of the held-out bound) "
                   f"| {ratio:.3g} | {gates.ON_GRID.hi:g} |")
    if "fault_nolod" in fig:
        m = fig["fault_nolod"]
        out.append("| isobufsrc_1 sa/sb dropped: kit median rise_transition (A, SLEEP), ramp | "
                   + " / ".join(f"{_pct(v['rise_transition'])} %" for v in m.values())
                   + f" | {_pct(gates.KIT_MEDIAN_SHORT_STRIP.hi)} % |")
    if "fault_nfet" in fig:
        e = fig["fault_nfet"]
        out.append(f"| clkinvkapwr_2 both nfets (its whole pull-down) length doubled: kit median cell_fall / "
                   f"fall_transition, ramp | "
                   f"{_pct(e.median('cell_fall'))} % / {_pct(e.median('fall_transition'))} % | "
                   f"{_pct(gates.KIT_MEDIAN_EXTRACTED.hi)} % |")
    return out + [""]


def write(fig: dict, out: Path) -> None:
    out.mkdir(parents=True, exist_ok=True)
    lines = ["# The six lpflow cells", "",
             "Figures measured by `make report` (the test run, written with AGWIRE_REPORT=reports).",
             "Wire figures: [wire.md](wire.md); chain and OpenSTA: [chain.md](chain.md); "
             "internal power: [power.md](power.md).",
             "Figures not yet met are listed in [UNMET.md](../UNMET.md).", ""]
    # made by `python -m agwire.char.lod_effect`, held to a fresh run in CI
    wo = Path(__file__).resolve().parents[1] / "tests" / "cases" / "kit_medians_without_lod.json"
    without = json.loads(wo.read_text())["medians"] if wo.is_file() else {}
    from .liberty import left_out
    rec = left_out.read(Path(__file__).resolve().parents[1] / "lib" / left_out.RECORD)
    lines += (_arc_rows(fig, without) + _method_rows(fig) + _left_out_rows(rec)
              + _kit_corner_rows(fig) + _control_rows(fig) + _pin_rows(fig) + _leak_rows(fig) + _fault_rows(fig))
    held = fig.get("held", {})
    if held:
        lines += ["## Held-out errors, all arcs", "", "![held-out errors](heldout_errors.png)", ""]
        histogram(out / "heldout_errors.png",
              {c: 100 * np.concatenate([np.concatenate(list(h.rel_err.values()))
                                        for k, h in held.items() if k[2] == c])
               for c in (TARGET, VALIDATION)},
              "table lookup vs reference deck [%]",
              f"{len(held)} arc-corners x held-out points x 4 tables")
    if fig.get("kit_extracted"):
        lines += ["## Errors against the kit, all arcs", "", "![kit errors](kit_errors.png)", ""]
        histogram(out / "kit_errors.png",
              {label: 100 * np.concatenate([np.concatenate(list(e.per_table.values()))
                                            for e in fig[f"kit_{k}"].values()])
               for k, label in (("ramp", "ramp (gated)"), ("extracted", "driver"),
                                ("plain", "plain (information)"))
               if fig.get(f"kit_{k}")},
              "error vs kit table [%]", f"{VALIDATION}, every arc, four tables")
    files.write_text(out / "cells.md", "\n".join(lines) + "\n")
    from .ro import lap_report, report as ro_report
    lap_report.write(fig, out)
    ro_report.write(fig, out)
    from . import power_report
    power_report.write(fig, out)
    from .wire import report as wire_report
    wire_report.write_fault(fig, out)
