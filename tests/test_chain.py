"""Three lpflow_clkinvkapwr_2 with RC stage nets at tt_085C_1v60: OpenSTA on
our Liberty + SPEF against ngspice on the extracted cells + the same R and C.
"""
from __future__ import annotations

import pytest

from agwire import chain, gates, netlist, spef


@pytest.fixture(scope="module")
def subckt(kit) -> str:
    return netlist.get(kit, chain.CELL, "extracted")


@pytest.fixture(scope="module")
def spice(kit, subckt, tmp_path_factory):
    return chain.simulate(kit, subckt=subckt, workdir=tmp_path_factory.mktemp("chain"))


@pytest.fixture(scope="module")
def opensta(tmp_path_factory, merged):
    tmp = tmp_path_factory.mktemp("chain_sta")
    lib = merged[chain.CORNER]
    return chain.sta_paths(lib, tmp / "run")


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
    # The brief: a few met1/met2 segments, tens to ~150 um per net.
    for n in chain.NETS:
        um = sum(g for layer, g in n.route if layer != "via1")
        assert 10 <= um <= 150, (n.name, um)
        assert {layer for layer, _ in n.route} >= {"met1", "met2", "via1"}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_path_delay_within_the_issue_bound(edge, spice, opensta):
    s, n = opensta[edge].delay, spice[edge].delay
    gates.CHAIN_PATH.check(s / n - 1, f"input {edge}: OpenSTA {s * 1e12:.2f} ps, "
                                      f"ngspice {n * 1e12:.2f} ps")


def test_ngspice_reference_is_converged(kit, subckt, spice, tmp_path):
    fine = chain.simulate(kit, subckt=subckt, workdir=tmp_path,
                          tmax=chain.TMAX / 4, reltol=chain.RELTOL / 10)
    for k in ("rise", "fall"):
        # The reference must be at least 20x tighter than the 10 % being
        # tested: 0.5 % between the run and a 4x finer step at 10x tighter reltol.
        gates.CHAIN_CONVERGED.check(fine[k].delay / spice[k].delay - 1, k)


def test_input_ramp_has_the_sta_input_transition(spice):
    for k in ("rise", "fall"):
        # The ramp is linear and built from measure.ramp_time: its measured
        # 20-80 % time is the set_input_transition up to the sampling of the
        # crossings (tmax 0.5 ps on a 100 ps slew: 1 %).
        gates.RAMP_SLEW.check(spice[k].slew["in"] / chain.SLEW - 1, k)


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
