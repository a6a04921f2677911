"""reports/ro_layout.md: the ring's layout, extraction and sign-off, from the
figures a test run measured (written by `make report`, with AGWIRE_REPORT set).

Each section lays out what one test recorded into the session's figures:
the picture and the lengths (tests/test_ro_layout.py, tests/test_ro_extract.py),
R and C per net and the two extractors (tests/test_ro_extract.py), DRC, LVS,
the power grid and the flow's own checks with the faults each test planted
(tests/test_ro_signoff.py), and the wire model against ngspice
(tests/test_ro_wire.py).  A section whose test did not run says so.  Nothing
here runs a tool or plants a fault.
"""
from __future__ import annotations

import shutil
from pathlib import Path

from agwire import files, gates
from . import wire_check
from . import spec as ro_spec

# figure key -> the test that records it
SOURCES = {
    "ro_picture": "tests/test_ro_layout.py",
    "ro_lengths": "tests/test_ro_extract.py",
    "ro_rc": "tests/test_ro_extract.py",
    "ro_caps": "tests/test_ro_extract.py",
    "ro_drc": "tests/test_ro_signoff.py",
    "ro_lvs": "tests/test_ro_signoff.py",
    "ro_psm": "tests/test_ro_signoff.py",
    "ro_flow": "tests/test_ro_signoff.py",
    "ro_wire": "tests/test_ro_wire.py",
}


def _table(head: list[str], rows: list[list]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head),
            *("| " + " | ".join(str(x) for x in r) + " |" for r in rows), ""]


def _not_run(key: str) -> list[str]:
    return [f"Not run in this session ({SOURCES[key]}).", ""]


def _lengths(fig: dict, spec: dict) -> list[str]:
    lo, hi = spec["layout"]["stage_net_min_um"], spec["layout"]["stage_net_max_um"]
    L = [f"## Stage nets: routed length (spec {lo:g}-{hi:g} um, driver pin to farthest sink)", ""]
    lens = fig.get("ro_lengths")
    if not lens:
        return L + _not_run("ro_lengths")
    return L + _table(["net", "driver", "farthest sink", "routed um", "all wire um"],
                      [[st.net, f"{st.inst} {st.cell.short}", lens[st.net].farthest,
                        f"{lens[st.net].routed_um:.1f}", f"{lens[st.net].total_um:.1f}"]
                       for st in ro_spec.stages(spec)])


def _rc(fig: dict, nets: list[str], corners: list[str]) -> list[str]:
    L = ["## R and C per net and corner (OpenRCX, kit `nom` calibre rules, `max_res 0`)", "",
         "R from the driver pin to the farthest sink in resistance, scaled from the kit "
         "resistors' tref (30 C) to the corner's `rc_temperature` with each layer's and "
         "via's tc1/tc2; C is the wire's (coupling grounded, pins excluded), the same at "
         "both corners.  Read from the extraction the test regenerated and compared with "
         "the committed SPEF fixtures.", ""]
    rc = fig.get("ro_rc")
    if not rc:
        return L + _not_run("ro_rc")
    return L + _table(["net"] + [f"R {c} ohm" for c in corners] + ["C fF"],
                      [[n] + [f"{rc[c][n].r_path:.1f}" for c in corners]
                       + [f"{rc[corners[0]][n].c_total * 1e15:.2f}"] for n in nets])


def _caps(fig: dict, nets: list[str]) -> list[str]:
    g = gates.RO_CAP_EXTRACTORS
    L = ["## The two extractors side by side (wire C)", "",
         "Magic extracts the routed GDS (kit magicrc); its wire C is the net's total less "
         "its pins' own capacitance, each cell extracted alone.  "
         f"Gate: within +-{100 * g.hi:g} % ({g.why}).", ""]
    caps = fig.get("ro_caps")
    if not caps:
        return L + _not_run("ro_caps")
    return L + _table(["net", "OpenRCX fF", "Magic wire fF", "Magic pins fF", "OpenRCX / Magic - 1"],
                      [[n, f"{caps[n][0] * 1e15:.2f}", f"{caps[n][1]['wire'] * 1e15:.2f}",
                        f"{caps[n][1]['pins'] * 1e15:.2f}",
                        f"{100 * (caps[n][0] / caps[n][1]['wire'] - 1):+.1f} %"] for n in nets])


def _drc(fig: dict) -> list[str]:
    L = ["## DRC", ""]
    drc = fig.get("ro_drc")
    if not drc:
        return L + _not_run("ro_drc")
    plants = fig.get("ro_drc_plants", ())
    where = " and ".join(c for c, *_ in plants)
    rows = []
    for tool in ("magic", "klayout"):
        r, p = drc.get((tool, "clean")), drc.get((tool, "planted"))
        rows.append([tool, r.count if r else "not run",
                     ", ".join(f"{k} x{v}" for k, v in sorted(p.rules.items())) if p else "not run",
                     f"{r.seconds:.0f}" if r else "-"])
    L += _table(["tool", "violations", f"planted: {len(plants)} met1 squares of 0.1 um "
                 f"({where})", "seconds"], rows)
    return L + ["Magic runs `drc(full)`; KLayout runs the kit's `sky130A_mr.drc` with FEOL, "
                "BEOL, off-grid and floating-metal checks (no seal ring: this is a block).  "
                "The planted squares are drawn into a copy of the GDS by "
                "tests/faults/ro_met1_square.rb, one in a cell master so that a count that "
                "missed the hierarchy would miss it.", ""]


def _lvs(fig: dict) -> list[str]:
    L = ["## LVS (Magic extraction against the flow's power-aware netlist, Netgen with the "
         "kit's setup)", ""]
    lvs = fig.get("ro_lvs")
    if not lvs:
        return L + _not_run("ro_lvs")
    cases = [("clean", "the routed layout"),
             ("swapped", "planted: s2's A and SLEEP swapped in a copy of the netlist"),
             ("unbridged", f"planted: the {lvs.get('bridges', '?')} KAPWR bridges removed "
                           "from a copy of the GDS (tests/faults/ro_unbridge.rb)")]
    return L + _table(["case", "Netgen's verdict", "devices (layout, netlist)", "nets (layout, netlist)"],
                      [[label, lvs[k].verdict, lvs[k].devices, lvs[k].nets] if k in lvs
                       else [label, "not run", "-", "-"] for k, label in cases])


def _grid(fig: dict) -> list[str]:
    L = ["## Power grid and the flow's own checks", ""]
    psm, flow = fig.get("ro_psm"), fig.get("ro_flow")
    if not psm and not flow:
        return L + _not_run("ro_psm")
    rows = []
    for k, label in (("kept", "check_power_grid VPWR, as routed"),
                     ("cut", "check_power_grid VPWR, planted: a copy of the database without "
                             "its KAPWR bridges (tests/faults/ro_unbridge_odb.tcl)")):
        p = (psm or {}).get(k)
        rows.append([label, "not run" if p is None else "connected" if p.connected
                     else f"open: {', '.join(sorted(set(p.codes)))}"])
    rows += [[f"flow: {c.name} ({c.what})", f"{c.count} violations"] for c in (flow or {}).values()]
    return L + _table(["check", "result"], rows)


def _worst_rows(rows: list, corners: list[str]) -> list[list[str]]:
    """Per corner and point, the row of the largest |error| / bound and where it is."""
    out = []
    for c in corners:
        for k, p in enumerate(wire_check.PCT):
            w = wire_check.worst([r for r in rows if r.corner == c], k)
            out.append([c, f"t{p}", f"{100 * w.err(k):+.4f} %",
                        f"{(w.model[k] - w.spice[k]) * 1e15:+.2f} fs", f"{w.ratio(k):.1e}",
                        f"{w.net} {w.pin} {w.edge} {w.inp}"])
    return out


def _dominance(rows: list, rc: dict | None) -> str:
    """R_drv's least to greatest against the most wire R in one net."""
    rdrv = [r.rdrv for r in rows]
    wire_r = (f"at most {max(x.r_sum for c in rc.values() for x in c.values()) / 1e3:.2f} "
              "kohm of wire in a net" if rc
              else "the wire's R, not run in this session")
    return f"R_drv {min(rdrv) / 1e3:.1f}-{max(rdrv) / 1e3:.0f} kohm against {wire_r}"


def _wire(fig: dict, out: Path, nets: list[str], corners: list[str]) -> list[str]:
    L = ["## The wire model on the extracted nets", "",
         "Each stage net at each corner, driven as its cell drives it: R_drv from the 50 % "
         "delay slope of the driving cell's own table at the ring's self-consistent input "
         "slew (over ln 2), a step and a ramp, against ngspice transients of the same RC "
         "tree.  Gate at every sink: the 50 % point within max(5 %, 2 ps); 10 % and 90 % "
         "are held to the same bound.", ""]
    rows = fig.get("ro_wire")
    if not rows:
        return L + _not_run("ro_wire")
    wire_check.histogram(rows, out / "ro_wire_hist.png")
    L += ["![wire model errors](ro_wire_hist.png)", ""]
    L += _table(["corner", "point", "worst error", "absolute", "of the bound", "where"],
                _worst_rows(rows, corners))
    rd: dict = {}
    for r in rows:
        rd.setdefault((r.net, r.corner), {})[r.edge] = r.rdrv
    L += _table(["net"] + [f"R_drv rise / fall, {c}, kohm" for c in corners],
                [[n] + [f"{rd[n, c]['rise'] / 1e3:.2f} / {rd[n, c]['fall'] / 1e3:.2f}" for c in corners]
                 for n in nets])
    faults = fig.get("ro_wire_faults")
    if faults:
        label = {"rdrv_x2": "R_drv doubled (a copy of the drive)",
                 "wire_r_x2": "every wire resistor doubled (a copy of each one-net SPEF)",
                 "t50_x1.06": "the model's t50 times 1.06 at the longest t50 (a copy of its output)"}
        L += ["Planted faults in the model, against the same ngspice crossings "
              "(tests/test_ro_wire.py); each must put a sink past the bound (above 1):", ""]
        L += _table(["planted fault", "worst t50 error / bound", "where"],
                    [[label.get(f, f), f"{q:.3g}", at] for f, (q, at) in faults.items()])
    return L + [f"These nets are driver-dominated ({_dominance(rows, fig.get('ro_rc'))}), "
                "where any moment model is at its best.  The check proves the model's code "
                "path on real extracted trees; the longer, branching nets of the next ring "
                "topology are "
                "where the higher moments will show.  The faults planted in the model "
                "(tests/test_ro_wire.py) each put a sink past the bound.", ""]


def write(fig: dict, out: Path) -> Path | None:
    """ro_layout.md (with its picture and histogram) in `out`, from the
    figures recorded by the ring's tests; nothing when none of them ran."""
    if not any(k in fig for k in SOURCES):
        return None
    spec = ro_spec.load()
    nets = [st.net for st in ro_spec.stages(spec)]
    corners = [c["name"] for c in ro_spec.corners(spec)]
    out.mkdir(parents=True, exist_ok=True)
    L = ["# The reference ring oscillator: layout, extraction and sign-off", "",
         "Measured by `make report` (the test run, written with AGWIRE_REPORT=reports) on "
         "the routed layout of `make ro` (OpenROAD-flow-scripts, sky130hd; `ro/config.mk`): "
         + ", ".join(sorted(set(SOURCES.values()))) + ".  The netlist and SDC are written "
         "from the reference ring oscillator's specification by `python -m agwire.ro.design`.", ""]
    png = fig.get("ro_picture")
    if png:
        shutil.copyfile(png, out / "ro_layout.png")
        L += ["![the routed ring](ro_layout.png)", "",
              "KLayout, the kit's layer colours; filler and tap cells and the power grid are "
              "left out of the picture (not the GDS).  The seven stages sit on a square, "
              "counterclockwise from s0; the tap (isobufsrc_8, to the port `out`) sits on n6 "
              "beside s0, the tie cell inside the ring beside s4.  Each kapwr cell's KAPWR "
              "strip is joined to the VPWR rail by a met1 bridge (`ro/kapwr_bridge.tcl`).", ""]
    else:
        L += ["The picture: " + _not_run("ro_picture")[0], ""]
    L += (_lengths(fig, spec) + _rc(fig, nets, corners) + _caps(fig, nets) + _drc(fig)
          + _lvs(fig) + _grid(fig) + _wire(fig, out, nets, corners))
    path = out / "ro_layout.md"
    files.write_text(path, "\n".join(L))
    return path

