"""Every arc of every cell against the kit's own tables at tt_025C_1v80."""
import pytest

from agwire import arcs, checks, gates, liberty
from agwire.char import driver, reference, tables
from agwire.char.kit import kit_pin_caps, kit_tables
from conftest import ARCS, CELLS, RAMP_LIB, VALIDATION, lib_file, short


def _errors(kit, path, cell, related):
    c = arcs.cell(cell)
    ours = liberty.read_arc(path, cell, related, c.output)
    return checks.against_kit(ours, kit_tables(kit, cell, VALIDATION, related, c.output))


# Tables whose median is past their gate: the rows of UNMET.md, with the
# value measured there.  Each runs as a strict xfail that must fail by its gate
# and by nothing else, at the recorded value (to RECORDED_TO), so that a table
# that comes inside the gate, or moves, fails the run until UNMET.md is
# brought up to date.  (cell, related pin, table) -> median |error|.
UNMET_EXTRACTED = {
    ("lpflow_isobufsrc_8", "SLEEP", "cell_fall"): 0.1001,
}
UNMET_PLAIN = {
    ("lpflow_inputiso0p_1", "SLEEP", "cell_fall"): 0.300,
    ("lpflow_isobufsrc_8", "A", "rise_transition"): 0.297,
    ("lpflow_isobufsrc_8", "A", "fall_transition"): 0.295,
}
RECORDED_TO = 0.0015    # the recorded values are rounded to 0.1 % (0.01 % where that
                        # rounding would land on the gate itself)

TABLE_PARAMS = [(c, r, n) for c, r in ARCS for n in liberty.TABLES]


def _unmet(median: float):
    return pytest.mark.xfail(strict=True, raises=gates.GateFailure, reason=f"UNMET.md row: kit median {100 * median:.4g} %")  # noqa: E501


def _marks(unmet):
    return [pytest.param(c, r, n, id=f"{short(c)}-{r}-{n}",
                         marks=[_unmet(unmet[(short(c), r, n)])] if (short(c), r, n) in unmet else [])
            for c, r, n in TABLE_PARAMS]


@pytest.mark.parametrize("cell,related,table", _marks(UNMET_EXTRACTED))
def test_extracted_against_kit(kit, short_strip, cell, related, table, figures):
    """Like for like: the kit's header declares a linear "ramp" driver
    waveform, so the tables made with that ramp (lib/ramp, extracted netlist
    with sa/sb from the layout) are held to the gate.  The library we ship,
    made with a real driver's edges, is reported beside it (the edge moves a
    table by up to a few points, as it should: reports/chain.md)."""
    e = _errors(kit, lib_file(VALIDATION, cell, RAMP_LIB), cell, related)
    figures.setdefault("kit_ramp", {})[(cell, related)] = e
    figures.setdefault("kit_extracted", {})[(cell, related)] = _errors(
        kit, lib_file(VALIDATION, cell), cell, related)
    figures.setdefault("short_strip", {})[cell] = short_strip[cell]
    _check(checks.kit_gate(short_strip[cell], table), UNMET_EXTRACTED, e, cell, related, table)


def _check(g, unmet, e, cell, related, table):
    m = e.median(table)
    rec = unmet.get((short(cell), related, table))
    if rec is not None:
        assert abs(m - rec) <= RECORDED_TO, \
            f"UNMET.md is stale: {short(cell)} {related} {table} measured {m:.4f}, recorded {rec}"
    g.check(m, f"{short(cell)} {related} {table}")


@pytest.fixture(scope="module")
def plain_libs(kit, tmp_path_factory):
    """The kit's plain netlists, characterised now at the validation corner."""
    out = tmp_path_factory.mktemp("plain")
    for ch in tables.characterise_many(kit, [(c, VALIDATION) for c in CELLS], "plain"):
        liberty.write(lib_file(VALIDATION, ch.cell.name, out), ch, kit)
    return out


@pytest.mark.parametrize("cell,related,table", _marks(UNMET_PLAIN))
def test_plain_against_kit(kit, plain_libs, cell, related, table, figures):
    e = _errors(kit, lib_file(VALIDATION, cell, plain_libs), cell, related)
    figures.setdefault("kit_plain", {})[(cell, related)] = e
    _check(gates.KIT_MEDIAN_PLAIN, UNMET_PLAIN, e, cell, related, table)


@pytest.fixture(scope="module")
def whole_edge_caps(kit, subckts):
    """{(cell, pin): (rise, fall)}: the charge into the pin over the whole
    edge of the kit's declared waveform (a linear ramp), over VDD, at our
    capacitance point, by the reference deck's .meas."""
    ramp = driver.ramp(kit.header(), tables.SLEWS)
    pins = [(c, a.related) for c in CELLS for a in arcs.cell(c).arcs]
    got = tables.pool([(lambda c=c, r=r: reference.pin_caps(
        kit, arcs.cell(c), arcs.cell(c).arc(r), VALIDATION, subckts[c], tables.CAP_SLEW,
        tables.CAP_LOAD, ramp, whole_edge=True)) for c, r in pins])
    return dict(zip(pins, got))


@pytest.mark.parametrize("cell", CELLS, ids=short)
def test_pin_capacitance_against_kit(kit, cell, whole_edge_caps, figures):
    """Like for like: the kit's pin capacitance matches the charge over its
    declared ramp's whole edge (our Liberty's, before issue 6, was that
    charge and sat at -11.5 % to +2.7 % of the kit's).  Our Liberty's value
    is the charge to the input threshold, what its driver's delay sees
    (tables.CAP_SLEW): 4-18 % below the kit's, since it leaves out the Miller
    charge of the cell's own output switching after the threshold.  That
    value is checked against the reference deck (test_independent); here the
    netlist is checked against the kit's."""
    view = liberty.read_cell(lib_file(VALIDATION, cell), cell)
    for pin in arcs.cell(cell).inputs:
        p = view.pins[pin]
        ref = kit_pin_caps(kit, cell, VALIDATION, pin)
        edge = whole_edge_caps[(cell, pin)]
        figures.setdefault("pin_caps", {})[(cell, pin)] = (
            (p.rise_capacitance, p.fall_capacitance), ref, edge)
        for e, g, r in zip(("rise", "fall"), edge, ref):
            gates.PIN_CAP_KIT.check(g / r - 1, f"{short(cell)} {pin} {e}: whole-edge charge")


@pytest.mark.parametrize("cell", CELLS, ids=short)
def test_function_and_sense_are_the_kits(kit, cell):
    """The stated function and every derived sense equal the kit's (same
    truth table; the kit writes the same functions in other spellings)."""
    c = arcs.cell(cell)
    grp = kit.cell_group(cell, VALIDATION)
    pins = {str(p.args[0]).strip('"'): p for p in grp.get_groups("pin")}
    kf = str(pins[c.output]["function"]).strip('"')
    for st in arcs.states(c.inputs):
        assert arcs.evaluate(kf, st) == c.value(st), (cell, st, kf, c.function)
    ks = {str(t["related_pin"]).strip('"'): str(t["timing_sense"]).strip('"')
          for t in pins[c.output].get_groups("timing")}
    assert ks == {a.related: a.timing_sense for a in c.arcs}


@pytest.mark.parametrize("cell", CELLS, ids=short)
def test_leakage_against_kit(kit, cell, figures):
    """cell_leakage_power against the kit's; per state is reported only."""
    view = liberty.read_cell(lib_file(VALIDATION, cell), cell)
    grp = kit.cell_group(cell, VALIDATION)
    ps = kit.header(VALIDATION).leakage_scale
    # the kit spells a state's factors in other orders: compare as sets
    kd = {}
    for g in grp.get_groups("leakage_power"):
        factors = set(str(g["when"]).strip('"').split("&"))
        kd.update({w: float(g["value"]) * ps for w in view.leakage
                   if set(w.split("&")) == factors})
    assert set(kd) == set(view.leakage)
    kc = float(grp["cell_leakage_power"]) * ps
    figures.setdefault("leak_kit", {})[cell] = (view.leakage, kd, view.cell_leakage, kc)
    ratio = gates.LEAK_KIT.check(view.cell_leakage / kc, short(cell))
    # the gate is set to catch a factor of 2 either way on every cell
    assert not gates.LEAK_KIT.passes(2 * ratio) and not gates.LEAK_KIT.passes(ratio / 2)
