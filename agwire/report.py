"""reports/spine.md and its histograms, from the figures a test run measured."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from .liberty import TABLES


def _hist(path: Path, series: dict[str, np.ndarray], xlabel: str, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(5, 3), dpi=80)
    allv = np.concatenate(list(series.values()))
    bins = np.linspace(allv.min(), allv.max(), 25)
    for label, v in series.items():
        ax.hist(v, bins=bins, alpha=0.6, label=label)
    ax.set_xlabel(xlabel)
    ax.set_ylabel("points")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def spine(fig: dict, out: Path) -> None:
    out.mkdir(parents=True, exist_ok=True)
    lines = ["# Spine: sky130_fd_sc_hd__lpflow_clkinvkapwr_2, A->Y",
             "",
             "Figures measured by `make test` (written with AGWIRE_REPORT=reports).",
             "Wire figures: [wire.md](wire.md); chain and OpenSTA: [chain.md](chain.md).",
             "Figures not yet met are listed in [UNMET.md](../UNMET.md).",
             ""]
    kx, kp = fig.get("kit_extracted"), fig.get("kit_plain")
    if kx and kp:
        lines += ["## Against the kit's tt_025C_1v80 tables (median |error|)", "",
                  "| table | extracted | plain |", "|---|---|---|"]
        lines += [f"| {n} | {kx.median(n):.1%} | {kp.median(n):.1%} |" for n in TABLES]
        lines += [f"| all four | {kx.median():.1%} | {kp.median():.1%} |", "",
                  "Bounds: every table <= 10 % (extracted), <= 25 % (plain).", "",
                  "![kit errors](kit_errors.png)", ""]
        _hist(out / "kit_errors.png",
              {"extracted": 100 * np.concatenate(list(kx.per_table.values())),
               "plain": 100 * np.concatenate(list(kp.per_table.values()))},
              "error vs kit table [%]", "tt_025C_1v80, four tables, 7x7 each")
    if "pin_caps" in fig:
        (gr, gf), (kr, kf) = fig["pin_caps"]
        lines += ["## Input capacitance of A at tt_025C_1v80", "",
                  "| | ours (extracted) | kit | error |", "|---|---|---|---|",
                  f"| rise_capacitance | {gr * 1e15:.3f} fF | {kr * 1e15:.3f} fF | {gr / kr - 1:+.1%} |",
                  f"| fall_capacitance | {gf * 1e15:.3f} fF | {kf * 1e15:.3f} fF | {gf / kf - 1:+.1%} |",
                  "", "Bound: 15 % (test_tables.PIN_CAP_REL).", ""]
    held = {k[5:]: v for k, v in fig.items() if k.startswith("held_")}
    if held:
        lines += ["## Held-out points (table lookup vs direct ngspice)", "",
                  "| corner | worst error / bound | worst relative error |", "|---|---|---|"]
        lines += [f"| {c} | {h.worst_ratio:.2f} | {h.worst_rel():.2%} |" for c, h in held.items()]
        lines += ["", "Bound: max(5 %, 2 ps) per value; a ratio <= 1 passes.", "",
                  "![held-out errors](heldout_errors.png)", ""]
        _hist(out / "heldout_errors.png",
              {c: 100 * np.concatenate(list(h.rel_err.values())) for c, h in held.items()},
              "table lookup vs ngspice [%]", "6 held-out points x 4 tables")
    faults = [("fault_swap", "rise/fall swapped: held-out worst error / bound"),
              ("fault_unit", "time unit off by 1000: held-out worst error / bound"),
              ("fault_sense", "wrong timing_sense: sense error (bound 0)")]
    if any(k in fig for k, _ in faults) or "fault_nfet" in fig:
        lines += ["## Planted faults (each must fail)", "", "| fault | measured | bound |",
                  "|---|---|---|"]
        for k, label in faults:
            if k in fig:
                lines.append(f"| {label} | {fig[k]:.3g} | {'0' if k == 'fault_sense' else '1'} |")
        if "fault_nfet" in fig:
            e = fig["fault_nfet"]
            lines.append(f"| nfet length doubled: kit median cell_fall / fall_transition | "
                         f"{e.median('cell_fall'):.1%} / {e.median('fall_transition'):.1%} | 10 % |")
        lines.append("")
    (out / "spine.md").write_text("\n".join(lines) + "\n")
