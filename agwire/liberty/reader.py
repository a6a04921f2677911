"""Read Liberty files back the way a timing tool does (its own units, its
own index), so that every check runs on what the tools will see, not on our
in-memory numbers."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..char import driver
from ..char.kit import KitError, _si

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class LibertyError(RuntimeError):
    pass


# -- reading back ----------------------------------------------------------

@dataclass
class ArcTables:
    """One arc as a timing tool reads it, SI units."""
    timing_sense: str
    tables: dict  # name -> (index_1 [s], index_2 [F], values [s])
    rise_capacitance: float      # of the related (input) pin
    fall_capacitance: float
    when: str | None = None
    sdf_cond: str | None = None


@dataclass
class Pin:
    direction: str
    attrs: dict[str, str]                  # every simple attribute, as written
    rise_capacitance: float | None = None  # F
    fall_capacitance: float | None = None
    max_transition: float | None = None    # s
    max_capacitance: float | None = None   # F


@dataclass
class CellView:
    """One cell of a Liberty file as a tool reads it, SI units."""
    name: str
    attrs: dict[str, str]
    pins: dict[str, Pin]
    arcs: dict[tuple[str, str], ArcTables]   # (related, pin) -> arc
    leakage: dict[str, float]                # when -> W
    cell_leakage: float | None               # W
    # internal_power, J: on the output by (related, pin): {"rise_power" |
    # "fall_power": (index_1 [s], index_2 [F], values)}; on input pins by
    # (pin, when): {"rise_power" | "fall_power": (index_1 [s], values)}
    power: dict = None
    pin_power: dict = None


def _s(v) -> str:
    return str(v).strip('"')


def read_cell(path: Path, cell: str) -> CellView:
    """Read one cell of a Liberty file in the file's own units."""
    from liberty.parser import parse_liberty

    path = Path(path)
    try:
        lib = parse_liberty(path.read_text())
    except Exception as e:  # the parser's own errors vary in type
        raise LibertyError(f"{path}: cannot parse: {e}") from None
    try:
        ts = _si(_s(lib["time_unit"]), "s")
        cv, cu = lib.get_attributes("capacitive_load_unit")[0]
        cs = float(cv) * _si("1" + _s(cu), "f")
        ps = _si(_s(lib["leakage_power_unit"]), "w")
        es = cs * _si(_s(lib["voltage_unit"]), "v") ** 2   # internal_power's unit
    except (KitError, TypeError, IndexError) as e:
        raise LibertyError(f"{path}: units: {e}") from None
    for c in lib.get_groups("cell"):
        if _s(c.args[0]) != cell:
            continue
        simple = lambda g: {a.name: _s(a.value) for a in g.attributes}
        num = lambda g, k, scale: float(g[k]) * scale if g[k] is not None else None
        pins = {}
        for p in c.get_groups("pin"):
            pins[_s(p.args[0])] = Pin(_s(p["direction"]), simple(p),
                                      num(p, "rise_capacitance", cs),
                                      num(p, "fall_capacitance", cs),
                                      num(p, "max_transition", ts),
                                      num(p, "max_capacitance", cs))
        arcs = {}
        for pname, p in ((_s(p.args[0]), p) for p in c.get_groups("pin")):
            for t in p.get_groups("timing"):
                rel = _s(t["related_pin"])
                tabs = {}
                for name in TABLES:
                    g = t.get_groups(name)
                    if not g:
                        raise LibertyError(f"{path}: {cell} {rel}->{pname} has no {name}")
                    g = g[0]
                    tabs[name] = (np.asarray(g.get_array("index_1")).ravel() * ts,
                                  np.asarray(g.get_array("index_2")).ravel() * cs,
                                  np.asarray(g.get_array("values")) * ts)
                ip = pins.get(rel)
                if ip is None:
                    raise LibertyError(f"{path}: {cell} arc from {rel}, which is not a pin")
                arcs[(rel, pname)] = ArcTables(
                    _s(t["timing_sense"]), tabs, ip.rise_capacitance, ip.fall_capacitance,
                    _s(t["when"]) if t["when"] is not None else None,
                    _s(t["sdf_cond"]) if t["sdf_cond"] is not None else None)
        leak = {_s(g["when"]): float(g["value"]) * ps for g in c.get_groups("leakage_power")}
        power, pin_power = {}, {}
        for pname, p in ((_s(p.args[0]), p) for p in c.get_groups("pin")):
            for g in p.get_groups("internal_power"):
                rel = _s(g["related_pin"]) if g["related_pin"] is not None else None
                when = _s(g["when"]) if g["when"] is not None else None
                tabs = {}
                for name in ("rise_power", "fall_power"):
                    tg = g.get_groups(name)
                    if not tg:
                        raise LibertyError(f"{path}: {cell} pin {pname} internal_power "
                                           f"has no {name}")
                    tg = tg[0]
                    i1 = np.asarray(tg.get_array("index_1")).ravel() * ts
                    v = np.asarray(tg.get_array("values")) * es
                    tabs[name] = ((i1, np.asarray(tg.get_array("index_2")).ravel() * cs, v)
                                  if rel is not None else (i1, v.ravel()))
                key = (rel, pname) if rel is not None else (pname, when)
                if key in (power if rel is not None else pin_power):
                    raise LibertyError(f"{path}: {cell} pin {pname}: two internal_power "
                                       f"groups for {key}")
                (power if rel is not None else pin_power)[key] = tabs
        return CellView(cell, simple(c), pins, arcs, leak,
                        num(c, "cell_leakage_power", ps), power, pin_power)
    raise LibertyError(f"{path}: no cell {cell}")


def read_drive(path: Path, cell: str) -> driver.Drive:
    """The input edges a cell's tables were made with: the library's
    normalized_driver_waveform groups that the cell's driver_waveform_rise
    and driver_waveform_fall name (on the cell, or on each input pin, where
    they must then agree), in SI units.  A cell that names none, or a name
    with no group, is an error: its tables cannot be reproduced."""
    from liberty.parser import parse_liberty

    path = Path(path)
    try:
        lib = parse_liberty(path.read_text())
        ts = _si(_s(lib["time_unit"]), "s")
    except Exception as e:  # the parser's own errors vary in type
        raise LibertyError(f"{path}: cannot parse: {e}") from None
    waves = {}
    for g in lib.get_groups("normalized_driver_waveform"):
        name = _s(g["driver_waveform_name"]) if g["driver_waveform_name"] is not None else ""
        try:
            w = driver.Waveform(name, np.asarray(g.get_array("index_1")).ravel() * ts,
                                np.asarray(g.get_array("index_2")).ravel(),
                                np.asarray(g.get_array("values")) * ts)
        except Exception as e:
            raise LibertyError(f"{path}: normalized_driver_waveform {name!r}: {e}") from None
        if w.times.shape != (len(w.slews), len(w.fractions)):
            raise LibertyError(f"{path}: normalized_driver_waveform {name!r}: values "
                               f"{w.times.shape} for indices {len(w.slews)} x {len(w.fractions)}")
        waves[name] = w
    for c in lib.get_groups("cell"):
        if _s(c.args[0]) != cell:
            continue
        got = {}
        for key in ("driver_waveform_rise", "driver_waveform_fall"):
            names = {_s(g[key]) for g in [c] + [p for p in c.get_groups("pin")
                                               if _s(p["direction"]) == "input"]
                     if g[key] is not None}
            if len(names) != 1:
                raise LibertyError(f"{path}: {cell} names {len(names)} {key} "
                                   f"({sorted(names)}), not one")
            name = names.pop()
            if name not in waves:
                raise LibertyError(f"{path}: {cell} {key} {name!r} has no "
                                   f"normalized_driver_waveform")
            got[key] = waves[name]
        kind = "ramp" if got["driver_waveform_rise"].name.startswith("ramp") else "driver"
        return driver.Drive(kind, got["driver_waveform_rise"], got["driver_waveform_fall"])
    raise LibertyError(f"{path}: no cell {cell}")


def read_arc(path: Path, cell: str, related: str, pin: str) -> ArcTables:
    view = read_cell(path, cell)
    if (related, pin) not in view.arcs:
        raise LibertyError(f"{path}: no arc {related}->{pin} in cell {cell}")
    return view.arcs[(related, pin)]


def lookup_1d(table, slew: float) -> float:
    """Linear interpolation in a 1-D table, extrapolating past its ends."""
    x, v = table
    i = int(np.clip(np.searchsorted(x, slew) - 1, 0, len(x) - 2))
    f = (slew - x[i]) / (x[i + 1] - x[i])
    return float((1 - f) * v[i] + f * v[i + 1])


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
