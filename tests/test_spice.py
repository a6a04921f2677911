"""A failed or non-converged run is an error naming the deck, never a value."""
import pytest

from agwire.char import spice, tables
from agwire.char.spice import SpiceError
from conftest import lib_drive


def test_bad_deck_names_the_deck(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nX1 a b nosuchcell\n.control\ntran 1p 1n\n"
                    "write out.raw v(a)\n.endc\n.end\n")
    with pytest.raises(SpiceError, match="broken.sp"):
        spice.run(deck, tmp_path, ["out.raw"])
    assert not (tmp_path / "out.raw").exists()


def test_non_convergence_is_an_error(tmp_path):
    # A node whose current law jumps by 1e6 A at 0.5 V: ngspice stops with
    # "timestep too small" after writing a partial raw file.
    deck = tmp_path / "noconv.sp"
    deck.write_text("* no convergence\nV1 a 0 pwl(0 0 1n 1)\n"
                    "B1 b 0 I = v(b)*v(b)*v(b) - 1e6*v(a) + 1e-3*(v(b) > 0.5 ? 1e9 : 0)\n"
                    "C1 b 0 1f\n.control\ntran 1p 1n\nwrite out.raw v(b)\n.endc\n.end\n")
    with pytest.raises(SpiceError, match="(?i)noconv.sp: .*timestep too small"):
        spice.run(deck, tmp_path, ["out.raw"])
    assert not (tmp_path / "out.raw").exists()   # the partial raw is not left behind


def test_truncated_raw_is_an_error(tmp_path):
    raw = tmp_path / "cut.raw"
    raw.write_bytes(b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 10\n"
                    b"Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + b"\0" * 16)
    with pytest.raises(SpiceError, match="cut.raw"):
        spice.read_raw(raw)


def test_too_short_window_is_an_error_not_a_value(kit, monkeypatch):
    """If the output has not settled, the point fails; it gets no value."""
    from agwire.char.measure import MeasureError
    monkeypatch.setattr(tables, "SETTLE_TAUS", 0.01)   # window far too short
    cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
    # 0.3 ns into 300 fF: the output has switched but not settled (0.68 V of
    # 1.8 at the window's end).  A 1.5 ns driver edge (5.7 ns long) outlasts
    # the output's settling by itself; at 0.1 ns the output does not switch.
    with pytest.raises(MeasureError, match="not within"):
        tables.simulate(kit, cell, "tt_025C_1v80", "extracted",
                        [tables.Point(0.3e-9, 300e-15)], lib_drive("tt_025C_1v80", cell))
