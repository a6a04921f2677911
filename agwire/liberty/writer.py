"""Write Liberty files and merge them: one file per cell and corner,
`lib/<corner>/<cell>.lib`, in the kit header's units and thresholds."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from ..char import driver
from ..char.kit import Corner, Header, Kit
from .. import __version__
from ..files import write_text as write_file
from ..arcs import LIBRARY
from .reader import TABLES, LibertyError


def _fmt(x: float) -> str:
    return f"{x:.7g}"


def _row(v) -> str:
    return ", ".join(_fmt(x) for x in v)


def sta_capacitance(text: str, unit: float) -> tuple[np.float32, np.float32]:
    """How OpenSTA holds a capacitance written `text` in `unit` [F], in float32:
    as a Liberty value (float32(text) times float32(unit), in float) and as a
    `set_load` of the same number in that unit (text times float32(unit) in
    double, then narrowed).  The two can differ by one float32 step."""
    u = np.float32(unit)
    return np.float32(np.float32(float(text)) * u), np.float32(float(text) * float(u))


def max_capacitance_text(x: float, unit: float) -> str:
    """max_capacitance as written, `x` in `unit`: x to 7 digits (the grid's
    last load index), unless OpenSTA would hold that one float32 step below
    a load set to the same number, which its check (no tolerance) reports
    VIOLATED; then the least 8-digit number above it that it holds at or
    above such a load: a float32 step or two (at most 3.4e-7 of it, over
    every 0.1 fF from 1 fF to 2 pF)."""
    text = _fmt(x)
    step = 10.0 ** (np.floor(np.log10(abs(float(text)))) - 7)     # the 8th digit
    for k in range(64):
        cand = f"{float(text) + k * step:.8g}"
        limit, load = sta_capacitance(cand, unit)
        if limit >= load:
            return cand
    raise LibertyError(f"max_capacitance {text}: no 8-digit value above it that OpenSTA "
                       f"holds at or above a load set to it")


PREFIX = "agwire"      # every library name starts so: never the kit's name


def library_name(corner: str, edge: str, cell: str | None = None) -> str:
    """Our library's name: Agwire's, the cell (or the kit library's name for
    a merged library), the corner and the input edge the tables were made
    with, so that it never meets the kit's or another variant's."""
    return f"{PREFIX}__{cell or LIBRARY}__{corner}__{edge}"


def template_name(slews, loads) -> str:
    return f"del_1_{len(slews)}_{len(loads)}"


def power_template(slews, loads=None) -> str:
    """The power_lut_template of an output's (2-D) or an input pin's (1-D)
    internal energy tables."""
    return f"energy_{len(slews)}" + (f"_{len(loads)}" if loads is not None else "")


def _power_1d(name: str, tmpl: str, slews, vals, ts: float, es: float, ind: str) -> str:
    return (f"{ind}{name} (\"{tmpl}\") {{\n"
            f"{ind}  index_1 (\"{_row(slews / ts)}\");\n"
            f"{ind}  values (\"{_row(np.asarray(vals) / es)}\");\n"
            f"{ind}}}\n")


def _table(name: str, tmpl: str, slews, loads, vals, ts: float, ind: str,
           vs: float | None = None) -> str:
    """A 2-D table; its values in units of `vs` (default: time)."""
    rows = ", \\\n".join(f'{ind}    "{_row(r / (vs or ts))}"' for r in vals)
    return (f"{ind}{name} (\"{tmpl}\") {{\n"
            f"{ind}  index_1 (\"{_row(slews / ts)}\");\n"
            f"{ind}  index_2 (\"{_row(loads)}\");\n"
            f"{ind}  values ( \\\n{rows});\n"
            f"{ind}}}\n")


def waveform_template(w: driver.Waveform) -> str:
    return f"driver_waveform_{len(w.slews)}_{len(w.fractions)}"


def _waveforms(drive: driver.Drive) -> list[driver.Waveform]:
    """The drive's distinct waveforms (a ramp is one table for both edges)."""
    out = [drive.rise]
    if drive.fall.name != drive.rise.name:
        out.append(drive.fall)
    elif not (np.array_equal(drive.fall.times, drive.rise.times)
              and np.array_equal(drive.fall.fractions, drive.rise.fractions)):
        raise LibertyError(f"two different waveforms named {drive.rise.name}")
    return out


def drive_text(drive: driver.Drive, ts: float) -> str:
    """The input edges the tables were made with: Liberty's own
    normalized_driver_waveform, on an lu_table_template whose variables are
    input_net_transition and normalized_voltage (the Liberty reference
    manual's form; OpenSTA 3.1 does not know a normalized_driver_waveform_template
    group and warns "table template ... not found" on a waveform that names one)."""
    out = []
    waves = _waveforms(drive)
    for tmpl in dict.fromkeys(waveform_template(w) for w in waves):
        w = next(x for x in waves if waveform_template(x) == tmpl)
        out.append(f"  lu_table_template (\"{tmpl}\") {{\n"
                   f"    variable_1 : input_net_transition;\n"
                   f"    variable_2 : normalized_voltage;\n"
                   f"    index_1 (\"{_row(range(1, len(w.slews) + 1))}\");\n"
                   f"    index_2 (\"{_row(range(1, len(w.fractions) + 1))}\");\n"
                   f"  }}\n")
    for w in waves:
        rows = ", \\\n".join(f'      "{_row(r / ts)}"' for r in w.times)
        out.append(f"  normalized_driver_waveform (\"{waveform_template(w)}\") {{\n"
                   f"    driver_waveform_name : \"{w.name}\";\n"
                   f"    index_1 (\"{_row(w.slews / ts)}\");\n"
                   f"    index_2 (\"{_row(w.fractions)}\");\n"
                   f"    values ( \\\n{rows});\n"
                   f"  }}\n")
    return "".join(out)


def header_text(name: str, corner: Corner, hdr: Header, slews, n_loads: int,
                drive: driver.Drive, conventions: dict[str, str]) -> str:
    """The library header: the kit's units and thresholds, the corner, the
    input edges (drive_text), and the one table template (each table carries
    its own index_2, since loads run to each cell's own max_capacitance; the
    template's is a placeholder of the right length, never used for a lookup)."""
    ts = hdr.time_scale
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
        f"  revision : \"{__version__}\";\n"
        + "".join(f"  {k} : {v};\n" for k, v in conventions.items()) +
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
        f"  lu_table_template (\"{template_name(slews, range(n_loads))}\") {{\n"
        f"    variable_1 : input_net_transition;\n"
        f"    variable_2 : total_output_net_capacitance;\n"
        f"    index_1 (\"{_row(slews / ts)}\");\n"
        f"    index_2 (\"{_row(range(1, n_loads + 1))}\");\n"
        f"  }}\n"
        # internal energy: rise_power and fall_power on the output (by input
        # transition and load, indexed like the delays) and on input pins (by
        # input transition), in the capacitance unit times the voltage unit
        # squared (agwire.char.power)
        f"  power_lut_template (\"{power_template(slews, range(n_loads))}\") {{\n"
        f"    variable_1 : input_transition_time;\n"
        f"    variable_2 : total_output_net_capacitance;\n"
        f"    index_1 (\"{_row(slews / ts)}\");\n"
        f"    index_2 (\"{_row(range(1, n_loads + 1))}\");\n"
        f"  }}\n"
        f"  power_lut_template (\"{power_template(slews)}\") {{\n"
        f"    variable_1 : input_transition_time;\n"
        f"    index_1 (\"{_row(slews / ts)}\");\n"
        f"  }}\n"
        f"{drive_text(drive, ts)}")


def _attrs(d: dict[str, str], ind: str) -> list[str]:
    return [f'{ind}{k} : "{v}";\n' for k, v in d.items()]


def _left_out(misses, ind: str) -> str:
    """A comment where a group is left out: why, and where the record is."""
    from .left_out import RECORD
    return "".join(f"{ind}/* left out ({RECORD}): {m.line()} */\n" for m in misses)


def cell_text(char, kit: Kit, hdr: Header, left_out: list | None = None) -> str:
    """The cell group of a tables.CellChar: pg_pins, leakage per state, input
    pins with their capacitance, the output with every arc; without the
    groups whose model missed its gate (`left_out`, left_out.Miss records of
    this cell), each named in a comment where it would stand."""
    from .left_out import groups     # here: left_out reads Liberty through this package
    cell = char.cell
    gone = groups(left_out or [])
    ts, cs = hdr.time_scale, hdr.cap_scale
    ps, es = hdr.leakage_scale, hdr.energy_scale
    slews, loads = char.slews, char.loads
    tmpl = template_name(slews, loads)
    pg = kit.pg_pins(cell.name)
    out = [f"  cell (\"{cell.name}\") {{\n",
           f"    area : {_fmt(kit.area(cell.name))};\n",
           f"    cell_footprint : \"{kit.footprint(cell.name)}\";\n"]
    out += _attrs(cell.extra, "    ")
    if cell.isolation:
        out.append('    is_isolation_cell : "true";\n')
    out.append(f'    driver_waveform_rise : "{char.drive.rise.name}";\n'
               f'    driver_waveform_fall : "{char.drive.fall.name}";\n')
    for st in char.dc.states:
        out.append(f"    leakage_power () {{\n"
                   f"      when : \"{st.when}\";\n"
                   f"      value : {_fmt(st.leakage / ps)};\n"
                   f"    }}\n")
    out.append(f"    cell_leakage_power : {_fmt(char.dc.cell_leakage / ps)};\n")
    for name in sorted(pg):
        out.append(f"    pg_pin (\"{name}\") {{\n      voltage_name : \"{name}\";\n")
        out += _attrs(dict(sorted(pg[name].items())), "      ")
        out.append("    }\n")
    related = {"related_power_pin": cell.related_power_pin,
               "related_ground_pin": cell.related_ground_pin}
    for pin in cell.inputs:
        cap = char.arcs[pin].cap
        cr, cf = float(cap.cap_rise[0]) / cs, float(cap.cap_fall[0]) / cs
        out.append(f"    pin (\"{pin}\") {{\n"
                   f"      direction : input;\n"
                   f"      capacitance : {_fmt((cr + cf) / 2)};\n"
                   f"      rise_capacitance : {_fmt(cr)};\n"
                   f"      fall_capacitance : {_fmt(cf)};\n"
                   f"      max_transition : {_fmt(slews[-1] / ts)};\n")
        out += _attrs(related, "      ")
        if cell.isolation:
            role = {cell.isolation[0]: "isolation_cell_data_pin",
                    cell.isolation[1]: "isolation_cell_enable_pin"}[pin]
            out.append(f'      {role} : "true";\n')
        for h in char.hidden:
            if h.hidden.related != pin:
                continue
            if ("internal_power", pin, None) in gone:
                out.append(_left_out(gone[("internal_power", pin, None)], "      "))
                continue
            # its edges with the output held, in the state `when` names
            out.append(f"      internal_power () {{\n"
                       f"        when : \"{h.hidden.when}\";\n")
            for t in ("rise_power", "fall_power"):
                out.append(_power_1d(t, power_template(slews), slews, getattr(h, t), ts, es,
                                     "        "))
            out.append("      }\n")
        out.append("    }\n")
    out.append(f"    pin (\"{cell.output}\") {{\n"
               f"      direction : output;\n"
               f"      function : \"{cell.function}\";\n"
               f"      max_capacitance : {max_capacitance_text(loads[-1] / cs, cs)};\n"
               f"      max_transition : {_fmt(hdr.default_max_transition / ts)};\n")
    out += _attrs(related, "      ")
    out.append(f"      power_down_function : \"(!{cell.related_power_pin}+"
               f"{cell.related_ground_pin})\";\n")
    for arc in cell.arcs:
        res = char.arcs[arc.related].grid
        if ("timing", cell.output, arc.related) in gone:
            out.append(_left_out(gone[("timing", cell.output, arc.related)], "      "))
            continue
        out.append(f"      timing () {{\n"
                   f"        /* simulated at {arc.simulated_at} */\n"
                   f"        related_pin : \"{arc.related}\";\n"
                   f"        timing_sense : {arc.timing_sense};\n"
                   f"        timing_type : combinational;\n")
        if arc.when:
            out.append(f"        when : \"{arc.when}\";\n"
                       f"        sdf_cond : \"{arc.sdf_cond}\";\n")
        for t in TABLES:
            out.append(_table(t, tmpl, slews, loads / cs, res.grid(t, slews, loads), ts,
                              "        "))
        out.append("      }\n")
    for arc in cell.arcs:
        ac = char.arcs[arc.related]
        if ("internal_power", cell.output, arc.related) in gone:
            out.append(_left_out(gone[("internal_power", cell.output, arc.related)], "      "))
            continue
        out.append(f"      internal_power () {{\n"
                   f"        related_pin : \"{arc.related}\";\n")
        for t in ("rise_power", "fall_power"):
            out.append(_table(t, power_template(slews, loads), slews, loads / cs,
                              getattr(ac, t), ts, "        ", es))
        out.append("      }\n")
    out.append("    }\n  }\n")
    return "".join(out)


def text(char, kit: Kit, left_out: list | None = None) -> str:
    """One cell's Liberty file, without the groups `left_out` names."""
    hdr = kit.header()
    cor = Corner.parse(char.corner)
    return (header_text(library_name(char.corner, char.drive.kind, char.cell.name), cor, hdr,
                        char.slews, len(char.loads), char.drive, kit.conventions())
            + cell_text(char, kit, hdr, left_out) + "}\n")


def write(path: Path, char, kit: Kit, left_out: list | None = None) -> Path:
    """Write one cell's Liberty file atomically (no half file on error),
    without the groups `left_out` (left_out.Miss records of the cell) names."""
    return write_file(path, text(char, kit, left_out))


def merge(files: list[Path], out: Path) -> Path:
    """One library of many per-cell files: the first file's header, every
    cell, named for the corner and input edge the files' names give.

    Headers must agree (units, thresholds, corner, input edges); a mismatch
    is an error.
    """
    head = name = None
    cells = []
    for f in files:
        text = Path(f).read_text()
        m = re.search(r"^  cell \(", text, re.M)
        lib = re.search(r'^library \("([^"]*)"\)', text, re.M)
        parts = lib.group(1).split("__") if lib else []
        if not m or parts[:1] != [PREFIX] or len(parts) < 4 or not text.rstrip().endswith("}"):
            raise LibertyError(f"{f}: not a per-cell Agwire Liberty file")
        name = name or library_name(parts[-2], parts[-1])
        h = re.sub(r'library \("[^"]*"\)', "library ()", text[:m.start()])
        if head is None:
            head = h
        elif h != head:
            raise LibertyError(f"{f}: header differs from {files[0]}")
        cells.append(text[m.start():text.rstrip().rfind("}")])
    if head is None:
        raise LibertyError("no Liberty files to merge")
    return write_file(out, head.replace("library ()", f'library ("{name}")')
                            + "".join(cells) + "}\n")


