"""Planted faults: each must be caught by a value outside its bound on the
A->Y arc, by the same check that passes the good model, never by a crash."""
import re

import pytest

from agwire import checks, liberty
from agwire.kit import kit_tables
from conftest import CELL, TARGET, VALIDATION
from test_tables import KIT_MEDIAN_EXTRACTED


def _planted(lib_dir, tmp_path, edit):
    text = (lib_dir / TARGET / f"{CELL}.lib").read_text()
    new = edit(text)
    assert new != text, "the fault was not planted"
    p = tmp_path / "fault.lib"
    p.write_text(new)
    return liberty.read_arc(p, CELL, "A", "Y")


def _swap(a, b):
    return lambda t: re.sub(rf"\b({a}|{b}) \(", lambda m: (b if m.group(1) == a else a) + " (", t)


def test_rise_fall_swapped_is_caught(lib_dir, held_out, tmp_path, figures):
    bad = _planted(lib_dir, tmp_path, lambda t: _swap("rise_transition", "fall_transition")(
        _swap("cell_rise", "cell_fall")(t)))
    h = checks.held_out(bad, held_out[TARGET])
    figures["fault_swap"] = h.worst_ratio
    # Rise and fall of this inverter differ by more than the held-out bound
    # at some held-out point, so the swap shows there.
    assert h.worst_ratio > 1.0


def test_unit_off_by_1000_is_caught(lib_dir, held_out, tmp_path, figures):
    bad = _planted(lib_dir, tmp_path, lambda t: t.replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    h = checks.held_out(bad, held_out[TARGET])
    figures["fault_unit"] = h.worst_ratio
    assert h.worst_ratio > 1.0


def test_wrong_timing_sense_is_caught(lib_dir, held_out, tmp_path, figures):
    bad = _planted(lib_dir, tmp_path,
                   lambda t: t.replace("timing_sense : negative_unate", "timing_sense : positive_unate"))
    err = checks.sense_error(bad, held_out[TARGET].sense)
    figures["fault_sense"] = err
    assert err > 0     # the bound is 0: the sense is a sign, it agrees or not


def test_doubled_nfet_length_is_caught(kit, nfet_fault_lib, figures):
    """The nfet at twice its length slows the falling edge: the kit check, at
    the same per-table bound the good model passes, fails on cell_fall and
    fall_transition."""
    e = checks.against_kit(liberty.read_arc(nfet_fault_lib, CELL, "A", "Y"),
                           kit_tables(kit, CELL, VALIDATION, "A", "Y"))
    figures["fault_nfet"] = e
    assert e.median("cell_fall") > KIT_MEDIAN_EXTRACTED
    assert e.median("fall_transition") > KIT_MEDIAN_EXTRACTED
