"""The Liberty files: fresh sample byte-for-byte, size, header from the kit,
pg_pins, isolation and power attributes, arcs with `when`, limits."""
import re

import numpy as np
import pytest
from liberty.parser import parse_liberty

from agwire import arcs, gates, liberty
from agwire.char import tables
from conftest import CELLS, CORNERS, LIB, RAMP_LIB, SAMPLE, TARGET, lib_file, short

FILES = [(c, n) for c in CORNERS for n in CELLS]
ROOTS = {"driver": LIB, "ramp": RAMP_LIB}


@pytest.mark.parametrize("kind", ROOTS)
def test_all_twelve_files_are_committed(kind):
    missing = [str(lib_file(c, n, ROOTS[kind])) for c, n in FILES
               if not lib_file(c, n, ROOTS[kind]).is_file()]
    assert not missing, missing


@pytest.mark.parametrize("kind", ROOTS)
@pytest.mark.parametrize("corner,cell", FILES, ids=[f"{c}-{short(n)}" for c, n in FILES])
def test_file_names_the_waveform_its_tables_were_made_with(kind, corner, cell):
    """Each file carries its input edges as normalized_driver_waveform, named
    by the cell's driver_waveform_rise/fall, on the tables' own slew index:
    the driver library its real-driver edges, the ramp library the kit's
    "ramp" (a linear 0-100 % edge in slew / 0.6)."""
    path = lib_file(corner, cell, ROOTS[kind])
    d = liberty.read_drive(path, cell)
    assert d.kind == kind
    view = liberty.read_cell(path, cell)
    for w in (d.rise, d.fall):
        for arc in view.arcs.values():
            # the same 7 digits as the tables' index_1
            np.testing.assert_allclose(w.slews, arc.tables["cell_rise"][0], rtol=1e-6)
        assert w.fractions[0] == 0 and w.fractions[-1] == 1
        assert np.all(np.diff(w.fractions) > 0) and np.all(np.diff(w.times, axis=1) > 0)
    if kind == "ramp":
        assert d.rise.name == d.fall.name == "ramp"
        # 0-100 % in slew / 0.6 (20-80 % thresholds, derate 1), to the 7 digits written
        np.testing.assert_allclose(d.rise.times[:, -1], d.rise.slews / 0.6, rtol=1e-6)
    else:
        assert (d.rise.name, d.fall.name) == ("agwire_driver_rise", "agwire_driver_fall")
        # a real edge's tails: 0-100 % (0.1 % to 99.9 %) takes over 3 slews, not 1.67
        assert np.all(d.rise.times[:, -1] > 3 * d.rise.slews)


@pytest.mark.parametrize("cell", SAMPLE, ids=short)
def test_fresh_sample_is_byte_for_byte_the_committed_file(fresh_sample, cell):
    """ngspice is deterministic here, points run in fixed chunks whatever
    the pool size, and the writer's format is fixed: a committed file that
    is not what the code makes now fails."""
    fresh, sample = lib_file(TARGET, cell, fresh_sample), lib_file(TARGET, cell)
    assert fresh.read_bytes() == sample.read_bytes(), \
        f"{sample} is stale: run make lib"


@pytest.mark.parametrize("corner,cell", FILES, ids=[f"{c}-{short(n)}" for c, n in FILES])
def test_file_is_small_and_self_describing(kit, corner, cell):
    f = lib_file(corner, cell)
    gates.FILE_SIZE.check(f.stat().st_size, str(f))
    lib = parse_liberty(f.read_text())
    h = kit.header()
    # Units and thresholds are the kit header's, so tools mix our cells with its.
    assert str(lib["time_unit"]).strip('"') == h.time_unit
    assert str(lib["current_unit"]).strip('"') == h.current_unit
    assert str(lib["leakage_power_unit"]).strip('"') == h.leakage_power_unit
    cv, cu = lib.get_attributes("capacitive_load_unit")[0]
    assert (float(cv), str(cu).strip('"')) == h.capacitive_load_unit
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library"):
        assert float(lib[k]) == getattr(h, k), k
    oc = lib.get_groups("operating_conditions")[0]
    v, t = float(corner.split("_")[2].replace("v", ".")), float(corner.split("_")[1][:-1])
    assert str(oc.args[0]).strip('"') == corner
    assert float(oc["voltage"]) == v and float(oc["temperature"]) == t


@pytest.mark.parametrize("cell", CELLS, ids=short)
def test_pins_and_power_attributes(kit, cell):
    c = arcs.cell(cell)
    view = liberty.read_cell(lib_file(TARGET, cell), cell)
    lib = parse_liberty(lib_file(TARGET, cell).read_text())
    grp = lib.get_groups("cell")[0]
    pg = {str(g.args[0]).strip('"'): {a.name: str(a.value).strip('"') for a in g.attributes}
          for g in grp.get_groups("pg_pin")}
    kit_pg = kit.pg_pins(cell)
    assert set(pg) == set(kit_pg)
    for name, attrs in kit_pg.items():         # pg_type etc. as the kit's conventions
        for k, v in attrs.items():
            assert pg[name][k] == v, (name, k)
    assert ("KAPWR" in pg) == ("KAPWR" in c.power)
    if "KAPWR" in pg:
        assert pg["KAPWR"]["pg_type"] == "backup_power"
    for pin in c.inputs + (c.output,):
        p = view.pins[pin]
        assert p.attrs["related_power_pin"] == c.related_power_pin
        assert p.attrs["related_ground_pin"] == c.related_ground_pin
        assert p.attrs["related_power_pin"] in pg and p.attrs["related_ground_pin"] in pg
    out = view.pins[c.output]
    assert out.attrs["function"] == c.function
    assert out.attrs["power_down_function"] == f"(!{c.related_power_pin}+{c.related_ground_pin})"
    for pin in c.inputs:
        p = view.pins[pin]
        assert p.rise_capacitance > 0 and p.fall_capacitance > 0
    if c.isolation:
        data, enable = c.isolation
        assert view.attrs["is_isolation_cell"] == "true"
        assert view.pins[data].attrs["isolation_cell_data_pin"] == "true"
        assert view.pins[enable].attrs["isolation_cell_enable_pin"] == "true"
    else:
        assert "is_isolation_cell" not in view.attrs
        assert view.attrs.get("always_on") == "true"      # keep-alive (KAPWR) cells


@pytest.mark.parametrize("cell", CELLS, ids=short)
def test_arcs_carry_when_and_sense(cell):
    c = arcs.cell(cell)
    view = liberty.read_cell(lib_file(TARGET, cell), cell)
    assert set(view.arcs) == {(a.related, c.output) for a in c.arcs}
    for a in c.arcs:
        got = view.arcs[(a.related, c.output)]
        assert got.timing_sense == a.timing_sense
        assert got.when == a.when and got.sdf_cond == a.sdf_cond
        # the side state named by `when` lets the input control the output
        if a.side:
            side = dict(a.side)
            assert c.value({**side, a.related: 0}) != c.value({**side, a.related: 1})
        for name in liberty.TABLES:
            assert got.tables[name][2].shape == (len(tables.SLEWS), tables.N_LOADS)


@pytest.mark.parametrize("corner,cell", FILES, ids=[f"{c}-{short(n)}" for c, n in FILES])
def test_limits_are_the_grid_ends(corner, cell):
    """max_transition on inputs is the last slew index, max_capacitance on
    the output the last load index of every table: the characterised range."""
    c = arcs.cell(cell)
    view = liberty.read_cell(lib_file(corner, cell), cell)
    for (rel, pin), arc in view.arcs.items():
        for name, (x, y, _v) in arc.tables.items():
            gates.LIMIT_AT_GRID_END.check(view.pins[rel].max_transition / x[-1] - 1,
                                          f"{short(cell)} {rel} max_transition vs {name}")
            gates.LIMIT_AT_GRID_END.check(view.pins[pin].max_capacitance / y[-1] - 1,
                                          f"{short(cell)} {pin} max_capacitance vs {name}")


@pytest.mark.parametrize("cell", CELLS, ids=short)
def test_leakage_for_every_state(cell):
    c = arcs.cell(cell)
    view = liberty.read_cell(lib_file(TARGET, cell), cell)
    want = {arcs.condition(s) for s in arcs.states(c.inputs)}
    assert set(view.leakage) == want
    assert all(v > 0 for v in view.leakage.values())
    # cell_leakage_power: the mean over the states, to the 7 digits written
    mean = sum(view.leakage.values()) / len(view.leakage)
    assert view.cell_leakage == pytest.approx(mean, rel=1e-6)


def test_merge_refuses_mismatched_headers(tmp_path):
    a, b = lib_file(CORNERS[0], CELLS[0]), lib_file(CORNERS[1], CELLS[0])
    with pytest.raises(liberty.LibertyError, match="header differs"):
        liberty.merge([a, b], tmp_path / "x.lib")
    assert not (tmp_path / "x.lib").exists()


def test_merged_library_holds_every_cell(merged):
    for corner, m in merged.items():
        text = m.read_text()
        assert f'library ("{liberty.library_name(corner, "driver")}")' in text
        for cell in CELLS:
            assert len(re.findall(rf'cell \("{cell}"\)', text)) == 1


def test_target_corner_is_slower_than_kit_corner():
    """With a fast input edge, 85 C and 1.60 V must be slower than 25 C and
    1.80 V at every load; equal tables would mean the corner never reached
    the simulator.  (At slow input edges the lower switching threshold at
    1.60 V can win, so only the fastest row is held to this.)"""
    for cell in CELLS:
        c = arcs.cell(cell)
        for arc in c.arcs:
            a = liberty.read_arc(lib_file(TARGET, cell), cell, arc.related, c.output)
            b = liberty.read_arc(lib_file(CORNERS[1], cell), cell, arc.related, c.output)
            for name in ("cell_rise", "cell_fall"):
                # each corner has its own loads (its max_capacitance): the
                # kit corner's table is read at the target's loads
                s0, loads = a.tables[name][0][0], a.tables[name][1]
                other = np.array([liberty.lookup(b.tables[name], s0, ld) for ld in loads])
                assert np.all(a.tables[name][2][0] > other), (cell, arc.name)
