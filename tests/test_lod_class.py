"""The measured reason for the short-strip class bound (gates.KIT_MEDIAN_SHORT_STRIP).

Ordinary hd cells outside the product (arcs.CONTROLS), extracted and given
sa/sb from their layouts exactly as the product cells are, simulated at every
point of the kit's own tables with the kit's declared ramp (kit_grid), and
compared there with the kit.  Cells whose output pull-up pfets sit on a
diffusion strip of one or two gates miss the kit's rise tables by more than
10 % with the method that brings the others within 4.3 %: what is left is
the kit's, or the models', not ours.  Simulated at the kit's own points, the
controls' medians are the direct measurement that the product cells' kit
comparison (our table read at the kit's points, checks.against_kit)
estimates: tests/test_against_kit.py measures how near that estimate is.
"""
import os

import numpy as np
import pytest

from agwire import arcs, gates
from agwire.checks import RISE
from agwire.char import kit_grid, lod, tables
from conftest import CONTROLS, VALIDATION, short

CONTROL_ARCS = tuple((c, a.related) for c in CONTROLS for a in arcs.cell(c).arcs)
# Without sa/sb (what length of diffusion moves): every control in `make
# report`, the class's worst control (nor2_1) on its own in `make test`.
NOLOD_ARCS = (CONTROL_ARCS if os.environ.get("AGWIRE_REPORT")
              else tuple((c, r) for c, r in CONTROL_ARCS if c.endswith("__nor2_1")))


@pytest.fixture(scope="module")
def control_medians(kit):
    """{(cell, related, "lod" | "nolod"): {table: median |error|}}."""
    from agwire.char import netlist
    subs = dict(zip(CONTROLS, tables.pool([(lambda c=c: netlist.get(kit, c, "extracted"))
                                           for c in CONTROLS])))
    keys = [(c, r, "lod") for c, r in CONTROL_ARCS] + [(c, r, "nolod") for c, r in NOLOD_ARCS]
    got = tables.pool([
        (lambda c=c, r=r, w=w: kit_grid.medians(kit_grid.errors(
            kit, c, r, VALIDATION, subs[c] if w == "lod" else lod.drop(subs[c]))))
        for c, r, w in keys])
    return dict(zip(keys, got))


def test_class_is_read_from_the_layouts(short_strip, figures):
    """The class by structure: single- and two-gate pull-up strips in, three
    or more out (lod.Device.strip_gates at the middle of each pfet's width)."""
    figures.setdefault("short_strip", {}).update(short_strip)
    inside = {short(c) for c in CONTROLS if short_strip[c]}
    assert inside == {"inv_1", "nor2_1", "nand2_1"}, inside


def test_class_bound_is_the_controls_worst(control_medians, short_strip, figures):
    """The class's controls miss the kit's rise tables by more than the 10 %
    gate; the class bound is their worst, to the next whole percent."""
    figures["controls"] = {k: v for k, v in control_medians.items()}
    worst = max(m[t] for (c, _, w), m in control_medians.items()
                if w == "lod" and short_strip[c] for t in RISE)
    assert worst > gates.KIT_MEDIAN_EXTRACTED.hi, worst
    assert gates.KIT_MEDIAN_SHORT_STRIP.hi == np.ceil(100 * worst) / 100, worst


def test_long_strip_controls_meet_10_percent(control_medians, short_strip):
    """Outside the class the same method holds every table of the controls
    to the 10 % gate: the class is what sets the rise tables apart."""
    for (c, r, w), m in control_medians.items():
        if w == "lod" and not short_strip[c]:
            for t, v in m.items():
                gates.KIT_MEDIAN_EXTRACTED.check(v, f"{short(c)} {r} {t}")


def test_sa_sb_moves_the_class_rise_tables_toward_the_kit(control_medians, short_strip):
    """Length of diffusion is what the rise tables of the class lacked:
    every control of the class comes closer to the kit with it, by at least
    5 points on rise_transition (measured 9.7-16.7 points)."""
    assert any(short_strip[c] for c, _ in NOLOD_ARCS), NOLOD_ARCS     # a class control runs
    for (c, r, w), m in control_medians.items():
        if w == "lod" and short_strip[c] and (c, r) in NOLOD_ARCS:
            before = control_medians[(c, r, "nolod")]["rise_transition"]
            assert before - m["rise_transition"] > 0.05, (short(c), r, before, m)
