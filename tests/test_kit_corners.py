"""A library made at any corner is held to the kit's own tables: at a corner
the kit ships, there; elsewhere at the shipped corner of the same models
nearest it; and always at the validation corner (agwire.liberty.left_out).
What misses is left out of the library at the corners it judges, and named.
"""
from __future__ import annotations

import json
import os
from pathlib import Path

import pytest

from agwire import arcs, liberty
from agwire.char.kit import KitError
from agwire.liberty import left_out
from conftest import LIB, REPO, TARGET, VALIDATION, left_out_record

FIXTURES = REPO / "tests" / "fixtures" / "c-r2-kit-corners"
FULL = bool(os.environ.get("AGWIRE_REPORT"))


class _Kit:
    """The two calls stand_in makes of a kit, over a given list of corners."""
    def __init__(self, corners, envelope=((1.28, 1.95), (-40.0, 100.0))):
        self._c, self._e = list(corners), envelope

    def corners(self):
        return self._c

    def envelope(self):
        return self._e


def test_a_shipped_corner_stands_for_itself(kit):
    """Every corner the kit ships is judged there (and at the validation
    corner); the validation corner by itself alone."""
    for c in kit.corners():
        assert left_out.stand_in(kit, c) == c
        assert left_out.judging(kit, c) == list(dict.fromkeys([VALIDATION, c]))
    assert left_out.judging(kit, VALIDATION) == [VALIDATION]


def test_the_target_is_judged_at_the_nearest_tt_corner(kit):
    """tt_085C_1v60: of the kit's two tt corners, tt_100C_1v80 is nearer
    (15 C and 0.2 V against 60 C and 0.2 V)."""
    assert left_out.judging(kit, TARGET) == [VALIDATION, "tt_100C_1v80"]


@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_stand_in_is_the_nearest_of_its_models(order):
    """The nearest, never the farthest, and never another model section's:
    on corners listed in both orders, each asked corner gets the one of its
    models nearest it (temperature and supply as fractions of the envelope:
    140 C and 0.67 V)."""
    shipped = ["ss_100C_1v60", "ss_n40C_1v60", "ss_n40C_1v28", "tt_085C_1v60", "ff_100C_1v65",
               "ff_n40C_1v56"]
    k = _Kit(shipped if order == "as listed" else shipped[::-1])
    want = {"ss_085C_1v60": "ss_100C_1v60",     # 15 C away, against 125 C
            "ss_n20C_1v60": "ss_n40C_1v60",     # 20 C away, against 120 C
            "ss_n40C_1v35": "ss_n40C_1v28",     # 0.07 V away, against 0.25 V
            "ff_085C_1v60": "ff_100C_1v65",     # 0.107 + 0.075 against 0.893 + 0.060
            "tt_025C_1v60": "tt_085C_1v60"}     # the only tt corner, 60 C away
    for asked, nearest in want.items():
        assert left_out.stand_in(k, asked) == nearest, asked


def test_a_corner_with_no_shipped_corner_of_its_models_is_refused(kit):
    """sf models: the kit ships no sf corner, so no table holds such a
    library; refused, naming the corner (the lib command refuses it before
    any simulation: tests/test_commands.py, lib-no-kit-models)."""
    with pytest.raises(KitError, match="corner sf_085C_1v60: the kit ships no sf corner"):
        left_out.judging(kit, "sf_085C_1v60")


def _miss(cell, corner, table="cell_rise", related="A"):
    return left_out.Miss(cell=cell, group="timing", pin=arcs.cell(cell).output, related=related,
                         table=table, gate="kit_median", measured=0.2, bound=0.1, corner=corner,
                         netlist="extracted")


def test_a_miss_leaves_its_group_out_where_its_corner_judges(kit):
    """A miss at the validation corner leaves its group out everywhere; a
    miss at tt_100C_1v80 out of tt_100C_1v80 and of the target (its stand-in)
    but not of tt_025C_1v80; a miss at ss_n40C_1v60 out of ss_n40C_1v60 only.
    A judging corner the record lacks is an error, never nothing left out."""
    cell = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
    v, hot, ss = (_miss(cell, VALIDATION, related="SLEEP"), _miss(cell, "tt_100C_1v80"),
                  _miss(cell, "ss_n40C_1v60", "fall_transition"))
    rec = {cell: {VALIDATION: [v], "tt_100C_1v80": [hot], "ss_n40C_1v60": [ss]}}
    assert left_out.applying(rec, cell, kit, VALIDATION) == [v]
    assert left_out.applying(rec, cell, kit, TARGET) == [v, hot]
    assert left_out.applying(rec, cell, kit, "tt_100C_1v80") == [v, hot]
    assert left_out.applying(rec, cell, kit, "ss_n40C_1v60") == [v, ss]
    with pytest.raises(ValueError, match="isobufsrc_1 was not judged at ss_100C_1v60"):
        left_out.applying(rec, cell, kit, "ss_085C_1v60")
    with pytest.raises(ValueError, match="not judged at tt_025C_1v80"):
        left_out.applying({cell: {"tt_100C_1v80": []}}, cell, kit, TARGET)


def test_a_miss_filed_under_another_corner_is_refused(tmp_path):
    """The record's corner keys are what judged each miss: a miss of one
    corner filed under another is a garbled record, refused in one line."""
    cell = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
    p = left_out.write(tmp_path / left_out.RECORD, {cell: {VALIDATION: [_miss(cell, VALIDATION)]}})
    assert left_out.read(p) == {cell: {VALIDATION: [_miss(cell, VALIDATION)]}}
    data = json.loads(p.read_text())
    data["cells"][cell] = {"tt_100C_1v80": data["cells"][cell][VALIDATION]}
    p.write_text(json.dumps(data))
    with pytest.raises(ValueError, match=f"{left_out.RECORD}: a miss of .* at {VALIDATION} filed "
                                         "under .* at tt_100C_1v80"):
        left_out.read(p)
    p.write_text(json.dumps({"cells": {cell: [data["cells"][cell]["tt_100C_1v80"]]}}))
    with pytest.raises(ValueError, match="not a record"):     # the list of an older record
        left_out.read(p)


# The case's files, made at f6a4af5 at two of the kit's corners, and what the
# kit comparison (the README's method) measured on them.  The case's medians
# are to 0.1 %: each of ours within 0.05 % points of it.
CASE = {
    ("made_ff_n40C_1v95_isobufsrc_1_ramp.lib", "sky130_fd_sc_hd__lpflow_isobufsrc_1",
     "ff_n40C_1v95"): {("A", "cell_rise"): 0.229, ("A", "cell_fall"): 0.125,
                       ("A", "rise_transition"): 0.279, ("SLEEP", "cell_rise"): 0.157,
                       ("SLEEP", "cell_fall"): 0.193, ("SLEEP", "rise_transition"): 0.269},
}


@pytest.mark.parametrize("name,cell,corner", list(CASE), ids=lambda x: str(x)[:24])
def test_the_case_files_miss_at_their_corner(kit, short_strip, name, cell, corner):
    """Judged at their own kit corner, the case's files miss where the case
    measured them, by the same medians (timing: the files were written with
    the validation corner's power misses left out)."""
    got = {(m.related, m.table): m for m in left_out.verdicts(
        kit, FIXTURES / name, cell, corner, "extracted", short_strip[cell], power=False)}
    for key, median in CASE[(name, cell, corner)].items():
        assert key in got, f"{key} at {corner} not a miss"
        assert abs(got[key].measured - median) <= 0.0005, (key, got[key].measured, median)


def test_both_arcs_of_inputiso1p_1_miss_at_ss_n40C_1v60(kit, short_strip):
    """The case's second file at ss_n40C_1v60: all eight tables 10.4-14.8 %
    from the kit's; the four fall tables past the 10 % gate, the rise tables
    inside their class's 14 % (the cell's pull-up is a short strip), so both
    arcs' groups are left out there."""
    cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
    assert short_strip[cell]
    got = left_out.verdicts(kit, FIXTURES / "made_ss_n40C_1v60_inputiso1p_1_ramp.lib", cell,
                            "ss_n40C_1v60", "extracted", short_strip[cell], power=False)
    assert {(m.related, m.table) for m in got} == {
        (a.related, t) for a in arcs.cell(cell).arcs for t in ("cell_fall", "fall_transition")}
    assert {m.key for m in got} == {("timing", "X", a.related) for a in arcs.cell(cell).arcs}
    for m in got:    # the case: 12.8-14.8 % on the fall tables
        assert m.corner == "ss_n40C_1v60" and 0.128 - 0.0005 <= m.measured <= 0.148 + 0.0005, m


def test_the_committed_record_judges_the_target_at_its_stand_in(kit):
    """lib/left_out.json holds every cell judged at tt_100C_1v80 (the
    target's stand-in) as well as at the validation corner."""
    for cell, by in left_out_record(LIB).items():
        assert set(by) == {VALIDATION, "tt_100C_1v80"}, (cell, set(by))


# -- made at one of the kit's ss corners, as a user runs it ---------------------

SS = "ss_n40C_1v60"
# CI: the inverter at ss_n40C_1v60 (its A->Y rise_transition 15.4 % from the
# kit's there in the case); `make report`: every cell there and at ff_n40C_1v95.
KIT_CORNERS = (SS, "ff_n40C_1v95") if FULL else (SS,)
KC_CELLS = tuple(arcs.CELLS) if FULL else ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2",)


@pytest.fixture(scope="module")
def made_at_kit_corners(tmp_path_factory):
    from test_corners import _agwire
    out = tmp_path_factory.mktemp("kc") / "out"
    p = _agwire("agwire", ["lib", *[a for k in KIT_CORNERS for a in ("--corner", k)],
                           *[a for c in KC_CELLS for a in ("--cell", arcs.cell(c).short)],
                           "--input", "ramp", "--out", str(out)])
    return p, out


def test_made_at_a_kit_corner_what_misses_there_is_left_out(kit, made_at_kit_corners, figures):
    """`python -m agwire lib --corner ss_n40C_1v60 [--corner ff_n40C_1v95]
    --input ramp`: every cell judged at each corner against the kit's own
    tables there, what misses left out of that corner's file and named
    (stdout and the record); each group not named passed its gate in the
    same judgement; the inverter's A->Y misses at ss_n40C_1v60 (the case:
    rise_transition 15.4 %)."""
    from test_against_kit import _all_groups, _groups
    p, out = made_at_kit_corners
    assert p.returncode == 0, p.stderr[-2000:]
    rec = left_out.read(out / left_out.RECORD)
    for cell in KC_CELLS:
        assert set(rec[cell]) == {VALIDATION, *KIT_CORNERS}, (cell, set(rec[cell]))
        for k in KIT_CORNERS:
            gone = left_out.applying(rec, cell, kit, k)
            f = out / k / f"{cell}.lib"
            assert _groups(liberty.read_cell(f, cell)) == \
                _all_groups(cell) - {m.key for m in gone}, (cell, k)
            for m in rec[cell][k]:
                assert m.corner == k and m.measured > m.bound, m
                assert f"left out {m.line()}" in p.stdout.splitlines(), m.line()
            figures.setdefault("kit_corners", {}).setdefault(k, {})[cell] = rec[cell][k]
    inv = rec["sky130_fd_sc_hd__lpflow_clkinvkapwr_2"][SS]
    assert ("timing", "Y", "A") in {m.key for m in inv}, inv
