"""Kit reader: nokit, corners, header, netlists."""
import subprocess
import sys

import pytest

from agwire.char import netlist, spice
from agwire.char.kit import Kit, KitError

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"


def test_nokit_is_a_clear_error_and_writes_nothing(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")
    # The command line says nokit too, exits non-zero, and leaves nothing.
    p = subprocess.run([sys.executable, "-m", "agwire", "--kit", "nokit", "lib",
                        "--out", str(tmp_path / "lib")], capture_output=True, text=True)
    assert p.returncode != 0
    assert "nokit" in p.stderr
    assert not (tmp_path / "lib").exists()
    assert list(tmp_path.iterdir()) == []


def test_missing_pdk_root_says_nokit(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        Kit("sky130A", root=tmp_path)


def test_target_corner_is_not_shipped(kit):
    shipped = kit.corners()
    assert "tt_025C_1v80" in shipped          # the validation corner is the kit's
    assert "tt_085C_1v60" not in shipped      # the reason Agwire exists
    out = subprocess.run([sys.executable, "-m", "agwire", "corners"],
                         capture_output=True, text=True, check=True).stdout
    assert "tt_025C_1v80" in out.split()
    assert "tt_085C_1v60: absent from the kit" in out


def test_header_is_read_from_the_kit(kit):
    h = kit.header()
    assert h.time_scale == 1e-9 and h.cap_scale == 1e-12
    # Thresholds are whatever the kit says; they must at least be ordered.
    assert 0 < h.slew_lower_threshold_pct_rise < h.input_threshold_pct_rise \
        < h.slew_upper_threshold_pct_rise < 100
    assert h.slew_derate_from_library > 0


@pytest.mark.parametrize("flag", ["--extracted", "--plain"])
@pytest.mark.parametrize("name", [CELL, "lpflow_clkinvkapwr_2"])
def test_netlist_cli_runs_unchanged_in_ngspice(kit, tmp_path, flag, name):
    """The printed subcircuit is an inverter in ngspice with the combined models."""
    sub = subprocess.run([sys.executable, "-m", "agwire", "netlist", name, flag],
                         capture_output=True, text=True, check=True).stdout
    assert sub.lstrip().lower().startswith(f".subckt {CELL}")
    conn = {p: p for p in netlist.pins(sub)} | {"VGND": "0", "VNB": "0"}
    deck = tmp_path / "op.sp"
    deck.write_text("\n".join([
        "* netlist check", f".lib {kit.models} tt", sub,
        "VK KAPWR 0 1.8", "VP VPWR 0 1.8", "VB VPB 0 1.8",
        "VA A 0 dc 0", netlist.instance("1", sub, conn),
        ".control", "set rawfmt=binary", "dc VA 0 1.8 0.9", "write op.raw v(y)", ".endc",
        ".end"]))
    spice.run(deck, tmp_path, ["op.raw"], kit.combined)
    y = spice.read_raw(tmp_path / "op.raw")["v(y)"]
    # An inverter: output within 1 % of the rails at the input rails.
    assert y[0] > 0.99 * 1.8 and y[-1] < 0.01 * 1.8
