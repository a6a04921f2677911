"""The process kit: where it is, what its Liberty header says, where a cell lives.

Only kits on this machine under $PDK_ROOT are used.  Everything read here is a
convention (units, thresholds, derate, pg_pin types) or a path; no table value
of the kit is ever taken into a model.  The kit's own tables are read only by
`kit_tables`, for comparison at run time.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"
KNOWN_KITS = ("sky130A",)
# Corner name as the kit spells it: process, temperature (n = negative), supply.
_CORNER = re.compile(r"^(tt|ff|ss|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)$")


# The kit header's conventions that our libraries carry too (Kit.conventions).
CONVENTIONS = ("default_cell_leakage_power", "default_fanout_load", "default_inout_pin_cap",
               "default_input_pin_cap", "default_max_transition", "default_output_pin_cap",
               "in_place_swap_mode")


class KitError(RuntimeError):
    """The kit, or something expected in it, is not there."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str       # model section in the combined library: tt, ff, ...
    temperature: float  # C
    voltage: float      # V, on VPWR = KAPWR = VPB

    @classmethod
    def parse(cls, name: str) -> "Corner":
        m = _CORNER.match(name)
        if not m:
            raise KitError(f"corner {name!r} is not of the form tt_085C_1v60")
        proc, neg, temp, vi, vf = m.groups()
        return cls(name, proc, (-1 if neg else 1) * float(temp),
                   float(f"{vi}.{vf}"))


@dataclass
class Header:
    """What a characterisation needs from the kit's Liberty header."""
    time_unit: str
    voltage_unit: str
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str
    capacitive_load_unit: tuple[float, str]
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    default_max_transition: float          # s
    voltage_map: dict[str, float] = field(default_factory=dict)

    @property
    def time_scale(self) -> float:
        """Seconds per Liberty time unit."""
        return _si(self.time_unit, "s")

    @property
    def leakage_scale(self) -> float:
        """Watts per Liberty leakage power unit."""
        return _si(self.leakage_power_unit, "w")

    @property
    def cap_scale(self) -> float:
        """Farads per Liberty capacitance unit."""
        val, unit = self.capacitive_load_unit
        return val * _si("1" + unit, "f")

    @property
    def energy_scale(self) -> float:
        """Joules per unit of an internal_power table: the capacitance unit
        times the voltage unit squared (pF x V^2 = pJ in the kit), the unit
        in which 1/2 C V^2 comes out of the library's own numbers."""
        return self.cap_scale * _si(self.voltage_unit, "v") ** 2


_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _si(text: str, base: str) -> float:
    m = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([fpnumk]?)" + base + r"?\s*", text.strip().lower()
                     .replace("ohm", ""))
    if not m:
        raise KitError(f"cannot read unit {text!r}")
    return float(m.group(1)) * _PREFIX[m.group(2)]


class Kit:
    """One process kit under $PDK_ROOT."""

    def __init__(self, name: str = "sky130A", root: str | Path | None = None):
        if name not in KNOWN_KITS:
            raise KitError(f"nokit: unknown kit {name!r} (known: {', '.join(KNOWN_KITS)})")
        root = Path(root or os.environ.get("PDK_ROOT", ""))
        if not str(root) or not (root / name).is_dir():
            raise KitError(f"nokit: kit {name!r} not found under PDK_ROOT={str(root) or '(unset)'}")
        self.name = name
        self.path = root / name
        self.ref = self.path / "libs.ref" / LIBRARY

    # -- files -------------------------------------------------------------
    def _need(self, p: Path, what: str) -> Path:
        if not p.exists():
            raise KitError(f"nokit: {what} missing in kit {self.name}: {p}")
        return p

    @property
    def models(self) -> Path:
        """Combined model library: loads several times faster than libs.tech/ngspice."""
        return self._need(self.path / "libs.tech" / "combined" / "sky130.lib.spice", "model library")

    @property
    def combined(self) -> Path:
        return self.models.parent

    @property
    def magicrc(self) -> Path:
        return self._need(self.path / "libs.tech" / "magic" / f"{self.name}.magicrc", "magicrc")

    @property
    def magic_tech(self) -> Path:
        """Magic's tech file: layer types and devices (agwire.char.lod)."""
        return self._need(self.magicrc.parent / f"{self.name}.tech", "Magic tech file")

    @property
    def spice(self) -> Path:
        return self._need(self.ref / "spice" / f"{LIBRARY}.spice", "cell netlists")

    @property
    def gds(self) -> Path:
        return self._need(self.ref / "gds" / f"{LIBRARY}.gds", "cell layouts")

    def liberty(self, corner: str) -> Path:
        return self._need(self.ref / "lib" / f"{LIBRARY}__{corner}.lib", f"Liberty for {corner}")

    def corners(self) -> list[str]:
        """The corners for which the kit ships a Liberty file."""
        out = []
        for p in sorted((self.ref / "lib").glob(f"{LIBRARY}__*.lib")):
            c = p.stem[len(LIBRARY) + 2:]
            if _CORNER.match(c):
                out.append(c)
        return out

    def envelope(self) -> tuple[tuple[float, float], tuple[float, float]]:
        """((lowest, highest) supply [V], (lowest, highest) temperature [C]) over
        every corner the kit ships, all model sections together."""
        cs = [Corner.parse(c) for c in self.corners()]
        if not cs:
            raise KitError(f"nokit: no shipped corner in {self.ref / 'lib'}")
        v = [c.voltage for c in cs]
        t = [c.temperature for c in cs]
        return (min(v), max(v)), (min(t), max(t))

    def model_sections(self) -> list[str]:
        """The model sections (.lib names) of the kit's combined model library."""
        return re.findall(r"^\.lib\s+(\S+)\s*$", self.models.read_text(), re.M)

    def check_corner(self, name: str) -> Corner:
        """The corner, if the kit's models and shipped corners cover it; else a
        KitError that names the envelope."""
        c = Corner.parse(name)
        if c.process not in self.model_sections():
            raise KitError(f"corner {name}: no model section {c.process!r} in {self.models}")
        (v0, v1), (t0, t1) = self.envelope()
        if not (v0 <= c.voltage <= v1 and t0 <= c.temperature <= t1):
            raise KitError(f"corner {name} is outside the kit's envelope: supply {v0:g}-{v1:g} V, "
                           f"temperature {t0:g}-{t1:g} C (the shipped corners, all model "
                           f"sections together)")
        return c

    def check_corners(self, names) -> None:
        """Every corner of `names` covered (check_corner), before any
        simulation: the first that is not raises."""
        for name in names:
            self.check_corner(name)

    @property
    def reference_corner(self) -> str:
        """The shipped corner whose header and conventions the models follow."""
        return "tt_025C_1v80"

    # -- cells -------------------------------------------------------------
    def cell_name(self, cell: str) -> str:
        full = cell if cell.startswith(LIBRARY + "__") else f"{LIBRARY}__{cell}"
        if not re.search(rf"^\.subckt\s+{re.escape(full)}\s", self.spice.read_text(), re.M | re.I):
            raise KitError(f"cell {full} is not in {self.spice}")
        return full

    def plain_netlist(self, cell: str) -> str:
        """The kit's own subcircuit text for the cell (no parasitics)."""
        full = self.cell_name(cell)
        text = self.spice.read_text()
        m = re.search(rf"^\.subckt\s+{re.escape(full)}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
        if not m:
            raise KitError(f"no .subckt {full} in {self.spice}")
        return m.group(0) + "\n"

    def area(self, cell: str) -> float:
        """Cell area in um^2 from the LEF SIZE (a layout fact, not a table)."""
        full = self.cell_name(cell)
        lef = self._need(self.ref / "lef" / f"{LIBRARY}.lef", "LEF")
        m = re.search(rf"^MACRO {re.escape(full)}\s*$.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)",
                      lef.read_text(), re.M | re.S)
        if not m:
            raise KitError(f"no SIZE for {full} in {lef}")
        return float(m.group(1)) * float(m.group(2))

    # -- Liberty -----------------------------------------------------------
    def _liberty_text(self, corner: str) -> str:
        return self.liberty(corner).read_text()

    def header(self, corner: str | None = None) -> Header:
        """Units, thresholds and derate from the kit's Liberty header.

        Only the library-level text before the first cell group is parsed, so
        that no table of the kit passes through here.
        """
        from liberty.parser import parse_liberty

        corner = corner or self.reference_corner
        text = self._liberty_text(corner)
        cut = re.search(r"^\s*cell\s*\(", text, re.M)
        if not cut:
            raise KitError(f"no cell group in {self.liberty(corner)}")
        head = text[:cut.start()]
        # Keep simple attributes and voltage_map; drop templates and waveforms.
        keep = [ln for ln in head.splitlines()
                if re.match(r"\s*(library\s*\(|[a-z_]+\s*:|voltage_map\s*\(|capacitive_load_unit\s*\()", ln)
                and "define" not in ln]
        lib = parse_liberty("\n".join(keep) + "\n}\n")

        def num(k):
            v = lib[k]
            return float(v)

        def s(k):
            return str(lib[k]).strip('"')

        clu = lib.get_attributes("capacitive_load_unit")
        if not clu:
            raise KitError(f"no capacitive_load_unit in {self.liberty(corner)}")
        cv, cu = clu[0]
        vmap = {}
        for m in re.finditer(r'voltage_map\s*\(\s*"?(\w+)"?\s*,\s*([0-9.eE+-]+)\s*\)', head):
            vmap[m.group(1)] = float(m.group(2))
        return Header(
            time_unit=s("time_unit"), voltage_unit=s("voltage_unit"),
            current_unit=s("current_unit"),
            pulling_resistance_unit=s("pulling_resistance_unit"),
            leakage_power_unit=s("leakage_power_unit"),
            capacitive_load_unit=(float(cv), str(cu).strip('"')),
            input_threshold_pct_rise=num("input_threshold_pct_rise"),
            input_threshold_pct_fall=num("input_threshold_pct_fall"),
            output_threshold_pct_rise=num("output_threshold_pct_rise"),
            output_threshold_pct_fall=num("output_threshold_pct_fall"),
            slew_lower_threshold_pct_rise=num("slew_lower_threshold_pct_rise"),
            slew_lower_threshold_pct_fall=num("slew_lower_threshold_pct_fall"),
            slew_upper_threshold_pct_rise=num("slew_upper_threshold_pct_rise"),
            slew_upper_threshold_pct_fall=num("slew_upper_threshold_pct_fall"),
            slew_derate_from_library=num("slew_derate_from_library"),
            default_max_transition=num("default_max_transition") * _si(s("time_unit"), "s"),
            voltage_map=vmap,
        )

    def conventions(self, corner: str | None = None) -> dict[str, str]:
        """The library-level conventions of the kit's header that a library
        dropped beside it must share (CONVENTIONS), as written there: the
        defaults a tool falls back to, and how cells may be swapped.  No
        table value passes through here."""
        corner = corner or self.reference_corner
        text = self._liberty_text(corner)
        head = text[:re.search(r"^\s*cell\s*\(", text, re.M).start()]
        out = {}
        for k in CONVENTIONS:
            m = re.search(rf"^\s*{k}\s*:\s*([^;]+?)\s*;", head, re.M)
            if not m:
                raise KitError(f"no {k} in the header of {self.liberty(corner)}")
            out[k] = m.group(1)
        return out

    def footprint(self, cell: str) -> str:
        """The kit's cell_footprint of a cell (which cells a tool may swap)."""
        v = self.cell_group(cell)["cell_footprint"]
        if v is None:
            raise KitError(f"no cell_footprint for {cell} in {self.liberty(self.reference_corner)}")
        return str(v).strip('"')

    def cell_group(self, cell: str, corner: str | None = None):
        """The kit's Liberty group of one cell (parsed alone, for speed)."""
        from liberty.parser import parse_liberty

        corner = corner or self.reference_corner
        full = self.cell_name(cell)
        text = self._liberty_text(corner)
        span = cell_span(text, full)
        if span is None:
            raise KitError(f"no cell {full} in {self.liberty(corner)}")
        lib = parse_liberty("library (x) {\n" + text[span[0]:span[1]] + "\n}\n")
        return lib.get_groups("cell")[0]

    def pg_pins(self, cell: str) -> dict[str, dict[str, str]]:
        """pg_pin conventions of the cell (pg_type, related_bias_pin, ...)."""
        out = {}
        for g in self.cell_group(cell).get_groups("pg_pin"):
            name = str(g.args[0]).strip('"')
            out[name] = {k: str(g[k]).strip('"') for k in
                         ("pg_type", "related_bias_pin", "physical_connection")
                         if g[k] is not None}
        return out


def cell_span(text: str, cell: str) -> tuple[int, int] | None:
    """Where the `cell (...) { ... }` group of a Liberty text starts and ends
    (braces counted), or None when the text has no closed group of that cell."""
    m = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text, re.M)
    if not m:
        return None
    depth = 0
    for i in range(m.end() - 1, len(text)):
        depth += (text[i] == "{") - (text[i] == "}")
        if depth == 0:
            return m.start(), i + 1
    return None


def kit_pin_caps(kit: Kit, cell: str, corner: str, pin: str) -> tuple[float, float]:
    """The kit's (rise, fall) capacitance of an input pin [F], for comparison only."""
    cs = kit.header(corner).cap_scale
    for p in kit.cell_group(cell, corner).get_groups("pin"):
        if str(p.args[0]).strip('"') == pin:
            return float(p["rise_capacitance"]) * cs, float(p["fall_capacitance"]) * cs
    raise KitError(f"no pin {pin} of {cell} in {kit.liberty(corner)}")


def kit_power(kit: Kit, cell: str, corner: str) -> dict:
    """The kit's shipped internal_power of one cell, read now, for comparison
    only: {(related, output): {"rise_power"|"fall_power": (index_1 [s],
    index_2 [F], values [J])}} for the output's groups, and {input pin:
    {"rise_power"|"fall_power": (index_1 [s], values [J])}} for the inputs'."""
    import numpy as np

    hdr = kit.header(corner)
    ts, cs, es = hdr.time_scale, hdr.cap_scale, hdr.energy_scale
    out: dict = {}
    for p in kit.cell_group(cell, corner).get_groups("pin"):
        name = str(p.args[0]).strip('"')
        for g in p.get_groups("internal_power"):
            rel = g["related_pin"]
            key = (str(rel).strip('"'), name) if rel is not None else name
            tabs = {}
            for t in ("rise_power", "fall_power"):
                tg = g.get_groups(t)
                if not tg:
                    continue
                tg = tg[0]
                i1 = np.asarray(tg.get_array("index_1")).ravel() * ts
                v = np.asarray(tg.get_array("values")) * es
                if rel is not None:
                    tabs[t] = (i1, np.asarray(tg.get_array("index_2")).ravel() * cs, v)
                else:
                    tabs[t] = (i1, v.ravel())
            out[key] = tabs
    return out


def kit_tables(kit: Kit, cell: str, corner: str, related: str, pin: str):
    """The kit's shipped NLDM tables of one arc, read now, for comparison only.

    Returns {table name: (index_1 slew [s], index_2 load [F], values [s])}.
    """
    import numpy as np

    hdr = kit.header(corner)
    ts, cs = hdr.time_scale, hdr.cap_scale
    grp = kit.cell_group(cell, corner)
    out = {}
    for p in grp.get_groups("pin"):
        if str(p.args[0]).strip('"') != pin:
            continue
        for t in p.get_groups("timing"):
            if str(t["related_pin"]).strip('"') != related:
                continue
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                g = t.get_groups(name)
                if g:
                    g = g[0]
                    out[name] = (np.asarray(g.get_array("index_1")).ravel() * ts,
                                 np.asarray(g.get_array("index_2")).ravel() * cs,
                                 np.asarray(g.get_array("values")) * ts)
    if not out:
        raise KitError(f"no timing {related}->{pin} for {cell} in {kit.liberty(corner)}")
    return out
