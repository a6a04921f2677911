"""A datasheet read back and held to what it is written from, by code that
shares nothing with the code that writes it: the sheet parsed line by line
(a line not understood, a section or row missing is an error, never a pass),
each Liberty file read by liberty-parser in the file's own units, and a
bilinear lookup of its own.  agwire.liberty's reader and the datasheet's
lookup are not used, so that a fault in either is not read back as its own
confirmation (rise and fall pin capacitance exchanged in the datasheet's code
passed a check that compared the sheets with a fresh run of that code).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from agwire import checks, gates

REPO = Path(__file__).resolve().parents[1]

# SI prefixes of the units a sheet's headers and a Liberty header name.
PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")
PIN_COLS = ("rise cap", "fall cap", "max_transition", "max_capacitance")
SECTIONS = ("Pins", "Timing", "Leakage", "Internal energy")
SENSE_SIGN = {"positive_unate": 1, "negative_unate": -1, "non_unate": 0}


class SheetError(AssertionError):
    """A sheet that cannot be read whole: a line not understood, a section
    or a row missing, a figure that is not a number."""


class LibraryError(AssertionError):
    """A Liberty file that is missing or cannot be read as the check needs."""


def si(unit: str, base: str) -> float:
    """The SI size of a unit written as [number][prefix]base ("1ns", "pf", "fF")."""
    m = re.fullmatch(rf"\s*(\d+(?:\.\d+)?)?\s*([fpnumk]?){base}\s*", unit, re.I)
    if not m:
        raise ValueError(f"{unit!r} is not a unit of {base}")
    return float(m[1] or 1) * PREFIX[m[2].lower()]


# -- the sheet -----------------------------------------------------------------

@dataclass(frozen=True)
class Fig:
    """One printed figure: its text, its value in SI units, where it stands."""
    text: str
    scale: float        # SI per printed unit
    line: int           # 0-based line of the sheet
    col: int            # index in the line split at "|"

    @property
    def decimals(self) -> int:
        return len(self.text.split(".")[1]) if "." in self.text else 0

    @property
    def value(self) -> float:
        return float(self.text) * self.scale

    def digits_off(self, exact: float) -> float:
        """|printed - exact| in units of the last printed digit."""
        return abs(float(self.text) - exact / self.scale) * 10 ** self.decimals


@dataclass
class Sheet:
    name: str = ""
    libdir: str = ""
    corners: list = field(default_factory=list)
    output: str = ""
    function: str = ""
    isolation: tuple | None = None           # (data pin, enable pin)
    footprint: str = ""
    area: Fig | None = None
    # (pin, corner) -> {"direction": str, PIN_COLS: Fig or None}
    pins: dict = field(default_factory=dict)
    # (related, pin, corner, slew, load) -> {"sense": str, TIMING: Fig}
    timing: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)   # (state, corner) -> Fig
    cell_leakage: dict = field(default_factory=dict)  # corner -> Fig
    # (related, pin, corner, slew, load) -> {POWER: Fig}; an input pin's
    # (pin, when, corner, slew) -> {POWER: Fig}
    power: dict = field(default_factory=dict)
    pin_power: dict = field(default_factory=dict)
    slew: dict = field(default_factory=dict)      # a stated slew as printed -> s
    load: dict = field(default_factory=dict)      # a stated load as printed -> F

    def slews(self) -> list[str]:
        """The slews the timing rows state, as printed."""
        return sorted({k[3] for k in self.timing}, key=lambda s: self.slew[s])

    def loads(self) -> list[str]:
        return sorted({k[4] for k in self.timing}, key=lambda s: self.load[s])

    def figures(self):
        """(kind, what, Fig) of every printed figure held to a Liberty file."""
        if self.area is not None:
            yield "area", "area", self.area
        for (pin, cor), row in self.pins.items():
            for col in PIN_COLS:
                if row[col] is not None:
                    yield col, f"pin {pin} {cor} {col}", row[col]
        for (rel, pin, cor, s, ld), row in self.timing.items():
            for t in TIMING:
                yield t, f"{rel}->{pin} {cor} {s} ps {ld} fF {t}", row[t]
        for (state, cor), f in self.leakage.items():
            yield "leakage", f"leakage {state} {cor}", f
        for cor, f in self.cell_leakage.items():
            yield "cell_leakage_power", f"cell_leakage_power {cor}", f
        for (rel, pin, cor, s, ld), row in self.power.items():
            for t in POWER:
                yield t, f"{rel}->{pin} {cor} {s} ps {ld} fF {t}", row[t]
        for (pin, when, cor, s), row in self.pin_power.items():
            for t in POWER:
                yield f"pin {t}", f"{pin} when {when} {cor} {s} ps {t}", row[t]


_NUMBER = re.compile(r"-?\d+(?:\.\d+)?")
_POINT = re.compile(r"\d+(?:\.\d+)?(?:e[+-]?\d+)?")


def _fig(text: str, scale: float, line: int, col: int, where: str, absent: bool = False):
    if absent and text == "-":
        return None
    if not _NUMBER.fullmatch(text):
        raise SheetError(f"line {line + 1}: {where}: {text!r} is not a printed number")
    return Fig(text, scale, line, col)


def _head(h: str) -> tuple[str, str]:
    """A column or section title: (name, unit) from 'name (unit[ per edge])'."""
    m = re.fullmatch(r"(.*?)\s*\((\S+)(?: per edge)?\)", h)
    return (m[1], m[2]) if m else (h, "")


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.split("|")[1:-1]]


def parse(text: str) -> Sheet:
    """Every line of a datasheet, or SheetError naming the first that is not
    understood (and each section or part that is missing)."""
    sh = Sheet()
    lines = text.split("\n")
    sec, unit, phase, header, seen = None, "", "", None, set()
    tables = {}
    for n, ln in enumerate(lines):
        s = ln.strip()
        if not s:
            if phase == "rows":
                phase = "after"
            continue
        if ln.startswith("## "):
            name, unit = _head(ln[3:].strip())
            if name not in SECTIONS or name in seen:
                raise SheetError(f"line {n + 1}: section {ln!r} is not one of {SECTIONS} once")
            if sec is not None and phase not in ("rows", "after"):
                raise SheetError(f"line {n + 1}: section {sec} has no table")
            sec, phase, header = name, "prose", None
            seen.add(name)
            tables[name] = (unit, [])
            continue
        if sec is None:
            if m := re.fullmatch(r"# (\S+)", ln):
                if sh.name:
                    raise SheetError(f"line {n + 1}: a second title")
                sh.name = m[1]
            elif m := re.fullmatch(r"Written by `python -m agwire\.liberty\.datasheet` from the "
                                   r"Liberty files in `(.+)/` alone; corners: (.+)\.", ln):
                sh.libdir, sh.corners = m[1], [c.strip() for c in m[2].split(",")]
            elif m := re.fullmatch(r"\*\*Function:\*\* (\w+) = (.+?)"
                                   r"(?:; isolation cell \(data (\w+), enable (\w+)\))?", ln):
                sh.output, sh.function = m[1], m[2]
                sh.isolation = (m[3], m[4]) if m[3] else None
            elif m := re.fullmatch(r"\*\*Footprint:\*\* (\S+), area (\S+) um2", ln):
                sh.footprint = m[1]
                sh.area = _fig(m[2], 1.0, n, -1, "area")
            else:
                raise SheetError(f"line {n + 1}: not understood: {ln!r}")
            continue
        if s.startswith("|"):
            if phase == "after":
                raise SheetError(f"line {n + 1}: a table row after the {sec} table ended: {ln!r}")
            if not s.endswith("|"):
                raise SheetError(f"line {n + 1}: a table row that does not end in '|': {ln!r}")
            if phase == "prose":
                header, phase = _cells(s), "separator"
            elif phase == "separator":
                if _cells(s) != ["---"] * len(header):
                    raise SheetError(f"line {n + 1}: not the {sec} table's separator: {ln!r}")
                phase = "rows"
            else:
                row = _cells(s)
                if len(row) != len(header):
                    raise SheetError(f"line {n + 1}: {len(row)} columns for the {sec} table's "
                                     f"{len(header)}: {ln!r}")
                tables[sec][1].append((n, header, row))
        elif phase == "prose":
            continue        # the section's one paragraph, before its table
        else:
            raise SheetError(f"line {n + 1}: not understood in section {sec}: {ln!r}")
    missing = [x for x, ok in (("a title", sh.name), ("the 'Written by' line", sh.libdir),
                               ("the Function line", sh.function),
                               ("the Footprint line", sh.footprint)) if not ok]
    missing += [f"section {x}" for x in SECTIONS if x not in tables]
    missing += [f"rows in section {x}" for x, (_, rows) in tables.items() if not rows]
    if missing:
        raise SheetError("missing: " + ", ".join(missing))
    _pins(sh, *tables["Pins"])
    _timing(sh, *tables["Timing"])
    _leakage(sh, *tables["Leakage"])
    _power(sh, *tables["Internal energy"])
    return sh


def _columns(header: list[str], want: dict[str, str | None], sec: str, n: int) -> dict:
    """{name: (index, unit)} of a table's header, which must name exactly `want`
    ({name: the base unit its column must carry, or None for none})."""
    got = {}
    for i, h in enumerate(header):
        name, unit = _head(h)
        got[name] = (i, unit)
    if set(got) != set(want) or len(header) != len(want):
        raise SheetError(f"line {n + 1}: the {sec} table's columns are {sorted(got)}, "
                         f"not {sorted(want)}")
    out = {}
    for name, (i, unit) in got.items():
        base = want[name]
        try:
            out[name] = (i, si(unit, base) if base else None)
        except ValueError:
            raise SheetError(f"line {n + 1}: {sec} column {name!r}: unit {unit!r} "
                             f"is not one of {base}") from None
        if (base is None) != (unit == ""):
            raise SheetError(f"line {n + 1}: {sec} column {name!r}: unit {unit!r}")
    return out


def _add(d: dict, key, val, n: int):
    if key in d:
        raise SheetError(f"line {n + 1}: a second row for {key}")
    d[key] = val


def _point(sh: Sheet, text: str, scale: float, n: int, what: str) -> str:
    """A stated slew or load, kept by its printed text."""
    if not _POINT.fullmatch(text):
        raise SheetError(f"line {n + 1}: {what} {text!r} is not a stated point")
    v = float(text) * scale
    if getattr(sh, what).setdefault(text, v) != v:
        raise SheetError(f"line {n + 1}: {what} {text!r} stated in two units")
    return text


def _section_unit(unit: str, base: str, sec: str) -> float:
    try:
        return si(unit, base)
    except ValueError:
        raise SheetError(f"section {sec}: unit {unit!r} is not one of {base}") from None


def _pins(sh: Sheet, unit: str, rows: list):
    for n, header, row in rows:
        c = _columns(header, {"pin": None, "direction": None, "corner": None, "rise cap": "F",
                              "fall cap": "F", "max_transition": "s", "max_capacitance": "F"},
                     "Pins", n)
        v = {"direction": row[c["direction"][0]]}
        for col in PIN_COLS:
            i, scale = c[col]
            v[col] = _fig(row[i], scale, n, i + 1, col, absent=True)
        _add(sh.pins, (row[c["pin"][0]], row[c["corner"][0]]), v, n)


def _arc(text: str, n: int) -> tuple[str, str]:
    m = re.fullmatch(r"(\w+)->(\w+)", text)
    if not m:
        raise SheetError(f"line {n + 1}: {text!r} is not an arc")
    return m[1], m[2]


def _timing(sh: Sheet, unit: str, rows: list):
    ts = _section_unit(unit, "s", "Timing")
    for n, header, row in rows:
        c = _columns(header, {"arc": None, "sense": None, "corner": None, "slew": "s", "load": "F",
                              **{t: None for t in TIMING}}, "Timing", n)
        rel, pin = _arc(row[c["arc"][0]], n)
        s = _point(sh, row[c["slew"][0]], c["slew"][1], n, "slew")
        ld = _point(sh, row[c["load"][0]], c["load"][1], n, "load")
        v = {"sense": row[c["sense"][0]]}
        for t in TIMING:
            i = c[t][0]
            v[t] = _fig(row[i], ts, n, i + 1, t)
        _add(sh.timing, (rel, pin, row[c["corner"][0]], s, ld), v, n)


def _leakage(sh: Sheet, unit: str, rows: list):
    ps = _section_unit(unit, "W", "Leakage")
    for n, header, row in rows:
        if header[0] != "state" or sorted(header[1:]) != sorted(sh.corners) \
                or len(header) != len(sh.corners) + 1:
            raise SheetError(f"line {n + 1}: the Leakage table's columns {header} are not "
                             f"state and the sheet's corners {sh.corners}")
        for i, cor in enumerate(header[1:], start=1):
            f = _fig(row[i], ps, n, i + 1, f"leakage {cor}")
            if row[0] == "cell_leakage_power":
                _add(sh.cell_leakage, cor, f, n)
            else:
                _add(sh.leakage, (row[0], cor), f, n)


def _power(sh: Sheet, unit: str, rows: list):
    es = _section_unit(unit, "J", "Internal energy")
    for n, header, row in rows:
        c = _columns(header, {"arc or pin": None, "corner": None, "slew": "s", "load": "F",
                              **{t: None for t in POWER}}, "Internal energy", n)
        what, cor = row[c["arc or pin"][0]], row[c["corner"][0]]
        s = _point(sh, row[c["slew"][0]], c["slew"][1], n, "slew")
        v = {t: _fig(row[c[t][0]], es, n, c[t][0] + 1, t) for t in POWER}
        if "->" in what:
            rel, pin = _arc(what, n)
            ld = _point(sh, row[c["load"][0]], c["load"][1], n, "load")
            _add(sh.power, (rel, pin, cor, s, ld), v, n)
        elif m := re.fullmatch(r"(\w+) when (\S+)", what):
            if row[c["load"][0]] != "-":
                raise SheetError(f"line {n + 1}: an input pin's row states a load")
            _add(sh.pin_power, (m[1], m[2], cor, s), v, n)
        else:
            raise SheetError(f"line {n + 1}: {what!r} is neither an arc nor 'pin when state'")


# -- the Liberty file, read again ------------------------------------------------

def _str(v) -> str | None:
    return None if v is None else str(getattr(v, "value", v))


@dataclass
class LibCell:
    pins: dict              # name -> {"direction", "function", PIN_COLS, ...}
    attrs: dict             # the cell's simple attributes, as text
    timing: dict            # (related, pin) -> (sense, {table: (x, y, v)})
    leakage: dict           # when -> W
    cell_leakage: float
    power: dict             # (related, pin) -> {POWER: (x, y, v)}
    pin_power: dict         # (pin, when) -> {POWER: (x, v)}


def read_cell(path: Path, cell: str) -> LibCell:
    """One cell of a Liberty file, every number in SI units by the file's own
    header: time_unit, capacitive_load_unit, leakage_power_unit, and the
    internal energy's unit, capacitive_load_unit x voltage_unit^2 (as the
    README states it)."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise LibraryError(f"{path}: no Liberty file")
    try:
        lib = parse_liberty(path.read_text())
        ts = si(_str(lib["time_unit"]), "s")
        (cv, cu), = lib.get_attributes("capacitive_load_unit")
        cs = float(cv) * si(_str(cu), "f")
        ps = si(_str(lib["leakage_power_unit"]), "w")
        es = cs * si(_str(lib["voltage_unit"]), "v") ** 2
    except Exception as e:   # the parser's errors and a missing unit alike
        raise LibraryError(f"{path}: cannot read its header: {e}") from None

    def num(g, key, scale, where):
        v = g[key]
        if v is None:
            return None
        try:
            x = float(_str(v))
        except ValueError:
            x = math.nan
        if not math.isfinite(x):
            raise LibraryError(f"{path}: {where} {key} {v!r} is not a finite number")
        return x * scale

    def table(g, scales, vscale, where):
        try:
            idx = [np.asarray(g.get_array(f"index_{k + 1}"), float).ravel() * sc
                   for k, sc in enumerate(scales)]
            v = np.asarray(g.get_array("values"), float)
        except Exception as e:
            raise LibraryError(f"{path}: {where}: cannot read the table: {e}") from None
        if len(idx) == 1 and v.ndim == 2 and v.shape[0] == 1:
            v = v[0]            # a 1-D table's one row of values
        if v.shape != tuple(len(i) for i in idx) or not np.all(np.isfinite(v)) \
                or any(len(i) < 2 or np.any(np.diff(i) <= 0) for i in idx):
            raise LibraryError(f"{path}: {where}: not a table of finite values over "
                               f"increasing indices")
        return (*idx, v * vscale)

    for c in lib.get_groups("cell"):
        if _str(c.args[0]) != cell:
            continue
        pins, timing, power, pin_power = {}, {}, {}, {}
        for p in c.get_groups("pin"):
            name = _str(p.args[0])
            pins[name] = {"direction": _str(p["direction"]), "function": _str(p["function"]),
                          "isolation_cell_data_pin": _str(p["isolation_cell_data_pin"]),
                          "isolation_cell_enable_pin": _str(p["isolation_cell_enable_pin"]),
                          "rise cap": num(p, "rise_capacitance", cs, name),
                          "fall cap": num(p, "fall_capacitance", cs, name),
                          "max_transition": num(p, "max_transition", ts, name),
                          "max_capacitance": num(p, "max_capacitance", cs, name)}
            for t in p.get_groups("timing"):
                rel = _str(t["related_pin"])
                tabs = {}
                for name_t in TIMING:
                    g = t.get_groups(name_t)
                    if len(g) != 1:
                        raise LibraryError(f"{path}: {rel}->{name} has {len(g)} {name_t}")
                    tabs[name_t] = table(g[0], (ts, cs), ts, f"{rel}->{name} {name_t}")
                if (rel, name) in timing:
                    raise LibraryError(f"{path}: two timing groups {rel}->{name}")
                timing[(rel, name)] = (_str(t["timing_sense"]), tabs)
            for g in p.get_groups("internal_power"):
                rel, when = _str(g["related_pin"]), _str(g["when"])
                tabs = {}
                for t in POWER:
                    tg = g.get_groups(t)
                    if len(tg) != 1:
                        raise LibraryError(f"{path}: pin {name} internal_power has {len(tg)} {t}")
                    tabs[t] = table(tg[0], (ts, cs) if rel else (ts,), es,
                                    f"pin {name} internal_power {t}")
                d, key = (power, (rel, name)) if rel else (pin_power, (name, when))
                if key in d:
                    raise LibraryError(f"{path}: two internal_power groups {key}")
                d[key] = tabs
        groups = c.get_groups("leakage_power")
        leak = {_str(g["when"]): num(g, "value", ps, "leakage_power") for g in groups}
        if len(leak) != len(groups) or c["cell_leakage_power"] is None \
                or None in leak.values():
            raise LibraryError(f"{path}: {cell}: a leakage value missing or given twice")
        return LibCell(pins, {a.name: _str(a.value) for a in c.attributes}, timing, leak,
                       num(c, "cell_leakage_power", ps, cell), power, pin_power)
    raise LibraryError(f"{path}: no cell {cell}")


def _interval(ax, q: float) -> int:
    """The index interval [k, k+1] that holds q; the end one past either end."""
    k = 0
    while k < len(ax) - 2 and q > ax[k + 1]:
        k += 1
    return k


def bilinear(table, x: float, y: float) -> float:
    """A 2-D NLDM table at (x, y), bilinear, linear past its edges."""
    xs, ys, v = table
    i, j = _interval(xs, x), _interval(ys, y)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    w = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float(v[i][j] * (1 - u) * (1 - w) + v[i + 1][j] * u * (1 - w)
                 + v[i][j + 1] * (1 - u) * w + v[i + 1][j + 1] * u * w)


def linear(table, x: float) -> float:
    xs, v = table
    i = _interval(xs, x)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    return float(v[i] * (1 - u) + v[i + 1] * u)


# -- the sheet against the Liberty files ----------------------------------------

def read_libs(sheet: Sheet, cell: str, libroot: Path) -> dict[str, LibCell]:
    """{corner: the cell read again} of every corner the sheet names; a
    corner's file missing is an error, not a corner to skip."""
    if not sheet.corners:
        raise SheetError("the sheet names no corner")
    return {cor: read_cell(Path(libroot) / cor / f"{cell}.lib", cell) for cor in sheet.corners}


def against_liberty(sheet: Sheet, cell: str, libroot: Path,
                    libs: dict[str, LibCell] | None = None) -> list[str]:
    """Every figure of the sheet that is not its Liberty file's own (to half a
    printed digit, gates.DATASHEET_DIGIT), every row the file has and the
    sheet lacks or the other way round, one line each."""
    libroot = Path(libroot)
    libs = libs if libs is not None else read_libs(sheet, cell, libroot)
    g = gates.DATASHEET_DIGIT
    out = []

    def hold(fig: Fig | None, exact: float | None, what: str):
        if fig is None or exact is None:
            if (fig is None) != (exact is None):
                out.append(f"{what}: printed {fig.text if fig else '-'}, the Liberty file "
                           f"{'none' if exact is None else f'{exact:.7g} (SI)'}")
            return
        r = fig.digits_off(exact)
        if not g.passes(r):
            out.append(f"{what}: printed {fig.text}, the Liberty file {exact / fig.scale:.7g} "
                       f"in the sheet's unit: {r:.3g} of its last digit, past {g.name}")

    def same(a, b, what: str):
        if a != b:
            out.append(f"{what}: the sheet {a!r}, the Liberty file {b!r}")

    have = sorted(p.parent.name for p in libroot.glob(f"*/{cell}.lib"))
    same(sorted(sheet.corners), have, "corners")
    short = cell.split("__", 1)[-1]
    same(sheet.name, short, "title")
    slews, loads = sheet.slews(), sheet.loads()
    if not slews or not loads:
        raise SheetError("the timing rows state no point")
    for cor, lib in libs.items():
        outs = [p for p, v in lib.pins.items() if v["function"] is not None]
        same([sheet.output], outs, f"{cor} output pin")
        same(sheet.function, lib.pins[outs[0]]["function"] if outs else None, f"{cor} function")
        iso = None
        if lib.attrs.get("is_isolation_cell") == "true":
            find = lambda k: next((p for p, v in lib.pins.items() if v[k] == "true"), None)
            iso = (find("isolation_cell_data_pin"), find("isolation_cell_enable_pin"))
        same(sheet.isolation, iso, f"{cor} isolation")
        same(sheet.footprint, lib.attrs.get("cell_footprint"), f"{cor} footprint")
        hold(sheet.area, float(lib.attrs["area"]) if "area" in lib.attrs else None, f"{cor} area")
        # pins
        same(sorted(p for p, c in sheet.pins if c == cor), sorted(lib.pins), f"{cor} pins")
        for p, v in lib.pins.items():
            row = sheet.pins.get((p, cor))
            if row is None:
                continue
            same(row["direction"], v["direction"], f"pin {p} {cor} direction")
            for col in PIN_COLS:
                hold(row[col], v[col], f"pin {p} {cor} {col}")
        # timing: every arc at every stated point
        want = {(r, p, cor, s, ld) for (r, p) in lib.timing for s in slews for ld in loads}
        got = {k for k in sheet.timing if k[2] == cor}
        for k in sorted(want - got):
            out.append(f"{k[0]}->{k[1]} {cor} at {k[3]} ps, {k[4]} fF: no timing row")
        for k in sorted(got - want):
            out.append(f"{k[0]}->{k[1]} {cor} at {k[3]} ps, {k[4]} fF: a timing row the "
                       f"Liberty file has no arc or point for")
        for k in sorted(want & got):
            sense, tabs = lib.timing[(k[0], k[1])]
            row = sheet.timing[k]
            sign = lambda x: SENSE_SIGN.get(x, math.nan)
            d = abs(sign(row["sense"]) - sign(sense))
            if not gates.SENSE.passes(d):
                out.append(f"{k[0]}->{k[1]} {cor}: sense {row['sense']!r}, the Liberty file "
                           f"{sense!r}, past {gates.SENSE.name}")
            for t in TIMING:
                hold(row[t], bilinear(tabs[t], sheet.slew[k[3]], sheet.load[k[4]]),
                     f"{k[0]}->{k[1]} {cor} {k[3]} ps {k[4]} fF {t}")
        # leakage
        same(sorted(s for s, c in sheet.leakage if c == cor), sorted(lib.leakage),
             f"{cor} leakage states")
        for s, w in lib.leakage.items():
            if (s, cor) in sheet.leakage:
                hold(sheet.leakage[(s, cor)], w, f"leakage {s} {cor}")
        if cor not in sheet.cell_leakage:
            out.append(f"{cor}: no cell_leakage_power")
        else:
            hold(sheet.cell_leakage[cor], lib.cell_leakage, f"cell_leakage_power {cor}")
        # internal energy: each arc at every stated point, each input pin's
        # state at every stated slew
        want = {(r, p, cor, s, ld) for (r, p) in lib.power for s in slews for ld in loads}
        got = {k for k in sheet.power if k[2] == cor}
        for k in sorted(want ^ got):
            out.append(f"{k[0]}->{k[1]} {cor} at {k[3]} ps, {k[4]} fF: "
                       + ("no internal energy row" if k in want else
                          "an internal energy row the Liberty file has no group or point for"))
        for k in sorted(want & got):
            for t in POWER:
                hold(sheet.power[k][t], bilinear(lib.power[(k[0], k[1])][t],
                                                 sheet.slew[k[3]], sheet.load[k[4]]),
                     f"{k[0]}->{k[1]} {cor} {k[3]} ps {k[4]} fF {t}")
        want = {(p, w, cor, s) for (p, w) in lib.pin_power for s in slews}
        got = {k for k in sheet.pin_power if k[2] == cor}
        for k in sorted(want ^ got):
            out.append(f"{k[0]} when {k[1]} {cor} at {k[3]} ps: "
                       + ("no internal energy row" if k in want else
                          "an internal energy row the Liberty file has no group for"))
        for k in sorted(want & got):
            for t in POWER:
                hold(sheet.pin_power[k][t], linear(lib.pin_power[(k[0], k[1])][t],
                                                   sheet.slew[k[3]]),
                     f"{k[0]} when {k[1]} {cor} {k[3]} ps {t}")
    return out


class SheetMismatch(AssertionError):
    """A sheet whose figures or rows are not its Liberty files'."""


def check_sheet(path: Path, cell: str, libroot: Path | None = None,
                libs: dict[str, LibCell] | None = None) -> Sheet:
    """The sheet at `path` read whole and held to the Liberty files it names
    (its `Written by` folder, under the repository, unless `libroot` is
    given); SheetMismatch lists every figure and row that is not theirs."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no datasheet")
    sheet = parse(path.read_text())
    root = Path(libroot) if libroot is not None else REPO / sheet.libdir
    misses = against_liberty(sheet, cell, root, libs)
    if misses:
        raise SheetMismatch(f"{path}: {len(misses)} figures or rows are not the Liberty "
                            f"files' ({gates.DATASHEET_DIGIT.name}: "
                            f"{gates.DATASHEET_DIGIT.why}):\n" + "\n".join(misses))
    return sheet


# -- the sheet's timing rows against a simulation at the stated points ----------

def stated_points(sheet: Sheet) -> list[tuple[float, float]]:
    """(slew, load) in SI of every stated point of the timing rows."""
    return [(sheet.slew[s], sheet.load[ld]) for s in sheet.slews() for ld in sheet.loads()]


def reference_ratios(sheet: Sheet, related: str, pin: str, corner: str, ref) -> list[tuple]:
    """(what, Fig, simulated value, |printed - simulated| / bound, gate) of
    the arc's timing rows, and its internal energy rows where the reference
    has energies, at every point of `ref` (a reference.RefPoints): the
    held-out bound of a table lookup, gates.HELD_OUT (max(5 %, 2 ps)), and of
    an energy, gates.POWER_HELD_OUT (max(5 %, 0.05 fJ)).  The sheet's 0.1 ps
    and 1e-3 fJ printing is a fortieth of either floor.  A point with no row
    is an error."""
    inv = {(sheet.slew[s], sheet.load[ld]): (s, ld) for s in sheet.slews() for ld in sheet.loads()}
    kinds = [(TIMING, sheet.timing, gates.HELD_OUT, checks.HELD_REL, checks.HELD_ABS)]
    if getattr(ref, "rise_power", None) is not None:
        kinds.append((POWER, sheet.power, gates.POWER_HELD_OUT, checks.POWER_REL,
                      checks.POWER_ABS))
    out = []
    for k, p in enumerate(ref.points):
        key = inv.get((p.slew, p.load))
        for names, rows, g, rel, floor in kinds:
            row = rows.get((related, pin, corner, *key)) if key else None
            if row is None:
                raise SheetError(f"{related}->{pin} {corner} at {p.slew:.4g} s, {p.load:.4g} F: "
                                 f"no row in the sheet")
            for t in names:
                r = float(getattr(ref, t)[k])
                out.append((f"{related}->{pin} {corner} {key[0]} ps {key[1]} fF {t}", row[t], r,
                            abs(row[t].value - r) / max(rel * abs(r), floor), g))
    if not out:
        raise SheetError(f"{related}->{pin} {corner}: no point simulated")
    return out


def against_reference(sheet: Sheet, related: str, pin: str, corner: str, ref) -> list[str]:
    """Each figure of reference_ratios past its gate, one line each."""
    return [f"{what}: printed {f.text}, simulated {r / f.scale:.4g}: {x:.3g} of the bound, "
            f"past {g.name}" for what, f, r, x, g in
            reference_ratios(sheet, related, pin, corner, ref) if not g.passes(x)]


# -- garbling a sheet (teeth) ----------------------------------------------------

def set_figure(text: str, fig: Fig, new: str) -> str:
    """The sheet with one printed figure replaced."""
    lines = text.split("\n")
    if fig.col < 0:     # the area, on the Footprint line
        lines[fig.line] = re.sub(r"area \S+ um2", f"area {new} um2", lines[fig.line])
    else:
        cells = lines[fig.line].split("|")
        cells[fig.col] = f" {new} "
        lines[fig.line] = "|".join(cells)
    return "\n".join(lines)


def digit_off(fig: Fig, side: int) -> str:
    """The figure one printed digit up (side +1) or down (-1)."""
    d = fig.decimals
    return f"{float(fig.text) + side * 10 ** -d:.{d}f}"
