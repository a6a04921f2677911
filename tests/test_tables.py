"""The tables against the kit's shipped ones and against held-out ngspice runs."""
import numpy as np
import pytest

from agwire import checks, liberty
from agwire.kit import kit_pin_caps, kit_tables
from conftest import CELL, CORNERS, TARGET, VALIDATION

# Extracted netlist vs the kit at its own corner: the bound is a median
# of 10 %; we hold every table to it (stricter), so that an error confined to
# one edge (one table pair) cannot hide in the other edge's good numbers.
KIT_MEDIAN_EXTRACTED = 0.10
# The plain netlist lacks junction and wiring capacitance; issue's bound 25 %.
KIT_MEDIAN_PLAIN = 0.25


def test_extracted_against_kit(kit, lib_dir, figures):
    ours = liberty.read_arc(lib_dir / VALIDATION / f"{CELL}.lib", CELL, "A", "Y")
    e = checks.against_kit(ours, kit_tables(kit, CELL, VALIDATION, "A", "Y"))
    figures["kit_extracted"] = e
    assert e.worst_table_median() <= KIT_MEDIAN_EXTRACTED, \
        {n: e.median(n) for n in liberty.TABLES}


# Input capacitance: ours is the charge over the input ramp at one point
# (tables.CAP_SLEW, CAP_LOAD); across the grid it moves by +-10 % with slew and
# load (Miller), and the kit does not say where it measured, so 15 %.
PIN_CAP_REL = 0.15


def test_input_capacitance_against_kit(kit, lib_dir, figures):
    ours = liberty.read_arc(lib_dir / VALIDATION / f"{CELL}.lib", CELL, "A", "Y")
    ref = kit_pin_caps(kit, CELL, VALIDATION, "A")
    got = (ours.rise_capacitance, ours.fall_capacitance)
    figures["pin_caps"] = (got, ref)
    for g, r in zip(got, ref):
        assert abs(g / r - 1) <= PIN_CAP_REL, (got, ref)


def test_plain_against_kit(kit, plain_lib, figures):
    ours = liberty.read_arc(plain_lib, CELL, "A", "Y")
    e = checks.against_kit(ours, kit_tables(kit, CELL, VALIDATION, "A", "Y"))
    figures["kit_plain"] = e
    assert e.worst_table_median() <= KIT_MEDIAN_PLAIN, {n: e.median(n) for n in liberty.TABLES}


@pytest.mark.parametrize("corner", CORNERS)
def test_held_out_points(lib_dir, held_out, corner, figures):
    """Bilinear lookup at 6 off-grid points vs direct ngspice runs:
    worst error <= max(5 %, 2 ps) (checks.HELD_REL, HELD_ABS)."""
    ours = liberty.read_arc(lib_dir / corner / f"{CELL}.lib", CELL, "A", "Y")
    h = checks.held_out(ours, held_out[corner])
    figures[f"held_{corner}"] = h
    assert h.worst_ratio <= 1.0, {n: np.round(h.rel_err[n], 4) for n in liberty.TABLES}


def test_sense_is_simulated(lib_dir, held_out):
    ours = liberty.read_arc(lib_dir / TARGET / f"{CELL}.lib", CELL, "A", "Y")
    assert checks.sense_error(ours, held_out[TARGET].sense) == 0


def test_target_corner_is_slower_than_kit_corner(lib_dir):
    """With a fast input edge, 85 C and 1.60 V must be slower than 25 C and
    1.80 V at every load; equal tables would mean the corner never reached
    the simulator.  (At slow input edges the lower switching threshold at
    1.60 V can win, so only the fastest row is held to this.)"""
    a = liberty.read_arc(lib_dir / TARGET / f"{CELL}.lib", CELL, "A", "Y")
    b = liberty.read_arc(lib_dir / VALIDATION / f"{CELL}.lib", CELL, "A", "Y")
    for name in ("cell_rise", "cell_fall"):
        assert np.all(a.tables[name][2][0] > b.tables[name][2][0])
