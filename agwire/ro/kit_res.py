"""The kit's interconnect resistors: temperature coefficients and via values.

Read at run time from the kit's continuous models: `models_resistors.spice`
models each metal as `sky130_fd_pr__res_generic_<m>` and each contact/via as
`mrc<x>`, with `tc1`, `tc2` and `tref` (30 C); `parameters_res_<rc>.spice`
holds the nominal value of one via cut (sw_rcl1 ... sw_rcvia4).
R(T) = R(tref) * (1 + tc1*dT + tc2*dT^2), dT = T - tref.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from agwire.char.kit import Kit, KitError

# Routing / cut layer (tech LEF name) -> the kit's resistor model.  mrcl1 is the
# li1-met1 contact (mcon: its rcl1 is 9.3 ohm in the kit's typical rescap
# deck, the documented mcon value); mrcvia<k> are via, via2, ...
MODEL = {
    "li1": "sky130_fd_pr__res_generic_l1",
    "met1": "sky130_fd_pr__res_generic_m1", "met2": "sky130_fd_pr__res_generic_m2",
    "met3": "sky130_fd_pr__res_generic_m3", "met4": "sky130_fd_pr__res_generic_m4",
    "met5": "sky130_fd_pr__res_generic_m5",
    "mcon": "mrcl1", "via": "mrcvia", "via2": "mrcvia2", "via3": "mrcvia3", "via4": "mrcvia4",
}
# Cut layer -> the parameter holding one cut's nominal resistance.
VIA_PARAM = {"mcon": "sw_rcl1", "via": "sw_rcvia", "via2": "sw_rcvia2",
             "via3": "sw_rcvia3", "via4": "sw_rcvia4"}

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass(frozen=True)
class TempCo:
    model: str
    tc1: float
    tc2: float
    tref: float

    def factor(self, temp: float) -> float:
        d = temp - self.tref
        return 1.0 + self.tc1 * d + self.tc2 * d * d


def _statements(text: str) -> list[str]:
    """SPICE statements with '+' continuation lines joined, comments dropped."""
    out: list[str] = []
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def _plain_params(stmts: list[str]) -> dict[str, float]:
    """`.param name = number` values (expressions are left out)."""
    got: dict[str, float] = {}
    for s in stmts:
        if s.lower().startswith(".param"):
            for name, val in re.findall(rf"(\w+)\s*=\s*({_NUM})(?=\s|$)", s[6:]):
                got[name] = float(val)
    return got


def tempcos(kit: Kit | None = None) -> dict[str, TempCo]:
    """{layer: TempCo} for every layer in MODEL, from models_resistors.spice."""
    kit = kit or Kit()
    path = kit.combined / "continuous" / "models_resistors.spice"
    try:
        stmts = _statements(path.read_text())
    except OSError as e:
        raise KitError(f"{path}: cannot read: {e}") from None
    params = _plain_params(stmts)
    models = {}
    for s in stmts:
        m = re.match(r"\.model\s+(\S+)\s+r\s+(.*)$", s, re.I)
        if m:
            models[m.group(1)] = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", m.group(2)))
    out = {}
    for layer, name in MODEL.items():
        if name not in models:
            raise KitError(f"{path}: no .model {name} (the {layer} resistor)")
        fields = models[name]

        def value(key: str) -> float:
            raw = fields.get(key)
            if raw is None:
                raise KitError(f"{path}: .model {name} has no {key}")
            raw = raw.strip("{}").strip()
            if re.fullmatch(_NUM, raw):
                return float(raw)
            if raw in params:
                return params[raw]
            raise KitError(f"{path}: .model {name} {key} = {raw!r} is not a number "
                           f"or a plain .param")
        out[layer] = TempCo(name, value("tc1"), value("tc2"), value("tref"))
    return out


def via_ohms(rc: str, kit: Kit | None = None) -> dict[str, float]:
    """{cut layer: ohm per cut} of the kit's RC corner `rc` (nominal, at tref).

    The parameters are written `{A+corner_factor*B} + <Monte-Carlo term>`;
    every .lib section of sky130.lib.spice sets corner_factor = 1, and all but
    `mc` switch the Monte-Carlo term off (MC_PR_SWITCH = 0): the value is A + B."""
    kit = kit or Kit()
    path = kit.combined / "continuous" / f"parameters_res_{rc}.spice"
    try:
        text = path.read_text()
    except OSError as e:
        raise KitError(f"{path}: cannot read (RC corner {rc!r}): {e}") from None
    out = {}
    for layer, name in VIA_PARAM.items():
        m = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*({_NUM})\s*\+\s*corner_factor\s*\*\s*"
                      rf"({_NUM})\s*\}}", text, re.M)
        if not m:
            raise KitError(f"{path}: no '.param {name} = {{A+corner_factor*B}}' "
                           f"(the {layer} cut resistance)")
        out[layer] = float(m.group(1)) + float(m.group(2))
    return out


def rules_file(rc: str, kit: Kit | None = None) -> Path:
    """The kit's OpenRCX rules of RC corner `rc`."""
    kit = kit or Kit()
    p = kit.path / "libs.tech" / "openlane" / f"rules.openrcx.{kit.name}.{rc}.calibre"
    if not p.is_file():
        raise KitError(f"{p}: no OpenRCX rules for RC corner {rc!r}")
    return p
