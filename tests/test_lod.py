"""Length of diffusion (agwire.char.lod): sa/sb from the layout, exactly, and
read by ngspice's BSIM4."""
import re

import pytest

from agwire.char import lod, netlist, spice
from agwire.decks import render_file
from conftest import CASES

DRAWN = CASES / "lod_drawn.mag"
# Magic's internal unit in the drawing (magscale 1 2 on sky130A): 5 nm.
U = 0.005
# The drawing, gate by gate: (model, gate node) -> (sa, sb) in um, from the
# distances drawn in tests/cases/lod_drawn.mag.
#  - an hvt pfet alone on its strip, 53 units each side;
#  - two hvt pfets on one strip (53 | gate | 56 | gate | 53): each walks
#    through the other to the strip's far end, 53 + 30 + 56 = 139 units;
#  - an nfet whose left diffusion steps: 100 units over 60 of its 130-unit
#    width, 40 over the other 70, averaged as BSIM4 does,
#    1 / (sa + L/2) = mean of 1 / (sa(y) + L/2), L = 30;
#  - an nfet drawn with its channel along y (60 below, 53 above);
#  - an nfet alone on its strip, 53 units each side.
_STEP = 1 / ((60 / (100 + 15) + 70 / (40 + 15)) / 130) - 15
EXPECTED = {
    ("sky130_fd_pr__pfet_01v8_hvt", "a_53_260#"): (53 * U, 53 * U),
    ("sky130_fd_pr__pfet_01v8_hvt", "a_253_260#"): (53 * U, 139 * U),
    ("sky130_fd_pr__pfet_01v8_hvt", "a_339_260#"): (139 * U, 53 * U),
    ("sky130_fd_pr__nfet_01v8", "a_600_n240#"): (_STEP * U, 53 * U),
    ("sky130_fd_pr__nfet_01v8", "a_760_n140#"): (60 * U, 53 * U),
    ("sky130_fd_pr__nfet_01v8", "a_1053_n240#"): (53 * U, 53 * U),
}


@pytest.fixture(scope="module")
def drawn(kit) -> dict:
    """{(model, gate node): X line} of the drawing, extracted as the cells are."""
    out = {}
    for ln in netlist.from_layout(kit, DRAWN).splitlines():
        if ln.startswith("X"):
            f = ln.split()
            out[(f[5], f[2])] = ln
    return out


def _param(line: str, name: str) -> float:
    return float(re.search(rf"\b{name}=(\S+)", line).group(1))


def test_drawn_layout_sa_sb_exact(drawn):
    """Every transistor of the drawing carries the sa/sb of its drawn
    distances, to the 6 digits written."""
    assert set(drawn) == set(EXPECTED)
    for key, (sa, sb) in EXPECTED.items():
        got = (_param(drawn[key], "sa"), _param(drawn[key], "sb"))
        assert got == pytest.approx((sa, sb), rel=2e-6, abs=0), (key, got)


def test_sa_sb_on_every_extracted_transistor(subckts):
    """No transistor of a product cell is left without sa/sb, whatever its
    extraction (C-only or RC)."""
    for cell, sub in subckts.items():
        xs = [ln for ln in sub.splitlines() if re.match(r"X\S*\s.*\bsky130_fd_pr__\w*fet", ln)]
        assert xs, cell
        for ln in xs:
            assert _param(ln, "sa") > 0 and _param(ln, "sb") > 0, (cell, ln)


def test_drop_takes_sa_sb_only(drawn):
    line = drawn[("sky130_fd_pr__nfet_01v8", "a_1053_n240#")]
    bare = lod.drop(line)
    assert "sa=" not in bare and "sb=" not in bare
    assert bare.split() == [f for f in line.split() if not f.startswith(("sa=", "sb="))]


# Measured on this machine (BSIM4 4.5, tt, 25 C, |Vgs| = |Vds| = 1.8 V):
# sa = sb = 0.265 um moves an hvt pfet (w 1 um) from 133.7 to 154.7 uA and an
# nfet (w 0.65 um) from 296.2 to 278.8 uA.  The bound, 0.3 % of the ratio,
# is far inside what a lost parameter (ratio 1) or sa taken in metres rather
# than in the deck's scaled um (1.91 on the pfet) would give.
OP_CASES = [
    (("sky130_fd_pr__pfet_01v8_hvt", "a_53_260#"), -1.8, 154.7 / 133.7),
    (("sky130_fd_pr__nfet_01v8", "a_1053_n240#"), 1.8, 278.8 / 296.2),
]
OP_TOL = 0.003


@pytest.mark.parametrize("key,vd,ratio", OP_CASES, ids=["hvt_pfet", "nfet"])
def test_ngspice_uses_sa_sb(kit, drawn, tmp_path, key, vd, ratio):
    model, _ = key
    params = " ".join(f for f in drawn[key].split()[6:])
    deck = tmp_path / "lod_op.sp"
    deck.write_text(render_file(CASES / "lod_op.sp", models=kit.models, vd=vd, model=model,
                                params=params, bare=lod.drop(params)))
    log = spice.run(deck, tmp_path, (), kit.combined)
    val = {m.group(1): float(m.group(2))
           for m in re.finditer(r"^(@\S+)\s*=\s*(\S+)", log, re.M)}
    i_with, i_without = (abs(val[f"@m.x{w}.m{model}[id]"]) for w in ("with", "without"))
    assert i_with / i_without == pytest.approx(ratio, rel=OP_TOL)
    # read back from the model: the layout's 0.265 um, scaled by .option scale
    assert val[f"@m.xwith.m{model}[sa]"] == pytest.approx(0.265e-6, rel=1e-9)
    assert val[f"@m.xwith.m{model}[sb]"] == pytest.approx(0.265e-6, rel=1e-9)
    assert val[f"@m.xwithout.m{model}[sa]"] == 0
    assert not re.search(r"^\s*warning|unknown|unrecognized", log, re.I | re.M), log


def test_teeth_op_ratio():
    """The op bound fails a dropped parameter and sa in metres."""
    for (_, _, ratio) in OP_CASES:
        assert abs(1.0 / ratio - 1) > OP_TOL
    assert abs(154.7 / 133.7 - 255.8 / 133.7) / (154.7 / 133.7) > OP_TOL


def test_layout_faults(kit):
    tech = lod.read_tech(kit.magic_tech)
    with pytest.raises(lod.LodError, match="not flat"):
        lod.read_mag("<< pdiff >>\nrect 0 0 1 1\nuse sub inst\n")
    with pytest.raises(lod.LodError, match="non-Manhattan"):
        lod.read_mag("<< pdiff >>\ntri 0 0 1 1 se\n")
    # a gate with diffusion on one side only
    one_side = {"pdiff": [(0, 0, 53, 200)], "pmoshvt": [(53, 0, 83, 200)]}
    with pytest.raises(lod.LodError, match="no diffusion beside"):
        lod.sa_sb(one_side, tech, "sky130_fd_pr__pfet_01v8_hvt", 53, 0)
    with pytest.raises(lod.LodError, match="no gate"):
        lod.sa_sb(one_side, tech, "sky130_fd_pr__pfet_01v8_hvt", 0, 0)
    # n-type diffusion does not carry a pfet's walk
    mixed = {"ndiff": [(0, 0, 53, 200)], "pdiff": [(83, 0, 136, 200)],
             "pmoshvt": [(53, 0, 83, 200)]}
    with pytest.raises(lod.LodError, match="no diffusion beside"):
        lod.sa_sb(mixed, tech, "sky130_fd_pr__pfet_01v8_hvt", 53, 0)
