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


def _number(path: Path, where: str, v, scale: float) -> float | None:
    """A simple attribute as a finite number in SI units, None where it is
    absent; a value that is not a finite number is an error naming it."""
    if v is None:
        return None
    try:
        x = float(_s(v))
    except ValueError:
        x = float("nan")
    if not np.isfinite(x):
        raise LibertyError(f"{path}: {where}: {_s(v)!r} is not a finite number")
    return x * scale


def _table(path: Path, where: str, g, scales: tuple[float, ...], vscale: float):
    """A table group's indices and values in SI units, as a tool reads them:
    each index strictly increasing, the values one per index point (a row or
    entry short or extra, as the tool would misread it, is an error) and
    every one a finite number.  One scale per index; a 1-D table's values
    come back flat."""
    try:
        idx = [np.asarray(g.get_array(f"index_{k + 1}"), dtype=float).ravel() * sc
               for k, sc in enumerate(scales)]
        v = np.asarray(g.get_array("values"), dtype=float)
    except Exception as e:  # the parser's own errors vary in type
        raise LibertyError(f"{path}: {where}: cannot read the table: {e}") from None
    shape = tuple(len(i) for i in idx)
    if len(shape) == 1:
        v = v.reshape(-1) if v.ndim == 2 and v.shape[0] == 1 else v
    if v.shape != shape:
        raise LibertyError(f"{path}: {where}: values {'x'.join(map(str, v.shape))} for "
                           f"indices {'x'.join(map(str, shape))}")
    bad = ("a value" if not np.all(np.isfinite(v))
           else next((f"index_{k + 1}" for k, i in enumerate(idx)
                      if not np.all(np.isfinite(i))), ""))
    if bad:
        raise LibertyError(f"{path}: {where}: {bad} is not a finite number")
    if any(len(i) < 2 or np.any(np.diff(i) <= 0) for i in idx):
        raise LibertyError(f"{path}: {where}: an index is not increasing over two or more points")
    return (*idx, v * vscale)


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
        pins = {}
        for p in c.get_groups("pin"):
            pn = _s(p.args[0])
            # what the writer puts on every pin, and the checks read: a tool
            # would take a default for it, so its absence is an error here
            need = {"input": ("rise_capacitance", "fall_capacitance"),
                    "output": ("max_capacitance", "max_transition")}.get(_s(p["direction"]), ())
            absent = [k for k in need if p[k] is None]
            if absent:
                raise LibertyError(f"{path}: {cell} pin {pn} has no {' or '.join(absent)}")
            num = lambda k, scale: _number(path, f"{cell} pin {pn} {k}", p[k], scale)
            pins[pn] = Pin(_s(p["direction"]), simple(p),
                           num("rise_capacitance", cs), num("fall_capacitance", cs),
                           num("max_transition", ts), num("max_capacitance", cs))
        arcs = {}
        for pname, p in ((_s(p.args[0]), p) for p in c.get_groups("pin")):
            for t in p.get_groups("timing"):
                rel = _s(t["related_pin"])
                tabs = {}
                for name in TABLES:
                    g = t.get_groups(name)
                    if not g:
                        raise LibertyError(f"{path}: {cell} {rel}->{pname} has no {name}")
                    tabs[name] = _table(path, f"{cell} {rel}->{pname} {name}", g[0],
                                        (ts, cs), ts)
                ip = pins.get(rel)
                if ip is None:
                    raise LibertyError(f"{path}: {cell} arc from {rel}, which is not a pin")
                arcs[(rel, pname)] = ArcTables(
                    _s(t["timing_sense"]), tabs, ip.rise_capacitance, ip.fall_capacitance,
                    _s(t["when"]) if t["when"] is not None else None,
                    _s(t["sdf_cond"]) if t["sdf_cond"] is not None else None)
        leak = {}
        for g in c.get_groups("leakage_power"):
            when = _s(g["when"])
            v = _number(path, f"{cell} leakage_power when {when} value", g["value"], ps)
            if v is None:
                raise LibertyError(f"{path}: {cell} leakage_power when {when} has no value")
            leak[when] = v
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
                    tabs[name] = _table(path, f"{cell} pin {pname} internal_power "
                                        f"{rel or when} {name}", tg[0],
                                        (ts, cs) if rel is not None else (ts,), es)
                key = (rel, pname) if rel is not None else (pname, when)
                if key in (power if rel is not None else pin_power):
                    raise LibertyError(f"{path}: {cell} pin {pname}: two internal_power "
                                       f"groups for {key}")
                (power if rel is not None else pin_power)[key] = tabs
        if c["cell_leakage_power"] is None:
            raise LibertyError(f"{path}: {cell} has no cell_leakage_power")
        return CellView(cell, simple(c), pins, arcs, leak,
                        _number(path, f"{cell} cell_leakage_power", c["cell_leakage_power"], ps),
                        power, pin_power)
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
        if not all(np.all(np.isfinite(a)) for a in (w.slews, w.fractions, w.times)):
            raise LibertyError(f"{path}: normalized_driver_waveform {name!r}: a value is "
                               f"not a finite number")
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


def load_slope(table, slew: float, load: float) -> float:
    """d value / d load of `lookup` at `slew`, over the load interval that
    holds `load` (the end interval past either end, where lookup extrapolates
    along it): lookup is linear in load across one interval."""
    y = table[1]
    j = int(np.clip(np.searchsorted(y, load) - 1, 0, len(y) - 2))
    lo, hi = y[j], y[j + 1]
    return (lookup(table, slew, hi) - lookup(table, slew, lo)) / (hi - lo)
