"""Compare the project's files with the ring's spec, value by value.

Each reader returns what one file says, in the spec's units (ns, pF, C, V);
`compare` returns one line per value that disagrees, naming the file.  The
files: the SDC and netlist under ro/, every Liberty file (operating
conditions, slew derate, pins' max_transition), every ring SPEF (its header's
corner, RC corner and RC temperature) and the kit's Liberty header.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from agwire import arcs, liberty

# Values are compared as written, to rounding in the last printed digit.
REL = 1e-9


def _same(a, b) -> bool:
    if isinstance(a, str) or isinstance(b, str):
        return str(a) == str(b)
    return math.isclose(float(a), float(b), rel_tol=REL, abs_tol=1e-12)


def sdc_values(path: Path) -> dict:
    """The SDC's commands as values: case analysis, load, max_transition,
    derates, and the number of clocks."""
    text = Path(path).read_text()
    lines = [ln.split("#")[0].strip() for ln in text.splitlines()]
    out: dict = {"clocks": 0}
    for ln in lines:
        if not ln:
            continue
        if m := re.fullmatch(r"set_case_analysis\s+(\S+)\s+\[get_ports\s+(\S+)\]", ln):
            out[f"case:{m[2]}"] = int(m[1])
        elif m := re.fullmatch(r"set_load\s+(\S+)\s+\[get_ports\s+(\S+)\]", ln):
            out[f"load:{m[2]}"] = float(m[1])
        elif m := re.fullmatch(r"set_max_transition\s+(\S+)\s+\[current_design\]", ln):
            out["max_transition"] = float(m[1])
        elif m := re.fullmatch(r"set_timing_derate\s+-(early|late)\s+(\S+)", ln):
            out[f"derate_{m[1]}"] = float(m[2])
        elif re.match(r"create_(generated_)?clock\b", ln):
            out["clocks"] += 1
        else:
            raise ValueError(f"{path}: command not understood: {ln!r}")
    return out


def verilog_ports(path: Path, top: str) -> set[str]:
    text = Path(path).read_text()
    m = re.search(rf"\bmodule\s+{re.escape(top)}\s*\(([^)]*)\)", text)
    if not m:
        raise ValueError(f"{path}: no module {top}")
    return {p.strip() for p in m[1].split(",") if p.strip()}


def liberty_values(path: Path, cell: str) -> dict:
    """Library-level operating conditions and derate, and each input pin's
    max_transition (ns), of one Liberty file."""
    from liberty.parser import parse_liberty
    lib = parse_liberty(Path(path).read_text())
    out = {"slew_derate_from_library": float(lib["slew_derate_from_library"]),
           "nom_temperature": float(lib["nom_temperature"]),
           "nom_voltage": float(lib["nom_voltage"])}
    ocs = lib.get_groups("operating_conditions")
    if len(ocs) != 1:
        raise ValueError(f"{path}: {len(ocs)} operating_conditions groups, want 1")
    oc = ocs[0]
    out["operating_conditions"] = str(oc.args[0]).strip('"')
    out["temperature"] = float(oc["temperature"])
    out["voltage"] = float(oc["voltage"])
    view = liberty.read_cell(path, cell)
    c = arcs.CELLS[cell]
    for p in c.inputs:
        mt = view.pins[p].max_transition
        out[f"max_transition:{p}"] = None if mt is None else mt * 1e9
    return out


def spef_header(path: Path) -> dict:
    """The corner facts a ring SPEF's header names (*DESIGN_FLOW strings
    "KEY value"), and *DESIGN."""
    out = {}
    for ln in Path(path).read_text().splitlines():
        if ln.startswith("*DESIGN "):
            out["design"] = ln.split(None, 1)[1].strip().strip('"')
        elif ln.startswith("*DESIGN_FLOW"):
            for item in re.findall(r'"([^"]*)"', ln):
                k, _, v = item.partition(" ")
                out[k] = v.strip()
        elif ln.startswith("*D_NET"):
            break
    return out


def compare(spec: dict, *, sdc: Path, verilog: Path, libs: dict[str, list[tuple[Path, str]]],
            spefs: dict[str, Path], kit_header: dict) -> list[str]:
    """Every value of the spec that a file disagrees with, one line each.
    libs: {corner: [(file, cell)]}; spefs: {corner: file}; kit_header: the
    kit Liberty's slew_derate_from_library and default_max_transition."""
    bad: list[str] = []

    def want(where, what, got, exp):
        if got is None or not _same(got, exp):
            bad.append(f"{where}: {what} is {got!r}, the spec says {exp!r}")

    d, s, der, lim = spec["design"], spec["sdc"], spec["derates"], spec["limits"]
    sv = sdc_values(sdc)
    ports = verilog_ports(verilog, d["top"])
    for port in (d["enable_port"], d["out_port"]):
        if port not in ports:
            bad.append(f"{verilog}: module {d['top']} has no port {port!r}")
    want(sdc, f"set_case_analysis on {d['enable_port']}", sv.get(f"case:{d['enable_port']}"),
         s["sleep_case"])
    want(sdc, f"set_load on {d['out_port']} (pF)", sv.get(f"load:{d['out_port']}"), s["out_load_pf"])
    want(sdc, "clocks", sv["clocks"], s["clocks"])
    want(sdc, "set_max_transition (ns)", sv.get("max_transition"), lim["max_transition_ns"])
    want(sdc, "set_timing_derate -early", sv.get("derate_early"), der["timing_derate_early"])
    want(sdc, "set_timing_derate -late", sv.get("derate_late"), der["timing_derate_late"])
    want("kit Liberty header", "slew_derate_from_library", kit_header["slew_derate_from_library"],
         der["slew_derate_from_library"])
    want("kit Liberty header", "default_max_transition (ns)", kit_header["default_max_transition"],
         lim["max_transition_ns"])
    corners = {c["name"]: c for c in spec["corners"]}
    for name, files in libs.items():
        c = corners.get(name)
        if c is None:
            bad.append(f"Liberty corner {name} is not a corner of the spec")
            continue
        for f, cell in files:
            lv = liberty_values(f, cell)
            want(f, "operating_conditions", lv["operating_conditions"], name)
            for k in ("temperature", "voltage"):
                want(f, k, lv[k], c[k])
                want(f, f"nom_{k}", lv[f"nom_{k}"], c[k])
            want(f, "slew_derate_from_library", lv["slew_derate_from_library"],
                 der["slew_derate_from_library"])
            for k, v in lv.items():
                if k.startswith("max_transition:"):
                    want(f, f"{k} (ns)", v, lim["max_transition_ns"])
    for name, c in corners.items():
        if name not in libs:
            bad.append(f"no Liberty files for the spec's corner {name}")
        if name not in spefs:
            bad.append(f"no SPEF for the spec's corner {name}")
    for name, f in spefs.items():
        c = corners.get(name)
        h = spef_header(f)
        if c is None:
            bad.append(f"{f}: SPEF corner {name} is not a corner of the spec")
            continue
        want(f, "*DESIGN", h.get("design"), d["top"])
        want(f, "PVT_CORNER", h.get("PVT_CORNER"), name)
        want(f, "RC_CORNER", h.get("RC_CORNER"), c["rc"])
        rt = h.get("RC_TEMPERATURE")
        want(f, "RC_TEMPERATURE", None if rt is None else float(rt), c["rc_temperature"])
    return bad
