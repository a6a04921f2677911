"""Every arc of every cell against the kit's own tables at tt_025C_1v80; what
the libraries leave out, and the comparison's method, measured."""
import os

import numpy as np
import pytest

from agwire import arcs, checks, gates, liberty
from agwire.char import dc, driver, kit_grid, reference, tables
from agwire.char.kit import kit_pin_caps, kit_tables
from agwire.liberty import left_out
from conftest import (ARCS, CELLS, CORNERS, LIB, RAMP_LIB, REPO, SAMPLE, VALIDATION,
                      left_out_record, lib_file, short)


def _errors(kit, path, cell, related):
    c = arcs.cell(cell)
    ours = liberty.read_arc(path, cell, related, c.output)
    return checks.against_kit(ours, kit_tables(kit, cell, VALIDATION, related, c.output))


# The slow checks run on every arc in `make report` (AGWIRE_REPORT set) and on
# the fixed sample's arcs in `make test`.
FULL = bool(os.environ.get("AGWIRE_REPORT"))
SAMPLE_ARCS = tuple((c, r) for c, r in ARCS if c in SAMPLE)
TABLE_PARAMS = [pytest.param(c, r, n, id=f"{short(c)}-{r}-{n}")
                for c, r in ARCS for n in liberty.TABLES]


@pytest.mark.parametrize("cell,related,table", TABLE_PARAMS)
def test_extracted_against_kit(kit, short_strip, cell, related, table, figures):
    """Like for like: the kit's header declares a linear "ramp" driver
    waveform, so the tables made with that ramp (lib/ramp, extracted netlist
    with sa/sb from the layout) are held to the gate; every table written
    meets it.  A group left out (its model missed) is absent from the file and
    stands in the record (test_left_out_groups).  The library shipped, made
    with a real driver's edges, is reported beside it (the edge moves a table
    by up to a few points, as it should: reports/chain.md)."""
    rec = left_out_record(RAMP_LIB)
    if any(m.key == ("timing", arcs.cell(cell).output, related)
           for m in left_out.applying(rec, cell, kit, VALIDATION)):
        view = liberty.read_cell(lib_file(VALIDATION, cell, RAMP_LIB), cell)
        assert (related, arcs.cell(cell).output) not in view.arcs, "left out, yet written"
        return
    e = _errors(kit, lib_file(VALIDATION, cell, RAMP_LIB), cell, related)
    figures.setdefault("kit_ramp", {})[(cell, related)] = e
    figures.setdefault("kit_extracted", {})[(cell, related)] = _errors(
        kit, lib_file(VALIDATION, cell), cell, related)
    figures.setdefault("short_strip", {})[cell] = short_strip[cell]
    checks.kit_gate(short_strip[cell], table).check(e.median(table),
                                                    f"{short(cell)} {related} {table}")


def _groups(view: liberty.CellView) -> set:
    """Every group a file holds, as left_out.Miss.key spells it."""
    return ({("timing", p, r) for r, p in view.arcs}
            | {("internal_power", p, r) for r, p in view.power}
            | {("internal_power", p, None) for p, _ in view.pin_power})


def _all_groups(cell: str) -> set:
    c = arcs.cell(cell)
    return ({("timing", c.output, a.related) for a in c.arcs}
            | {("internal_power", c.output, a.related) for a in c.arcs}
            | {("internal_power", h.related, None) for h in c.hidden})


def test_left_out_groups(kit):
    """The record of what the libraries leave out is one for every library
    made from the extracted netlist, by the corners that judge each corner's
    library (a miss at the validation corner holds at every corner, a miss at
    the target's stand-in at the target; either edge); each entry is past its
    gate and filed under the corner that measured it; every committed file
    holds exactly the groups its corner's judges do not name; and UNMET.md
    names each entry, with its measured error, word for word."""
    rec = left_out_record(LIB)
    assert rec == left_out_record(RAMP_LIB), "lib/ and lib/ramp/ leave out different groups"
    assert set(rec) == set(CELLS), f"cells not judged: {set(CELLS) - set(rec)}"
    judges = {k for cor in CORNERS for k in left_out.judging(kit, cor)}
    unmet = (REPO / "UNMET.md").read_text()
    for cell, by in rec.items():
        assert set(by) == judges, (cell, set(by) ^ judges)
        for k, misses in by.items():
            for m in misses:
                g = gates.GATES[m.gate]
                assert not g.passes(m.measured) and m.bound == g.hi, m
                assert m.corner == k and m.netlist == "extracted", m
        for row in left_out.unmet_rows({cell: by}):
            assert row in unmet, f"UNMET.md lacks the row (python -m agwire.liberty.left_out): {row}"
        for corner in CORNERS:
            want = _all_groups(cell) - {m.key for m in left_out.applying(rec, cell, kit, corner)}
            for root in (LIB, RAMP_LIB):
                got = _groups(liberty.read_cell(lib_file(corner, cell, root), cell))
                assert got == want, (cell, corner, root, got ^ want)


@pytest.mark.parametrize("cell", SAMPLE, ids=short)
def test_left_out_record_is_made_afresh(fresh_validation, cell):
    """The fixed sample characterised now at the validation corner with the
    kit's ramp and judged as `make lib` judges it: the same misses, to the
    measured figure, and the same files, byte for byte, as committed."""
    out, judged = fresh_validation
    rec = left_out_record(RAMP_LIB)[cell][VALIDATION]
    assert [m.key for m in judged[cell]] == [m.key for m in rec], (judged[cell], rec)
    for a, b in zip(judged[cell], rec):
        assert a.table == b.table and abs(a.measured - b.measured) <= 1e-9, (a, b)
    fresh, committed = lib_file(VALIDATION, cell, out), lib_file(VALIDATION, cell, RAMP_LIB)
    assert fresh.read_bytes() == committed.read_bytes(), f"{committed} is not what a run makes now"


# -- the comparison's method, measured --------------------------------------------

METHOD_ARCS = ARCS if FULL else SAMPLE_ARCS


def _at_our_points(ours: liberty.ArcTables, kit: dict) -> dict[str, np.ndarray]:
    """The other method: the kit's table read by bilinear lookup at our grid
    points inside the kit's index (what the kit comparison did before)."""
    out = {}
    for name in liberty.TABLES:
        x, y, v = ours.tables[name]
        kx, ky, _ = kit[name]
        ins = lambda q, ax: ax[0] * (1 - 1e-6) <= q <= ax[-1] * (1 + 1e-6)  # noqa: E731
        out[name] = np.array([v[i, j] / liberty.lookup(kit[name], s, c) - 1
                              for i, s in enumerate(x) for j, c in enumerate(y)
                              if ins(s, kx) and ins(c, ky)])
    return out


@pytest.fixture(scope="module")
def direct_at_kit_points(kit, subckts):
    """{(cell, related): {table: ours / kit - 1 at each of the kit's index
    points}}: the netlist simulated at the kit's own points with its ramp
    (kit_grid), no table of ours between: the truth both methods estimate."""
    got = tables.pool([(lambda c=c, r=r: kit_grid.errors(kit, c, r, VALIDATION, subckts[c]))
                       for c, r in METHOD_ARCS])
    return dict(zip(METHOD_ARCS, got))


def test_kit_method_is_the_nearer_to_direct_simulation(kit, direct_at_kit_points, figures):
    """The kit comparison's method, chosen by measurement: the median of each
    table by our table read at the kit's own points (checks.against_kit) and
    by the kit's table read at our grid points, each against the median of
    the netlist simulated directly at the kit's points inside our range.  The
    first is the nearer, by the median and by the worst over the tables
    (measured over all 40 tables: 0.08 / 1.30 points against 0.46 / 5.55)."""
    d_ours, d_kits = [], []
    rows = {}
    for (cell, related), truth in direct_at_kit_points.items():
        c = arcs.cell(cell)
        ours = liberty.read_arc(lib_file(VALIDATION, cell, RAMP_LIB), cell, related, c.output)
        kt = kit_tables(kit, cell, VALIDATION, related, c.output)
        b, a = checks.against_kit(ours, kt), _at_our_points(ours, kt)
        for n in liberty.TABLES:
            kx, ky, _ = kt[n]
            x, y, _ = ours.tables[n]
            inside = [i * len(ky) + j for i, j in checks._kit_points(n, kx, ky, x, y)]
            t = float(np.median(np.abs(truth[n][inside])))
            d_ours.append(abs(b.median(n) - t))
            d_kits.append(abs(float(np.median(np.abs(a[n]))) - t))
            rows[(cell, related, n)] = (t, b.median(n), float(np.median(np.abs(a[n]))))
    figures["kit_method"] = rows
    assert len(d_ours) == 4 * len(METHOD_ARCS), "a table was not compared"
    assert np.median(d_ours) < np.median(d_kits), (np.median(d_ours), np.median(d_kits))
    assert max(d_ours) < max(d_kits), (max(d_ours), max(d_kits))


# -- the plain netlist: information, not a gate -----------------------------------

# information, not a check: one cell in `make test` shows the path runs
PLAIN_CELLS = CELLS if FULL else ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2",)


@pytest.fixture(scope="module")
def plain_libs(kit, tmp_path_factory):
    """The kit's plain netlists, characterised now at the validation corner
    with the kit's ramp, written whole (nothing left out: these are judged,
    not shipped)."""
    out = tmp_path_factory.mktemp("plain")
    for ch in tables.characterise_many(kit, [(c, VALIDATION) for c in PLAIN_CELLS], "plain",
                                       input="ramp"):
        liberty.write(lib_file(VALIDATION, ch.cell.name, out), ch, kit)
    return out


@pytest.mark.parametrize("cell", PLAIN_CELLS, ids=short)
def test_plain_against_kit(kit, plain_libs, cell, figures):
    """The kit's plain netlists carry no junction or wiring capacitance, no
    resistance and no length of diffusion: how far they are from the kit is
    reported (reports/cells.md), not gated, and no library is written from
    them by default.  A library made with `--netlist plain` is judged by the
    same gates as any other and leaves out what misses (agwire lib).  Here:
    every table was compared at enough of the kit's points, and is a number."""
    for a in arcs.cell(cell).arcs:
        e = _errors(kit, lib_file(VALIDATION, cell, plain_libs), cell, a.related)
        figures.setdefault("kit_plain", {})[(cell, a.related)] = e
        for n in liberty.TABLES:
            assert np.isfinite(e.median(n)), (cell, a.related, n)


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


def test_pin_capacitance_against_kit(kit, whole_edge_caps, figures):
    """Like for like: the kit's pin capacitance matches the charge over its
    declared ramp's whole edge, at every input pin of every cell, both edges
    (checks.pin_cap_misses, each pin and edge on its own).  Our Liberty's
    value is the charge to the input threshold, what its driver's delay sees
    (tables.CAP_SLEW): 4-18 % below the kit's, since it leaves out the Miller
    charge of the cell's own output switching after the threshold.  That
    value is checked against the reference deck (test_independent); here the
    netlist is checked against the kit's."""
    ours, theirs = {}, {}
    for cell in CELLS:
        view = liberty.read_cell(lib_file(VALIDATION, cell), cell)
        for pin in arcs.cell(cell).inputs:
            p = view.pins[pin]
            ref = kit_pin_caps(kit, cell, VALIDATION, pin)
            edge = whole_edge_caps[(cell, pin)]
            figures.setdefault("pin_caps", {})[(cell, pin)] = (
                (p.rise_capacitance, p.fall_capacitance), ref, edge)
            for e, g, r in zip(("rise", "fall"), edge, ref):
                ours[(short(cell), pin, e)], theirs[(short(cell), pin, e)] = g, r
    assert len(ours) == 2 * sum(len(arcs.cell(c).inputs) for c in CELLS)   # every pin judged
    bad = checks.pin_cap_misses(ours, theirs)
    assert not bad, "\n".join(bad)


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


def test_leakage_against_kit(kit, figures):
    """cell_leakage_power of every cell against the kit's (dc.leakage_misses,
    each cell on its own); per state is reported only."""
    ps = kit.header(VALIDATION).leakage_scale
    ours, theirs = {}, {}
    for cell in CELLS:
        view = liberty.read_cell(lib_file(VALIDATION, cell), cell)
        grp = kit.cell_group(cell, VALIDATION)
        # the kit spells a state's factors in other orders: compare as sets
        kd = {}
        for g in grp.get_groups("leakage_power"):
            factors = set(str(g["when"]).strip('"').split("&"))
            kd.update({w: float(g["value"]) * ps for w in view.leakage
                       if set(w.split("&")) == factors})
        assert set(kd) == set(view.leakage), cell
        kc = float(grp["cell_leakage_power"]) * ps
        figures.setdefault("leak_kit", {})[cell] = (view.leakage, kd, view.cell_leakage, kc)
        ours[cell], theirs[cell] = view.cell_leakage, kc
    bad = dc.leakage_misses(ours, theirs)
    assert not bad, "\n".join(bad)
    # the gate is set to catch a factor of 2 either way on every cell
    for cell in CELLS:
        for k in (2, 0.5):
            assert dc.leakage_misses({cell: k * ours[cell]}, theirs), (cell, k)


# -- the kit's points inside our range: counted, and too few fail ------------------

def _synthetic(kx, ky, x, y):
    """A kit table and one of ours, each v = slew + 2 load (seconds; any
    positive plane, so that every error is 0 where both are read exactly)."""
    kit = {n: (kx, ky, kx[:, None] + 2 * ky[None, :]) for n in liberty.TABLES}
    ours = liberty.ArcTables("negative_unate", {n: (x, y, x[:, None] + 2 * y[None, :])
                                                for n in liberty.TABLES}, 1e-15, 1e-15)
    return ours, kit


KX = np.array([1, 2, 4, 8, 16, 32, 64]) * 1e-11
KY = np.array([1, 2, 4, 8, 16, 32, 64]) * 1e-15


@pytest.mark.parametrize("n_slews,passes", [(4, True), (3, False)])
def test_too_few_kit_points_inside_our_range_fail(n_slews, passes):
    """Our grid over the kit's first 4 slews holds 28 of its 49 points, above
    checks.KIT_POINTS_MIN (half); over its first 3, 21 of 49, below: an
    error naming the count, never a median over what is left."""
    ours, kit = _synthetic(KX, KY, np.linspace(KX[0], KX[n_slews - 1], 11),
                           np.linspace(KY[0], KY[-1], 11))
    if passes:
        e = checks.against_kit(ours, kit)
        assert e.compared["cell_rise"] == (7 * n_slews, 49)
        assert e.median("cell_rise") < 1e-12     # a plane is read exactly
    else:
        with pytest.raises(checks.KitRangeError, match="21 of the kit's 49"):
            checks.against_kit(ours, kit)


@pytest.mark.parametrize("n_slews,passes", [(4, True), (3, False)])
def test_too_few_kit_slews_inside_fail_for_input_pin_power(n_slews, passes):
    """The same count on an input pin's 1-D tables: 4 of 7 slews pass, 3 fail."""
    ours = {n: (np.linspace(KX[0], KX[n_slews - 1], 11), np.linspace(1, 2, 11) * 1e-15)
            for n in checks.POWER}
    kit = {n: (KX, 1e-15 * (1 + (KX - KX[0]) / (KX[n_slews - 1] - KX[0]))) for n in checks.POWER}
    if passes:
        e = checks.pin_power_against_kit(ours, kit)
        assert e.compared["rise_power"] == (n_slews, 7) and e.median("rise_power") < 1e-12
    else:
        with pytest.raises(checks.KitRangeError, match="3 of the kit's 7"):
            checks.pin_power_against_kit(ours, kit)


def test_a_missing_add_back_edge_fails():
    """The kit's input pin has an internal_power group but not the edge that
    makes this output edge: an error, never a comparison without it."""
    x, y = np.linspace(KX[0], KX[-1], 11), np.linspace(KY[0], KY[-1], 11)
    ours = {n: (x, y, np.ones((11, 11)) * 1e-15) for n in checks.POWER}
    kit = {n: (KX, KY, np.ones((7, 7)) * 1e-15) for n in checks.POWER}
    with pytest.raises(KeyError, match="add back"):
        checks.power_against_kit(ours, kit, 1.8, {"rise_power": (KX, KX * 0)}, False)
