"""reports/ro.md: the ring's lap and period at every corner, from the figures
a test run measured (tests/test_ro_lap.py, written by `make report`)."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from agwire import gates
from agwire.ro import lap
from agwire.report import histogram
from agwire import files


def _plot_period(fig: dict, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f, ax = plt.subplots(figsize=(5, 2.6), dpi=80)
    for corner, r in fig["ro_closed"].items():
        ax.plot(r.t * 1e9, r.v, label=f"{corner}: {r.period * 1e9:.3f} ns")
    ax.set_xlabel("time from a rising edge at out [ns]")
    ax.set_ylabel("v(out) [V]")
    ax.set_title("closed ring, one period at the tap's output", fontsize=9)
    ax.legend(fontsize=7)
    f.tight_layout()
    files.write_bytes_of(f.savefig, path)
    plt.close(f)


def _closed_gap(fig: dict) -> list[str]:
    """Where the closed ring differs from the lap, from the figures of
    tests/test_ro_lap.py: the open chain's agreement, the closed ring's gap,
    and test_period_with_magic_wire_capacitance's share of it."""
    opens, closed, m = fig.get("ro_open", {}), fig.get("ro_closed", {}), fig.get("ro_magic_c")
    out = ["## Where the closed ring differs", ""]
    errs = [abs(v / lap.figures(n)[k] - 1) for s, n in opens.values()
            for k, v in lap.figures(s.edges).items()]
    if errs:
        out.append(f"The open chain in ngspice agrees with OpenSTA within "
                   f"{100 * max(errs):.2f} % on every lap and period (the table above)"
                   + ("; against the closed ring OpenSTA's period is "
                      + ", ".join(f"{100 * (s.period / closed[c].period - 1):+.2f} %"
                                  f" ({c})" for c, (s, _n) in opens.items() if c in closed)
                      + "." if closed else "."))
    if m:
        c = m["corner"]
        a, b = m["sta_base"].period, m["sta"].period
        nb = lap.figures(m["open"])["period"]
        ps = lambda x: f"{x * 1e12:.0f}"  # noqa: E731
        ratios = ", ".join(f"{n} {100 * r:+.1f} %" for n, r in m["ratio"].items())
        txt = (f"Measured at {c} (tests/test_ro_lap.py::"
               "test_period_with_magic_wire_capacitance): with each stage net's capacitance "
               "in a copy of the SPEF scaled to Magic's wire capacitance of the same net "
               f"(agwire.ro.magic_cap; Magic / OpenRCX - 1: {ratios}), OpenSTA's period "
               f"goes from {ps(a)} to {ps(b)} ps")
        if c in opens:
            txt += (f" and the open chain's from {ps(lap.figures(opens[c][1])['period'])} "
                    f"to {ps(nb)} ps")
        else:
            txt += f" and the open chain's to {ps(nb)} ps"
        if c in closed:
            r = closed[c].period
            # in the table's terms, OpenSTA / closed ring - 1 before and after
            txt += (f", against the closed ring's {ps(r)} ps: OpenSTA / closed ring - 1 goes "
                    f"from {100 * (a / r - 1):+.2f} % to {100 * (b / r - 1):+.2f} %, so "
                    f"{100 * (b - a) / r:.1f} of its {100 * (1 - a / r):.1f} points are the "
                    "two extractors' wire capacitance, the rest lies in what the closed ring "
                    "has and the lap has not (the cells' parasitics in place, the cut)")
        out.append(txt + ".")
    return out[:2] + [" ".join(out[2:]), ""] if len(out) > 2 else []


def write(fig: dict, out: Path) -> None:
    opens, closed = fig.get("ro_open", {}), fig.get("ro_closed", {})
    if not opens:
        return
    ps = lambda x: f"{x * 1e12:.1f}"
    pct = lambda a, b: f"{100 * (a / b - 1):+.2f}"
    lines = [
        "# The ring oscillator: lap, period and frequency", "",
        "Measured by `make report` (tests/test_ro_lap.py); the same figures for one corner: "
        "`python -m agwire ro --corner C [--json]`.  The lap is the ring cut open at stage "
        "0's input (`lap_in` -> ... -> `lap_out`, ro/agwire_ro_lap.v), timed by OpenSTA "
        "(sta/lap.tcl, delay calculator arnoldi) on our merged Liberty and the stage-net SPEF "
        "(tests/cases/ro/), the input transition iterated to the slew at `lap_out`.  "
        "ngspice runs the same open chain (extracted cells with sa/sb, the SPEF's own R and C, "
        "the library's driver waveform at the converged slews), and the closed ring from "
        "Magic's flat RC extraction of the routed layout (agwire/ro/ring.py): sleep held "
        "high, released, the period measured by ngspice's meas over 10 periods after 5, at "
        "the tap's output.", "",
        f"Bounds (agwire/gates.py): OpenSTA against the open chain {gates.RO_LAP.hi:.0%} "
        f"(the required lap accuracy) and {gates.RO_LAP_GOAL.hi:.0%} (the project's goal); "
        f"against the closed ring {gates.RO_PERIOD_CLOSED.hi:.0%}.  Times in ps, (%) is "
        "OpenSTA / ngspice - 1.", "",
        "| corner | OpenSTA rise / fall / period | frequency | open chain rise / fall / period "
        "| (%) | closed ring period | frequency | (%) |",
        "|---|---|---|---|---|---|---|---|"]
    for corner, (s, n) in opens.items():
        a, b = lap.figures(s.edges), lap.figures(n)
        r = closed.get(corner)
        lines.append(
            f"| {corner} | {ps(a['rise'])} / {ps(a['fall'])} / {ps(a['period'])} | "
            f"{1e-6 / a['period']:.2f} MHz | {ps(b['rise'])} / {ps(b['fall'])} / "
            f"{ps(b['period'])} | {pct(a['rise'], b['rise'])} / {pct(a['fall'], b['fall'])} / "
            f"{pct(a['period'], b['period'])} | "
            + (f"{ps(r.period)} | {1e-6 / r.period:.2f} MHz | {pct(a['period'], r.period)} |"
               if r else "- | - | - |"))
    lines += ["", "Input transition at `lap_in` (rise / fall, ps) and OpenSTA iterations: "
              + "; ".join(f"{c} {ps(s.slew[0])} / {ps(s.slew[1])}, {len(s.iterations)}"
                          for c, (s, _n) in opens.items()) + ".", ""]
    lines += _closed_gap(fig)
    caps = fig.get("ro_ring_caps")
    if caps:
        lines += ["Capacitance of each stage net in the closed ring's RC netlist (after the "
                  "repair of extresist's double count) against a C-only extraction of the "
                  "same layout, fF: " + ", ".join(f"{n} {a * 1e15:.2f} / {b * 1e15:.2f}"
                                                   for n, (a, b) in caps.items()) + ".", ""]
    lines += ["## Per stage (OpenSTA against the open chain)", "",
              "| corner | edge | stage | OpenSTA | ngspice | (%) |", "|---|---|---|---|---|---|"]
    errs = {}
    for corner, (s, n) in opens.items():
        for k in ("rise", "fall"):
            for (lab, a), (_l, b) in zip(s.edges[k].stages(), n[k].stages()):
                lines.append(f"| {corner} | {k} | {lab} | {a * 1e12:.2f} | {b * 1e12:.2f} | "
                             f"{pct(a, b)} |")
                if lab.startswith("cell"):
                    errs.setdefault(corner, []).append(100 * (a / b - 1))
    histogram(out / "ro_stage_errors.png", {c: np.array(v) for c, v in errs.items()},
              "OpenSTA / ngspice - 1 per cell stage [%]", "the lap's cell delays, both edges",
              ylabel="stages", bins=20)
    lines += ["", "![per-stage errors](ro_stage_errors.png)", ""]
    if closed:
        _plot_period(fig, out / "ro_period.png")
        lines += ["## One period of the closed ring", "", "![one period](ro_period.png)", ""]
    faults = fig.get("ro_faults", {})
    if faults:
        label = {"table_from_other_corner": "stage 0's cell with its tt_025C_1v80 tables",
                 "rise_fall_swapped": "stage 0's ring arc with rise and fall swapped",
                 "r_at_25C": "every stage net's R at 25 C (UNMET.md)"}
        lines += ["## Planted faults (tt_085C_1v60, OpenSTA against the good open chain)", "",
                  "| fault | worst lap | (%) | goal |", "|---|---|---|---|"]
        lines += [f"| {label.get(f, f)} | {k} | {100 * e:+.2f} | {gates.RO_LAP_GOAL.hi:.0%} |"
                  for f, (k, e) in faults.items()]
        lines.append("")
    files.write_text(out / "ro.md", "\n".join(lines) + "\n")
