"""Write, read back and merge Liberty files.

One file per cell and corner, `lib/<corner>/<cell>.lib`, in the kit header's
units and thresholds.  `read_arc` reads a file back the way a timing tool
does (its own units, its own index), so that every check runs on what the
tools will see, not on our in-memory numbers.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .arcs import Cell
from .kit import Corner, Header, Kit, KitError, _si

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TEMPLATE = "del_1_7_7"


class LibertyError(RuntimeError):
    pass


def _fmt(x: float) -> str:
    return f"{x:.7g}"


def _row(v) -> str:
    return ", ".join(_fmt(x) for x in v)


def _table(name: str, slews, loads, vals, ts: float, ind: str) -> str:
    rows = ", \\\n".join(f'{ind}    "{_row(r / ts)}"' for r in vals)
    return (f"{ind}{name} (\"{TEMPLATE}\") {{\n"
            f"{ind}  index_1 (\"{_row(slews / ts)}\");\n"
            f"{ind}  index_2 (\"{_row(loads)}\");\n"
            f"{ind}  values ( \\\n{rows});\n"
            f"{ind}}}\n")


def header_text(name: str, corner: Corner, hdr: Header, slews, loads) -> str:
    ts = hdr.time_scale
    cs = hdr.cap_scale
    cv, cu = hdr.capacitive_load_unit
    vm = "".join(f"  voltage_map ({k}, {_fmt(corner.voltage if v > 0 else 0.0)});\n"
                 for k, v in hdr.voltage_map.items())
    th = "".join(f"  {k} : {_fmt(getattr(hdr, k))};\n" for k in (
        "input_threshold_pct_rise", "input_threshold_pct_fall",
        "output_threshold_pct_rise", "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
        "slew_derate_from_library"))
    return (
        f"/* Agwire: re-characterised from the project's own ngspice runs. */\n"
        f"library (\"{name}\") {{\n"
        f"  technology (\"cmos\");\n"
        f"  delay_model : \"table_lookup\";\n"
        f"  time_unit : \"{hdr.time_unit}\";\n"
        f"  voltage_unit : \"{hdr.voltage_unit}\";\n"
        f"  current_unit : \"{hdr.current_unit}\";\n"
        f"  pulling_resistance_unit : \"{hdr.pulling_resistance_unit}\";\n"
        f"  leakage_power_unit : \"{hdr.leakage_power_unit}\";\n"
        f"  capacitive_load_unit ({_fmt(cv)}, \"{cu}\");\n"
        f"{th}"
        f"  nom_process : 1;\n"
        f"  nom_temperature : {_fmt(corner.temperature)};\n"
        f"  nom_voltage : {_fmt(corner.voltage)};\n"
        f"  operating_conditions (\"{corner.name}\") {{\n"
        f"    process : 1;\n"
        f"    temperature : {_fmt(corner.temperature)};\n"
        f"    voltage : {_fmt(corner.voltage)};\n"
        f"    tree_type : \"balanced_tree\";\n"
        f"  }}\n"
        f"  default_operating_conditions : \"{corner.name}\";\n"
        f"{vm}"
        f"  lu_table_template (\"{TEMPLATE}\") {{\n"
        f"    variable_1 : input_net_transition;\n"
        f"    variable_2 : total_output_net_capacitance;\n"
        f"    index_1 (\"{_row(slews / ts)}\");\n"
        f"    index_2 (\"{_row(loads / cs)}\");\n"
        f"  }}\n")


def cell_text(cell: Cell, kit: Kit, hdr: Header, res, cap, slews, loads) -> str:
    """The cell group.  `res` holds the grid, `cap` the input-capacitance point."""
    ts, cs = hdr.time_scale, hdr.cap_scale
    pg = kit.pg_pins(cell.name)
    out = [f"  cell (\"{cell.name}\") {{\n",
           f"    area : {_fmt(kit.area(cell.name))};\n"]
    for name in sorted(pg):
        attrs = pg[name]
        out.append(f"    pg_pin (\"{name}\") {{\n      voltage_name : \"{name}\";\n")
        out += [f"      {k} : \"{v}\";\n" for k, v in sorted(attrs.items())]
        out.append("    }\n")
    for pin in cell.inputs:
        cr, cf = float(cap.cap_rise[0]) / cs, float(cap.cap_fall[0]) / cs
        out.append(
            f"    pin (\"{pin}\") {{\n"
            f"      direction : input;\n"
            f"      capacitance : {_fmt((cr + cf) / 2)};\n"
            f"      rise_capacitance : {_fmt(cr)};\n"
            f"      fall_capacitance : {_fmt(cf)};\n"
            f"      max_transition : {_fmt(slews[-1] / ts)};\n"
            f"      related_power_pin : \"{cell.related_power_pin}\";\n"
            f"      related_ground_pin : \"{cell.related_ground_pin}\";\n"
            f"    }}\n")
    for pin, func in cell.outputs.items():
        out.append(
            f"    pin (\"{pin}\") {{\n"
            f"      direction : output;\n"
            f"      function : \"{func}\";\n"
            f"      max_capacitance : {_fmt(loads[-1] / cs)};\n"
            f"      related_power_pin : \"{cell.related_power_pin}\";\n"
            f"      related_ground_pin : \"{cell.related_ground_pin}\";\n"
            f"      power_down_function : \"(!{cell.related_power_pin}+{cell.related_ground_pin})\";\n")
        for arc in cell.arcs:
            if arc.pin != pin:
                continue
            out.append(f"      timing () {{\n"
                       f"        related_pin : \"{arc.related}\";\n"
                       f"        timing_sense : {arc.timing_sense};\n"
                       f"        timing_type : combinational;\n")
            if arc.when:
                out.append(f"        when : \"{arc.when}\";\n")
            for t in TABLES:
                out.append(_table(t, slews, loads / cs, res.grid(t, slews, loads), ts, "        "))
            out.append("      }\n")
        out.append("    }\n")
    out.append("  }\n")
    return "".join(out)


def write(path: Path, cell: Cell, kit: Kit, corner: str, res, cap, slews, loads) -> Path:
    """Write one cell's Liberty file atomically (no half file on error)."""
    hdr = kit.header()
    cor = Corner.parse(corner)
    text = (header_text(f"{cell.name}__{corner}", cor, hdr, slews, loads)
            + cell_text(cell, kit, hdr, res, cap, slews, loads) + "}\n")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".lib.tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path


def merge(files: list[Path], name: str, out: Path) -> Path:
    """One library of many per-cell files: the first file's header, every cell.

    Headers must agree (units, thresholds, corner); a mismatch is an error.
    """
    head = None
    cells = []
    for f in files:
        text = Path(f).read_text()
        m = re.search(r"^  cell \(", text, re.M)
        if not m or not text.rstrip().endswith("}"):
            raise LibertyError(f"{f}: not a per-cell Agwire Liberty file")
        h = re.sub(r'library \("[^"]*"\)', "library ()", text[:m.start()])
        if head is None:
            head = h
        elif h != head:
            raise LibertyError(f"{f}: header differs from {files[0]}")
        cells.append(text[m.start():text.rstrip().rfind("}")])
    if head is None:
        raise LibertyError("no Liberty files to merge")
    out = Path(out)
    tmp = out.with_suffix(".lib.tmp")
    tmp.write_text(head.replace("library ()", f'library ("{name}")') + "".join(cells) + "}\n")
    tmp.replace(out)
    return out


# -- reading back ----------------------------------------------------------

@dataclass
class ArcTables:
    """One arc as a timing tool reads it, SI units."""
    timing_sense: str
    tables: dict  # name -> (index_1 [s], index_2 [F], values [s])
    rise_capacitance: float
    fall_capacitance: float


def read_arc(path: Path, cell: str, related: str, pin: str) -> ArcTables:
    from liberty.parser import parse_liberty

    path = Path(path)
    try:
        lib = parse_liberty(path.read_text())
    except Exception as e:  # the parser's own errors vary in type
        raise LibertyError(f"{path}: cannot parse: {e}") from None
    tu = str(lib["time_unit"]).strip('"')
    cv, cu = lib.get_attributes("capacitive_load_unit")[0]
    try:
        ts = _si(tu, "s")
        cs = float(cv) * _si("1" + str(cu).strip('"'), "f")
    except KitError as e:
        raise LibertyError(f"{path}: {e}") from None
    for c in lib.get_groups("cell"):
        if str(c.args[0]).strip('"') != cell:
            continue
        pins = {str(p.args[0]).strip('"'): p for p in c.get_groups("pin")}
        if related not in pins or pin not in pins:
            break
        ip = pins[related]
        for t in pins[pin].get_groups("timing"):
            if str(t["related_pin"]).strip('"') != related:
                continue
            tabs = {}
            for name in TABLES:
                g = t.get_groups(name)
                if not g:
                    raise LibertyError(f"{path}: {cell} {related}->{pin} has no {name}")
                g = g[0]
                tabs[name] = (np.asarray(g.get_array("index_1")).ravel() * ts,
                              np.asarray(g.get_array("index_2")).ravel() * cs,
                              np.asarray(g.get_array("values")) * ts)
            return ArcTables(str(t["timing_sense"]).strip('"'), tabs,
                             float(ip["rise_capacitance"]) * cs,
                             float(ip["fall_capacitance"]) * cs)
    raise LibertyError(f"{path}: no arc {related}->{pin} in cell {cell}")


def lookup(table, slew: float, load: float) -> float:
    """Bilinear interpolation in an NLDM table, extrapolating linearly past
    its edges, as OpenSTA does."""
    x, y, v = table

    def seg(axis, q):
        i = int(np.clip(np.searchsorted(axis, q) - 1, 0, len(axis) - 2))
        return i, (q - axis[i]) / (axis[i + 1] - axis[i])

    i, fx = seg(x, slew)
    j, fy = seg(y, load)
    return float((1 - fx) * (1 - fy) * v[i, j] + fx * (1 - fy) * v[i + 1, j]
                 + (1 - fx) * fy * v[i, j + 1] + fx * fy * v[i + 1, j + 1])
