"""The ring's files against the reference ring oscillator's specification,
value by value.

Bound: exact (to rounding in the last printed digit).  These are settings,
not measurements: any difference is a wrong file.  Every kind of value has a
planted mismatch, in a copy, that must be the one reported.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from agwire.ro import design, rcx, spec as ro_spec, spec_check
from conftest import CELLS, lib_file

RO = design.RO


def _kit_header(kit) -> dict:
    text = kit.liberty(kit.reference_corner).read_text()
    m = re.search(r"default_max_transition\s*:\s*([0-9.eE+-]+)", text)
    return {"slew_derate_from_library": kit.header().slew_derate_from_library,
            "default_max_transition": float(m[1])}


def _files(spec) -> dict:
    corners = [c["name"] for c in spec["corners"]]
    return dict(
        sdc=RO / f"{spec['design']['top']}.sdc",
        verilog=design.netlist_path(spec),
        libs={c: [(lib_file(c, cell), cell) for cell in CELLS] for c in corners},
        spefs={c: rcx.fixture(c, spec) for c in corners},
    )


@pytest.fixture(scope="module")
def spec():
    return ro_spec.load()


def test_design_files_are_the_spec_written_out(spec, tmp_path):
    """ro/agwire_ro.v and .sdc are exactly what agwire.ro.design writes from
    the spec today (a stale committed file fails)."""
    for p in design.write(tmp_path, spec):
        assert p.read_text() == (RO / p.name).read_text(), f"ro/{p.name} is stale: run python -m agwire.ro.design"


def test_netlist_follows_the_spec(spec):
    """The ring order, side inputs, tap and tie as the spec states them."""
    insts = {n: (c.split("__", 1)[1], pins) for n, (c, pins) in
             design.instances((RO / f"{spec['design']['top']}.v").read_text()).items()}
    stages = ro_spec.stages(spec)
    for st in stages:
        cell, conns = insts[st.inst]
        assert cell == st.cell.short
        assert conns[st.pin] == stages[st.index - 1].net
        assert conns[st.cell.output] == st.net
    tied = {st.inst for st in stages if "SLEEP" in st.cell.inputs and
            insts[st.inst][1]["SLEEP"] != spec["design"]["enable_port"]}
    assert tied == {st.inst for st in stages if st.cell.short == "lpflow_inputiso1p_1"}
    assert insts["tie"][1]["LO"] == insts["s4"][1]["SLEEP"]
    cell, conns = insts["tap"]
    assert cell == spec["design"]["tap"]
    assert conns["A"] == stages[spec["design"]["tap_from_stage"]].net
    assert conns["X"] == spec["design"]["out_port"]


def test_files_agree_with_the_spec(spec, kit):
    bad = spec_check.compare(spec, **_files(spec), kit_header=_kit_header(kit))
    assert bad == []


# (what, file kind, pattern, replacement): one value changed in a copy.
PLANTED = [
    ("case analysis", "sdc", r"set_case_analysis 0", "set_case_analysis 1"),
    ("load", "sdc", r"set_load 0.01 ", "set_load 0.011 "),
    ("max_transition", "sdc", r"set_max_transition 1.5", "set_max_transition 1.6"),
    ("derate early", "sdc", r"-early 1.0", "-early 1.05"),
    ("derate late", "sdc", r"-late 1.0", "-late 0.95"),
    ("clock", "sdc", r"\Z", "create_clock -name c -period 1\n"),
    ("port", "verilog", r"\(sleep, out\)", "(sleep, out2)"),
    ("operating conditions", "lib", r'operating_conditions \("tt_085C_1v60"\)',
     'operating_conditions ("tt_085C_1v80")'),
    ("temperature", "lib", r"(?<=\n    )temperature : 85;", "temperature : 84;"),
    ("nom_temperature", "lib", r"nom_temperature : 85;", "nom_temperature : 84;"),
    ("nom_voltage", "lib", r"nom_voltage : 1.6;", "nom_voltage : 1.8;"),
    ("voltage", "lib", r"    voltage : 1.6;", "    voltage : 1.65;"),
    ("slew derate", "lib", r"slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;"),
    ("pin max_transition", "lib", r"max_transition : 1.5;", "max_transition : 1.4;"),
    ("PVT corner", "spef", r'"PVT_CORNER tt_085C_1v60"', '"PVT_CORNER tt_025C_1v80"'),
    ("RC corner", "spef", r'"RC_CORNER nom"', '"RC_CORNER max"'),
    ("RC temperature", "spef", r'"RC_TEMPERATURE 85(\.0)?"', '"RC_TEMPERATURE 25"'),
    ("design", "spef", r"\*DESIGN \"?agwire_ro\"?", '*DESIGN "agwire_r0"'),
]


@pytest.mark.parametrize("what,kind,pat,rep", PLANTED, ids=[p[0] for p in PLANTED])
def test_planted_mismatch_fails(spec, kit, tmp_path, what, kind, pat, rep):
    files = _files(spec)
    target = {"sdc": files["sdc"], "verilog": files["verilog"],
              "lib": files["libs"]["tt_085C_1v60"][0][0],
              "spef": files["spefs"]["tt_085C_1v60"]}[kind]
    copy = tmp_path / target.name
    text, n = re.subn(pat, rep, target.read_text(), count=1)
    assert n == 1, f"planted {what}: pattern not found in {target}"
    copy.write_text(text)
    if kind == "lib":
        files["libs"]["tt_085C_1v60"][0] = (copy, files["libs"]["tt_085C_1v60"][0][1])
    elif kind == "spef":
        files["spefs"]["tt_085C_1v60"] = copy
    else:
        files[kind] = copy
    bad = spec_check.compare(spec, **files, kit_header=_kit_header(kit))
    assert len(bad) >= 1 and all(str(copy) in b for b in bad), bad


@pytest.mark.parametrize("what,key,value", [
    ("kit slew derate", "slew_derate_from_library", 0.5),
    ("kit default_max_transition", "default_max_transition", 1.49),
])
def test_planted_kit_header_mismatch_fails(spec, kit, what, key, value):
    hdr = {**_kit_header(kit), key: value}
    bad = spec_check.compare(spec, **_files(spec), kit_header=hdr)
    assert len(bad) == 1 and "kit Liberty header" in bad[0], bad


def test_planted_spec_corner_mismatch_fails(spec, kit):
    """The spec pairing a corner with another RC temperature: every file of
    that corner disagrees."""
    changed = {**spec, "corners": [{**c, "rc_temperature": c["rc_temperature"] + 1}
                                   if c["name"] == "tt_085C_1v60" else c for c in spec["corners"]]}
    bad = spec_check.compare(changed, **_files(spec), kit_header=_kit_header(kit))
    assert len(bad) == 1 and "RC_TEMPERATURE" in bad[0], bad


def _net_loads(spec, corner: str, spef_path: Path) -> dict[str, tuple[float, float]]:
    """{stage net: (wire C + every sink pin's larger capacitance, the driver's
    max_capacitance)}, F, from the SPEF and our Liberty at that corner."""
    from agwire import liberty, spef
    insts = design.instances((RO / f"{spec['design']['top']}.v").read_text())
    sp = spef.read(spef_path)
    out = {}
    for st in ro_spec.stages(spec):
        net = sp.net(st.net)
        pins = 0.0
        for c in net.sinks():
            inst, pin = c.name.split(":")
            cell = insts[inst][0]
            p = liberty.read_cell(lib_file(corner, cell), cell).pins[pin]
            pins += max(p.rise_capacitance, p.fall_capacitance)
        drv = liberty.read_cell(lib_file(corner, st.cell.name), st.cell.name).pins[st.cell.output]
        out[st.net] = (net.total_cap + pins, drv.max_capacitance)
    return out


def _over(spec, corner: str, spef_path: Path) -> dict:
    """Stage nets whose load exceeds their driver's max_capacitance (exact:
    a limit, not a measurement)."""
    return {n: v for n, v in _net_loads(spec, corner, spef_path).items() if v[0] > v[1]}


def test_stage_nets_within_their_drivers_max_capacitance(spec):
    """The spec's limit: no stage net's load exceeds its driver's
    max_capacitance in our Liberty (measured: at most 27 fF; n0's driver,
    isobufsrc_1, may drive 60 fF)."""
    for c in spec["corners"]:
        assert _over(spec, c["name"], _files(spec)["spefs"][c["name"]]) == {}


def test_a_net_past_its_drivers_max_capacitance_fails(spec, tmp_path):
    """Planted: n0's wire C raised to 1 % past what isobufsrc_1 may drive."""
    from agwire import spef
    corner = spec["corners"][0]["name"]
    src = _files(spec)["spefs"][corner]
    load, limit = _net_loads(spec, corner, src)["n0"]
    sp = spef.read(src)
    net = sp.net("n0")
    k = 1 + (1.01 * limit - load) / net.total_cap
    net.caps = [(n, v * k) for n, v in net.caps]
    net.total_cap *= k
    spef.write(sp, tmp_path / src.name)
    assert set(_over(spec, corner, tmp_path / src.name)) == {"n0"}
