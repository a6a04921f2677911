"""The Liberty files: size, header from the kit, pg_pins, arcs; samples fresh."""
import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from agwire import liberty
from conftest import CELL, CORNERS, REPO, TARGET

KB50 = 50 * 1024   # one file per cell stays under 50 KB (readable, diffable)


def _lib(lib_dir, corner):
    return lib_dir / corner / f"{CELL}.lib"


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_sample_matches_a_fresh_run(lib_dir, corner):
    """The samples in lib/ are what the code makes now, not an old run.

    Values agree to 1e-4 relative: ngspice is deterministic here (the same
    text for 2 or 8 workers), the slack is for another CPU's last digits.
    """
    sample, fresh = REPO / "lib" / corner / f"{CELL}.lib", _lib(lib_dir, corner)
    assert sample.is_file(), f"sample {sample} is not committed"
    a = liberty.read_arc(sample, CELL, "A", "Y")
    b = liberty.read_arc(fresh, CELL, "A", "Y")
    assert a.timing_sense == b.timing_sense
    for name in liberty.TABLES:
        for x, y in zip(a.tables[name], b.tables[name]):
            np.testing.assert_allclose(x, y, rtol=1e-4)
    np.testing.assert_allclose([a.rise_capacitance, a.fall_capacitance],
                               [b.rise_capacitance, b.fall_capacitance], rtol=1e-4)


@pytest.mark.parametrize("corner", CORNERS)
def test_file_is_small_and_self_describing(kit, lib_dir, corner):
    f = _lib(lib_dir, corner)
    assert f.stat().st_size < KB50
    lib = parse_liberty(f.read_text())
    h = kit.header()
    # Units and thresholds are the kit header's, so tools mix our cells with its.
    assert str(lib["time_unit"]).strip('"') == h.time_unit
    assert str(lib["current_unit"]).strip('"') == h.current_unit
    cv, cu = lib.get_attributes("capacitive_load_unit")[0]
    assert (float(cv), str(cu).strip('"')) == h.capacitive_load_unit
    for k in ("input_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library"):
        assert float(lib[k]) == getattr(h, k)
    oc = lib.get_groups("operating_conditions")[0]
    v, t = float(corner.split("_")[2].replace("v", ".")), float(corner.split("_")[1][:-1])
    assert str(oc.args[0]).strip('"') == corner
    assert float(oc["voltage"]) == v and float(oc["temperature"]) == t


def test_pg_pins_and_arc(kit, lib_dir):
    lib = parse_liberty(_lib(lib_dir, TARGET).read_text())
    cell = lib.get_groups("cell")[0]
    pg = {str(g.args[0]).strip('"'): str(g["pg_type"]).strip('"') for g in cell.get_groups("pg_pin")}
    kit_pg = {k: v["pg_type"] for k, v in kit.pg_pins(CELL).items()}
    assert set(pg) == {"KAPWR", "VPWR", "VGND", "VPB", "VNB"}
    assert pg == kit_pg                     # pg_type as the kit's conventions have it
    pins = {str(p.args[0]).strip('"'): p for p in cell.get_groups("pin")}
    for p in ("A", "Y"):
        assert str(pins[p]["related_power_pin"]).strip('"') == "KAPWR"
    assert str(pins["Y"]["function"]).strip('"') == "(!A)"
    t = pins["Y"].get_groups("timing")[0]
    assert str(t["timing_sense"]) == "negative_unate"
    for name in liberty.TABLES:
        assert np.asarray(t.get_groups(name)[0].get_array("values")).shape == (7, 7)


def test_merge_refuses_mismatched_headers(lib_dir, tmp_path):
    a, b = _lib(lib_dir, CORNERS[0]), _lib(lib_dir, CORNERS[1])
    with pytest.raises(liberty.LibertyError, match="header differs"):
        liberty.merge([a, b], "x", tmp_path / "x.lib")
    assert not (tmp_path / "x.lib").exists()


def test_merged_library_holds_the_cell(lib_dir):
    m = lib_dir / f"sky130_fd_sc_hd__{TARGET}.lib"
    text = m.read_text()
    assert f'library ("sky130_fd_sc_hd__{TARGET}")' in text
    assert len(re.findall(rf'cell \("{CELL}"\)', text)) == 1
