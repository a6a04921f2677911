"""Three lpflow_clkinvkapwr_2 with RC stage nets at tt_085C_1v60: OpenSTA on
our Liberty + SPEF against ngspice on the extracted cells + the same R and C,
the chain's input driven in ngspice by the library's own input waveform
(its normalized_driver_waveform) at the set_input_transition.
"""
from __future__ import annotations

import re

import pytest

from agwire import chain, gates, spef
from agwire.char import driver, netlist
from agwire.char.kit import Corner

EDGES = ("rise", "fall")
INSTS = tuple(inst for inst, _a, _y in chain.STAGES)
# (stage, where, pin): each stage's output slew at its cell's output pin and
# at its net's far end
SLEW_PINS = tuple((inst, where, pin) for inst, pins in chain.ENDS.items()
                  for where, pin in zip(("output_pin", "far_end"), pins))
# every figure held to a bound against ngspice (chain.figures, in its order), converged
FIGURES = ("path",) + tuple(f"cell {i}" for i in INSTS) + tuple(f"slew {p}" for *_, p in SLEW_PINS)


@pytest.fixture(scope="module")
def subckt(kit) -> str:
    return netlist.get(kit, chain.CELL, "extracted")


@pytest.fixture(scope="module")
def lib(merged):
    return merged[chain.CORNER]


@pytest.fixture(scope="module")
def drive(lib) -> driver.Drive:
    return chain.drive_of(lib)


@pytest.fixture(scope="module")
def spice(kit, subckt, drive, tmp_path_factory):
    return chain.simulate(kit, drive, subckt=subckt, workdir=tmp_path_factory.mktemp("chain"))


@pytest.fixture(scope="module")
def spice_fine(kit, subckt, drive, tmp_path_factory):
    return chain.simulate(kit, drive, subckt=subckt, workdir=tmp_path_factory.mktemp("fine"),
                          tmax=chain.TMAX / 4, reltol=chain.RELTOL / 10)


@pytest.fixture(scope="module")
def opensta(tmp_path_factory, lib):
    return chain.sta_paths(lib, tmp_path_factory.mktemp("chain_sta") / "run")


def test_committed_spef_is_what_the_chain_writes(tmp_path):
    fresh = chain.write_spef(tmp_path / "chain3.spef")
    assert fresh.read_text() == chain.SPEF.read_text(), \
        "tests/cases/chain3.spef is stale: run python -c 'from agwire import chain; chain.write_spef()'"


def test_spef_holds_the_built_nets():
    nets = chain.read_nets(chain.SPEF)
    for want in chain.NETS:
        built, got = chain.build(want), nets[want.name]
        assert [(a, b) for a, b, _ in got.res] == [(a, b) for a, b, _ in built.res]
        assert [n for n, _ in got.caps] == [n for n, _ in built.caps]
        # the writer keeps 9 significant digits; 1e-8 relative is that rounding
        for (_, _, r1), (_, _, r2) in zip(got.res, built.res):
            assert r1 == pytest.approx(r2, rel=1e-8)
        for (_, c1), (_, c2) in zip(got.caps, built.caps):
            assert c1 == pytest.approx(c2, rel=1e-8)


def test_stage_nets_are_sky130_sized():
    # A realistic sky130 stage net: a few met1/met2 segments, tens to
    # ~150 um per net.
    for n in chain.NETS:
        um = sum(g for layer, g in n.route if layer != "via1")
        assert 10 <= um <= 150, (n.name, um)
        assert {layer for layer, _ in n.route} >= {"met1", "met2", "via1"}


def test_the_committed_library_is_made_with_the_driver_waveform(drive):
    # the chain proves the library users get: its input edges are a real
    # driver's, and that is what drives the chain below
    assert drive.kind == "driver", drive.kind


def test_the_chain_input_is_the_librarys_waveform(kit, subckt, drive):
    # ngspice's source is the library's own edge at SLEW (both directions),
    # point for point, not a ramp of the same slew
    text, nodes = chain.deck_text(kit, subckt, chain.read_nets(chain.SPEF), chain.SLEW,
                                  chain.LOAD, "x.raw", drive)
    m = re.search(rf"^Vin {nodes['in']} 0 pwl\((.*)\)$", text, re.M)
    assert m, "no Vin pwl source on the chain input"
    got = [float(x) for x in m.group(1).split()]
    want = drive.points(chain.SLEW, chain.TD, chain.TD + chain.HALF,
                        Corner.parse(chain.CORNER).voltage)
    assert got == pytest.approx([x for p in want for x in p], rel=1e-8)   # 9 digits written


def test_path_stage_delays_and_slews(spice, opensta):
    """Every figure of both input edges, OpenSTA against ngspice, each held to
    its own gate (chain.misses): the path (CHAIN_PATH), each cell's A->Y
    delay (CHAIN_STAGE_DELAY), each stage's output slew at its cell's output
    pin and at its net's far end (CHAIN_STAGE_SLEW)."""
    s = {e: chain.figures(opensta[e]) for e in EDGES}
    n = {e: chain.figures(spice[e]) for e in EDGES}
    assert all(tuple(s[e]) == FIGURES for e in EDGES), s     # every stage judged
    bad = chain.misses(s, n)
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("edge", EDGES, ids=lambda e: f"input_{e}")
def test_input_slew_is_the_sta_input_transition(edge, spice):
    # The waveform's rows hold the slew thresholds, so its 20-80 % time is the
    # index slew up to the sampling of the crossings (tmax 0.5 ps on 100 ps).
    gates.INPUT_SLEW.check(spice[edge].slew["in"] / chain.SLEW - 1,
                           f"input {edge}: {spice[edge].slew['in'] * 1e12:.3f} ps")


def test_ngspice_reference_is_converged(spice, spice_fine):
    # A 4x finer step at 10x tighter reltol moves no tested figure of either
    # input edge by more than CHAIN_CONVERGED, 6x tighter than the 3 % bound.
    fine = {e: chain.figures(spice_fine[e]) for e in EDGES}
    assert all(tuple(fine[e]) == FIGURES for e in EDGES), fine
    bad = chain.misses(fine, {e: chain.figures(spice[e]) for e in EDGES},
                       gate=lambda figure: gates.CHAIN_CONVERGED,
                       names=("4x finer run", "run"))
    assert not bad, "\n".join(bad)


def test_bad_spef_is_refused_naming_the_file(tmp_path):
    bad = tmp_path / "broken.spef"
    bad.write_text(chain.SPEF.read_text().replace("*R_UNIT 1 OHM", "*R_UNIT 1 FURLONG"))
    with pytest.raises(spef.SpefError, match=str(bad)):
        chain.read_nets(bad)
    partial = tmp_path / "partial.spef"
    text = chain.SPEF.read_text()
    partial.write_text(text[:text.index("*D_NET n2")])
    with pytest.raises(chain.ChainError, match=str(partial)):
        chain.read_nets(partial)
