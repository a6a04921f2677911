"""Internal power: every rise_power and fall_power table written against
the independent reference deck (ngspice's .meas INTEG of every supply's
current, the convention applied by reference._internal, not power.internal),
at held-out points; against the kit; planted faults, each caught by value on
its own arc.  A group whose model missed its gate against the kit is left out
of the libraries (agwire.liberty.left_out; tests/test_against_kit.py checks
the record).  The ring's power end to end is in tests/test_ro_lap.py."""
import re

import numpy as np
import pytest

from agwire import arcs, checks, gates, liberty
from agwire.char import kit as kitmod
from agwire.char import reference, tables
from agwire.char.kit import Kit
from agwire.liberty import left_out
from conftest import (ARCS, CELLS, CORNERS, RAMP_LIB, TARGET, VALIDATION, held_out_slews,
                      left_out_record, lib_drive, lib_file, short)

ARC_CORNERS = [(c, r, k) for c, r in ARCS for k in CORNERS]
IDS = [f"{short(c)}-{r}-{k}" for c, r, k in ARC_CORNERS]
_REC, _KIT = left_out_record(), Kit("sky130A")
LEFT_OUT = {(c, m.pin, k) for k in CORNERS for c in CELLS
            for m in left_out.applying(_REC, c, _KIT, k)
            if m.group == "internal_power" and m.related is None}
# the input pins whose internal_power the libraries carry, by corner (the rest are left out)
PINS = [(c, h.related, k) for c in CELLS for h in arcs.cell(c).hidden for k in CORNERS
        if (c, h.related, k) not in LEFT_OUT]
WRITTEN = set(PINS)
PIN_IDS = [f"{short(c)}-{p}-{k}" for c, p, k in PINS]


def _view(corner, cell, root=None):
    return liberty.read_cell(lib_file(corner, cell, *([root] if root else [])), cell)


def _pin_group(view, pin):
    """The one input-pin internal_power group of `pin`: (when, tables)."""
    got = [(w, t) for (p, w), t in view.pin_power.items() if p == pin]
    assert len(got) == 1, f"{view.name} pin {pin}: {len(got)} internal_power groups"
    return got[0]


@pytest.mark.parametrize("cell,related,corner", ARC_CORNERS, ids=IDS)
def test_output_power_held_out(held_out, cell, related, corner, figures):
    """Each arc's rise_power and fall_power at 8 seeded off-grid points."""
    view = _view(corner, cell)
    h = checks.power_held_out(view.power[(related, arcs.cell(cell).output)],
                              held_out[(cell, related, corner)])
    figures.setdefault("power_held", {})[(cell, related, corner)] = h
    gates.POWER_HELD_OUT.check(h.worst_ratio, f"{short(cell)} {related} {corner}: "
                               + str({n: np.round(h.abs_err[n] * 1e15, 4).tolist()
                                      for n in checks.POWER}) + " fJ")


def _ref_hidden(kit, subckts, ref_leak, cell, pin, corner, when):
    return reference.hidden(kit, arcs.cell(cell), pin, when, corner, subckts[cell],
                            held_out_slews(cell, corner, pin), lib_drive(corner, cell),
                            ref_leak[(cell, corner)])


@pytest.fixture(scope="module")
def held_out_pins(kit, subckts, ref_leak):
    """{(cell, pin, corner): reference.RefHidden} in the state the committed
    file's `when` names."""
    got = tables.pool([
        (lambda c=c, p=p, k=k: _ref_hidden(kit, subckts, ref_leak, c, p, k,
                                           _pin_group(_view(k, c), p)[0]))
        for c, p, k in PINS])
    return dict(zip(PINS, got))


@pytest.mark.parametrize("cell,pin,corner", PINS, ids=PIN_IDS)
def test_input_pin_power_held_out(held_out_pins, cell, pin, corner, figures):
    """Each input pin's rise_power and fall_power (the output held, in its
    `when`) at 8 seeded off-grid slews."""
    when, tabs = _pin_group(_view(corner, cell), pin)
    want = next(h.when for h in arcs.cell(cell).hidden if h.related == pin)
    assert when == want, f"{short(cell)} {pin}: when {when!r}, the state that holds the output is {want!r}"
    ref = held_out_pins[(cell, pin, corner)]
    assert ref.held.all(), f"{short(cell)} {pin}: the output moved in {when}"
    h = checks.power_held_out(tabs, ref)
    figures.setdefault("power_pin_held", {})[(cell, pin, corner)] = h
    gates.POWER_HELD_OUT.check(h.worst_ratio, f"{short(cell)} {pin} ({when}) {corner}: "
                               + str({n: np.round(h.abs_err[n] * 1e15, 4).tolist()
                                      for n in checks.POWER}) + " fJ")


def test_every_output_and_input_has_its_power(figures):
    """Every arc has an internal_power group on the output, every input that
    can toggle with the output held has one with its `when`, at both corners,
    but for the groups the record leaves out."""
    for corner in CORNERS:
        for cell in CELLS:
            c = arcs.cell(cell)
            view = _view(corner, cell)
            gone = {m.key for m in left_out.applying(_REC, cell, _KIT, corner)}
            assert set(view.power) == {(a.related, c.output) for a in c.arcs
                                       if ("internal_power", c.output, a.related) not in gone}, \
                (cell, corner)
            assert set(view.pin_power) == {(h.related, h.when) for h in c.hidden
                                           if (cell, h.related, corner) in WRITTEN}, (cell, corner)


# -- against the kit (tt_025C_1v80, the ramp the kit's header declares) ---------------

@pytest.mark.parametrize("cell,related", ARCS, ids=[f"{short(c)}-{r}" for c, r in ARCS])
def test_output_power_against_kit(kit, cell, related, figures):
    c = arcs.cell(cell)
    view = _view(VALIDATION, cell, RAMP_LIB)
    kp = kitmod.kit_power(kit, cell, VALIDATION)
    vdd = kitmod.Corner.parse(VALIDATION).voltage
    e = checks.power_against_kit(view.power[(related, c.output)], kp[(related, c.output)], vdd,
                                 kp.get(related), c.arc(related).inverting)
    figures.setdefault("power_kit", {})[(cell, related)] = e
    for name in checks.POWER:
        gates.POWER_KIT_MEDIAN.check(e.median(name), f"{short(cell)} {related} {name}")


PIN_TABLES = [pytest.param(c, p, n, id=f"{short(c)}-{p}-{n}")
              for c, p in sorted({(c, p) for c, p, _ in PINS}) for n in checks.POWER]


@pytest.mark.parametrize("cell,pin,table", PIN_TABLES)
def test_input_pin_power_against_kit(kit, cell, pin, table, figures):
    when, tabs = _pin_group(_view(VALIDATION, cell, RAMP_LIB), pin)
    kp = kitmod.kit_power(kit, cell, VALIDATION)
    e = checks.pin_power_against_kit(tabs, kp[pin])
    figures.setdefault("power_pin_kit", {})[(cell, pin)] = e
    gates.POWER_KIT_PIN_MEDIAN.check(e.median(table), f"{short(cell)} {pin} {table}")


# -- planted faults: each caught by value on its own arc ----------------------------

FAULT_CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_1"


def _group_span(text: str, start: int) -> tuple[int, int]:
    """[start, end) of the brace group whose header begins at `start`."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return start, j + 1
    raise AssertionError("unbalanced Liberty text")


def _output_power_group(text: str, related: str) -> tuple[int, int]:
    m = re.search(r"internal_power \(\) \{\s*related_pin : \"" + related + r"\";", text)
    return _group_span(text, m.start())


def _scale_values(group: str, table: str, f) -> str:
    """`table`'s values in `group`, each replaced by f(value, i, j)."""
    m = re.search(table + r" \(\"[^\"]+\"\) \{.*?values \((.*?)\);", group, re.S)
    rows = re.findall(r"\"([^\"]*)\"", m.group(1))
    new = []
    for i, r in enumerate(rows):
        new.append(", ".join(f"{f(float(x), i, j):.7g}" for j, x in enumerate(r.split(","))))
    body = ", \\\n".join(f'"{r}"' for r in new)
    return group[:m.start(1)] + " \\\n" + body + group[m.end(1):]


def _planted(tmp_path, edit) -> "liberty.CellView":
    """Deliberate test bug: a copy of the committed file with `edit` applied,
    read back as a tool reads it."""
    src = lib_file(TARGET, FAULT_CELL).read_text()
    f = tmp_path / "planted.lib"
    f.write_text(edit(src))
    return liberty.read_cell(f, FAULT_CELL)


def _swap(text):
    """Deliberate test bug: A->X's rise_power and fall_power tables swapped."""
    a, b = _output_power_group(text, "A")
    g = text[a:b].replace("rise_power (", "@@ (").replace("fall_power (", "rise_power (")
    return text[:a] + g.replace("@@ (", "fall_power (") + text[b:]


def _times(k, table="rise_power"):
    """Deliberate test bug: A->X's `table` multiplied by k."""
    def edit(text):
        a, b = _output_power_group(text, "A")
        return text[:a] + _scale_values(text[a:b], table, lambda v, i, j: v * k) + text[b:]
    return edit


def _load_energy_kept(text):
    """Deliberate test bug: the 1/2 C V^2 of each load index left in both
    tables of A->X (the switching energy a tool adds itself, counted twice)."""
    view = liberty.read_cell(lib_file(TARGET, FAULT_CELL), FAULT_CELL)
    loads = view.power[("A", "X")]["rise_power"][1]
    vdd = kitmod.Corner.parse(TARGET).voltage
    a, b = _output_power_group(text, "A")
    g = text[a:b]
    for t in checks.POWER:
        g = _scale_values(g, t, lambda v, i, j: v + 0.5 * loads[j] * vdd ** 2 / 1e-12)
    return text[:a] + g + text[b:]


@pytest.mark.parametrize("fault,edit", [
    ("rise_and_fall_swapped", _swap),
    ("factor_of_2", _times(2.0)),
    ("unit_off_by_1000", _times(1000.0, "fall_power")),
    ("load_energy_not_subtracted", _load_energy_kept),
], ids=lambda x: x if isinstance(x, str) else "")
def test_planted_output_power_fault_fails(held_out, tmp_path, fault, edit, figures):
    view = _planted(tmp_path, edit)
    h = checks.power_held_out(view.power[("A", "X")], held_out[(FAULT_CELL, "A", TARGET)])
    figures.setdefault("power_faults", {})[fault] = h.worst_ratio
    assert not gates.POWER_HELD_OUT.passes(h.worst_ratio), (fault, h.worst_ratio)


def test_planted_when_swapped_fails(kit, subckts, ref_leak, held_out_pins, tmp_path, figures):
    """A's input-pin power claimed for the state that does not hold the
    output (when "!SLEEP" for "SLEEP"): the reference, simulated in the
    state the file names, sees the output switch, and the value misses."""
    text = lib_file(TARGET, FAULT_CELL).read_text()
    bad = text.replace('when : "SLEEP";', 'when : "!SLEEP";', 1)
    assert bad != text
    f = tmp_path / "planted.lib"
    f.write_text(bad)
    when, tabs = _pin_group(liberty.read_cell(f, FAULT_CELL), "A")
    assert when == "!SLEEP"
    ref = _ref_hidden(kit, subckts, ref_leak, FAULT_CELL, "A", TARGET, when)
    h = checks.power_held_out(tabs, ref)
    figures.setdefault("power_faults", {})["when_swapped"] = h.worst_ratio
    assert not gates.POWER_HELD_OUT.passes(h.worst_ratio), h.worst_ratio


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_kit_gates_catch_a_factor_of_2(kit, factor):
    """Every output and input-pin power table of the ramp library scaled by 2
    (or 1/2) fails its gate against the kit."""
    vdd = kitmod.Corner.parse(VALIDATION).voltage
    for cell in CELLS:
        c = arcs.cell(cell)
        view = _view(VALIDATION, cell, RAMP_LIB)
        kp = kitmod.kit_power(kit, cell, VALIDATION)
        for a in c.arcs:
            tabs = {n: (x, y, v * factor) for n, (x, y, v) in view.power[(a.related, c.output)].items()}
            e = checks.power_against_kit(tabs, kp[(a.related, c.output)], vdd, kp.get(a.related),
                                         a.inverting)
            for n in checks.POWER:
                assert not gates.POWER_KIT_MEDIAN.passes(e.median(n)), (cell, a.related, n)
        for h in (h for h in c.hidden if (cell, h.related, VALIDATION) in WRITTEN):
            tabs = {n: (x, v * factor) for n, (x, v) in view.pin_power[(h.related, h.when)].items()}
            e = checks.pin_power_against_kit(tabs, kp[h.related])
            for n in checks.POWER:
                assert not gates.POWER_KIT_PIN_MEDIAN.passes(e.median(n)), (cell, h.related, n)
