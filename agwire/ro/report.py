"""reports/ro_layout.md: the ring's layout, extraction and sign-off, measured.

`python -m agwire.ro.report [OUT]` (default reports/) runs what the tests run
(flow, lengths, OpenRCX and Magic, DRC, LVS, the power grid, the flow's own
checks, the wire model against ngspice) and writes the figures with a picture
of the layout and a histogram of the wire model's errors.
"""
from __future__ import annotations

import sys
import tempfile
from pathlib import Path

from agwire import gates
from . import drc, flow, lengths, lvs, magic_cap, picture, rcx, signoff, wire_check
from . import spec as ro_spec
from agwire import files

# The DRC plant of the tests: a 0.1 um met1 square in the top cell, outside the core.
PLANT = ("agwire_ro", 3000, 3000)


def _table(head: list[str], rows: list[list]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head),
            *("| " + " | ".join(str(x) for x in r) + " |" for r in rows), ""]


def write(out: Path, build: Path = flow.BUILD) -> Path:
    spec = ro_spec.load()
    lay = flow.run(build)
    stages = ro_spec.stages(spec)
    nets = [st.net for st in stages]
    corners = [c["name"] for c in ro_spec.corners(spec)]
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="agwire-ro-report-") as tmp:
        tmp = Path(tmp)
        lens = lengths.stage_lengths(lay, spec)
        rc = rcx.summary(lay, spec)
        mag = magic_cap.net_caps(lay, spec)
        planted = drc.plant_met1(lay.gds, tmp / "planted.gds", tmp / "plant", *PLANT)
        drcs = [(r, p) for r, p in ((drc.magic(lay.gds, tmp / "m"), drc.magic(planted, tmp / "mp")),
                                    (drc.klayout(lay.gds, tmp / "k"), drc.klayout(planted, tmp / "kp")))]
        ext = lvs.extract(lay.gds, tmp / "lvs" / "extract")
        clean = lvs.run(lay.gds, lay.pwr_verilog, tmp / "lvs", layout=ext)
        swapped = lvs.run(lay.gds, lvs.swap_pins(lay.pwr_verilog, tmp / "swapped.v", "s2", "A", "SLEEP"),
                          tmp / "lvs_swap", layout=ext)
        bare, n_br = lvs.without_bridges(lay.gds, tmp / "bare.gds", tmp / "unbridge")
        unbridged = lvs.run(bare, lay.pwr_verilog, tmp / "lvs_bare")
        psm = [signoff.psm(lay.odb, tmp / "psm", cut) for cut in (False, True)]
        checks = signoff.flow_checks(lay.logs, lay.reports)
        spefs = {c: rcx.fixture(c, spec) for c in corners}
        _, rows = wire_check.run(spefs, tmp / "wire", spec)
    picture.render(lay, out / "ro_layout.png")
    wire_check.histogram(rows, out / "ro_wire_hist.png")

    lo, hi = spec["layout"]["stage_net_min_um"], spec["layout"]["stage_net_max_um"]
    L = ["# The reference ring oscillator: layout, extraction and sign-off", "",
         "Made by `python -m agwire.ro.report` from the routed layout of `make ro` "
         "(OpenROAD-flow-scripts, sky130hd; `ro/config.mk`).  The netlist and SDC are "
         "written from `../shared/spec/ro.toml` by `python -m agwire.ro.design`.", "",
         "![the routed ring](ro_layout.png)", "",
         "KLayout, the kit's layer colours; filler and tap cells and the power grid are "
         "left out of the picture (not the GDS).  The seven stages sit on a square, "
         "counterclockwise from s0; the tap (isobufsrc_8, to the port `out`) sits on n6 "
         "beside s0, the tie cell inside the ring beside s4.  Each kapwr cell's KAPWR strip "
         "is joined to the VPWR rail by a met1 bridge (`ro/kapwr_bridge.tcl`).", "",
         f"## Stage nets: routed length (spec {lo:g}-{hi:g} um, driver pin to farthest sink)", ""]
    L += _table(["net", "driver", "farthest sink", "routed um", "all wire um"],
                [[st.net, f"{st.inst} {st.cell.short}", lens[st.net].farthest,
                  f"{lens[st.net].routed_um:.1f}", f"{lens[st.net].total_um:.1f}"] for st in stages])
    L += ["## R and C per net and corner (OpenRCX, kit `nom` calibre rules, `max_res 0`)", "",
          "R from the driver pin to the farthest sink in resistance, scaled from the kit "
          "resistors' tref (30 C) to the corner's `rc_temperature` with each layer's and "
          "via's tc1/tc2; C is the wire's (coupling grounded, pins excluded), the same at "
          "both corners.", ""]
    L += _table(["net"] + [f"R {c} ohm" for c in corners] + ["C fF"],
                [[n] + [f"{rc[c][n].r_path:.1f}" for c in corners] + [f"{rc[corners[0]][n].c_total * 1e15:.2f}"]
                 for n in nets])
    g = gates.RO_CAP_EXTRACTORS
    L += ["## The two extractors side by side (wire C)", "",
          "Magic extracts the routed GDS (kit magicrc); its wire C is the net's total less "
          "its pins' own capacitance, each cell extracted alone.  "
          f"Gate: within +-{100 * g.hi:g} % ({g.why}).", ""]
    L += _table(["net", "OpenRCX fF", "Magic wire fF", "Magic pins fF", "OpenRCX / Magic - 1"],
                [[n, f"{rc[corners[0]][n].c_total * 1e15:.2f}", f"{mag[n]['wire'] * 1e15:.2f}",
                  f"{mag[n]['pins'] * 1e15:.2f}",
                  f"{100 * (rc[corners[0]][n].c_total / mag[n]['wire'] - 1):+.1f} %"] for n in nets])
    L += ["## DRC", ""]
    L += _table(["tool", "violations", "planted 0.1 um met1 square", "seconds"],
                [[r.tool, r.count, ", ".join(f"{k} x{v}" for k, v in sorted(p.rules.items())),
                  f"{r.seconds:.0f}"] for r, p in drcs])
    L += ["Magic runs `drc(full)`; KLayout runs the kit's `sky130A_mr.drc` with FEOL, BEOL, "
          "off-grid and floating-metal checks (no seal ring: this is a block).", "",
          "## LVS (Magic extraction against the flow's power-aware netlist, Netgen with the "
          "kit's setup)", ""]
    L += _table(["case", "Netgen's verdict", "devices (layout, netlist)", "nets (layout, netlist)"],
                [["the routed layout", clean.verdict, clean.devices, clean.nets],
                 ["planted: s2's A and SLEEP swapped in the netlist", swapped.verdict,
                  swapped.devices, swapped.nets],
                 [f"planted: the {n_br} KAPWR bridges removed from the GDS", unbridged.verdict,
                  unbridged.devices, unbridged.nets]])
    L += ["## Power grid and the flow's own checks", ""]
    L += _table(["check", "result"],
                [["check_power_grid VPWR, bridges kept", "connected" if psm[0].connected else
                  f"open: {sorted(set(psm[0].codes))}"],
                 ["check_power_grid VPWR, bridges cut", "connected" if psm[1].connected else
                  f"open: {', '.join(sorted(set(psm[1].codes)))}"]]
                + [[f"flow: {c.name} ({c.what})", f"{c.count} violations"] for c in checks])
    L += ["## The wire model on the extracted nets", "",
          "Each stage net at each corner, driven as its cell drives it: R_drv from the 50 % "
          "delay slope of the driving cell's own table at the ring's self-consistent input "
          "slew (over ln 2), a step and a ramp, against ngspice transients of the same RC "
          "tree.  Gate at every sink: the 50 % point within max(5 %, 2 ps); 10 % and 90 % "
          "are held to the same bound.", "",
          "![wire model errors](ro_wire_hist.png)", ""]
    worst = []
    for c in corners:
        for k, p in enumerate(wire_check.PCT):
            w = max((r for r in rows if r.corner == c), key=lambda r: r.ratio(k))
            worst.append([c, f"t{p}", f"{100 * w.err(k):+.4f} %",
                          f"{(w.model[k] - w.spice[k]) * 1e15:+.2f} fs", f"{w.ratio(k):.1e}",
                          f"{w.net} {w.pin} {w.edge} {w.inp}"])
    L += _table(["corner", "point", "worst error", "absolute", "of the bound", "where"], worst)
    rd = {}
    for r in rows:
        rd.setdefault((r.net, r.corner), {})[r.edge] = r.rdrv
    L += _table(["net"] + [f"R_drv rise / fall, {c}, kohm" for c in corners],
                [[n] + [f"{rd[n, c]['rise'] / 1e3:.2f} / {rd[n, c]['fall'] / 1e3:.2f}" for c in corners]
                 for n in nets])
    L += ["These nets are driver-dominated (R_drv 2.4-26 kohm against at most 0.33 kohm of "
          "wire), where any moment model is at its best: a single-pole Elmore estimate is "
          "also inside the 50 % bound here.  The check proves the model's code path on "
          "real extracted trees; the longer, branching nets of the next ring topology are "
          "where the higher moments will show.", ""]
    path = out / "ro_layout.md"
    files.write_text(path, "\n".join(L))
    return path


if __name__ == "__main__":
    print(write(Path(sys.argv[1]) if len(sys.argv) > 1 else ro_spec.REPO / "reports"))
