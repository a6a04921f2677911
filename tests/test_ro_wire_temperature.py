"""The stage-net SPEF fixtures' wire and via R against the kit's temperature
coefficients, read independently of agwire/ro/kit_res.py (tests/wire_temperature.py):
for every resistor, R(85 C)/R(25 C) is its layer's (1 + tc1 dT85 + tc2 dT85^2) /
(1 + tc1 dT25 + tc2 dT25^2).  Issue 43: with the temperature difference reversed
in kit_res, the tests that took their factor from kit_res still passed.

Every fault below is planted in a copy of the committed fixtures (tests/planted.py);
the committed files are never changed."""
from __future__ import annotations

import itertools
from pathlib import Path

import pytest

from agwire.ro import rcx
from agwire.ro import spec as ro_spec
from planted import REPO, Sub, copy_patched
import wire_temperature as wt

SPEC = ro_spec.load()
CASE = REPO / "tests" / "fixtures" / "c-r2-wire-temperature"
HOT, COLD = "tt_085C_1v60", "tt_025C_1v80"


def _committed_pairs() -> list[tuple[Path, Path]]:
    """Each pair of the spec's corners that share an RC corner at two RC
    temperatures: only temperature moves R between them."""
    cs = ro_spec.corners(SPEC)
    return [(rcx.fixture(a["name"], SPEC), rcx.fixture(b["name"], SPEC))
            for a, b in itertools.combinations(cs, 2)
            if a["rc"] == b["rc"] and a["rc_temperature"] != b["rc_temperature"]]


def _hold(p1: Path, p2: Path) -> wt.Result:
    res = wt.check_pair(p1, p2)
    assert not res.problems, wt.report(res)
    return res


# ---------------------------------------------------------------- the kit, read here
def test_kit_read_here_gives_the_published_met1_law():
    # models_resistors.spice, sky130_fd_pr__res_generic_m1: tc1 3.179e-3,
    # tc2 3.094e-7, tref 30 (exact decimals of the file).  The case's worked
    # answer: (1 + 3.179e-3*55 + 3.094e-7*55^2)/(1 - 3.179e-3*5 + 3.094e-7*25)
    # = 1.1948, to its 4 decimals (abs 5e-5).
    co = wt.kit_coefficients()["met1"]
    assert (co.model, co.tc1, co.tc2, co.tref) == ("sky130_fd_pr__res_generic_m1",
                                                   3.179e-3, 3.094e-7, 30.0)
    assert co.f(85) / co.f(25) == pytest.approx(1.1948, abs=5e-5)


def test_kit_stack_and_pin_layers():
    # The tech LEF's order (bottom to top) and the cell LEF's pins: what the
    # check takes each resistor's layer from.
    routing, cuts = wt.kit_stack()
    assert routing == ["li1", "met1", "met2", "met3", "met4", "met5"]
    assert cuts == {"mcon": ("li1", "met1"), "via": ("met1", "met2"), "via2": ("met2", "met3"),
                    "via3": ("met3", "met4"), "via4": ("met4", "met5")}
    for cell, pin in (("sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "Y"),
                      ("sky130_fd_sc_hd__lpflow_isobufsrc_8", "A")):
        assert wt.pin_layer(cell, pin) == "li1"


# ---------------------------------------------------------------- the committed pair
def test_wire_r_scales_with_temperature_by_the_kit_coefficients():
    pairs = _committed_pairs()
    assert pairs, "no two corners at one RC corner and two temperatures: nothing checked"
    for p1, p2 in pairs:
        res = _hold(p1, p2)
        n = sum(len(net.res) for net in wt.read_spef(p1).nets.values())
        assert len(res.rows) == n, (p1.name, len(res.rows), n)       # every resistor
        # the ring is routed on met1/met2 with mcon and via: each one is held
        assert {"mcon", "met1", "via", "met2"} <= {r.layer for r in res.rows}


def test_reversed_temperature_scaling_fails():
    # The case c-r2-wire-temperature: kit_res's dT taken as tref - T.
    hot, cold = CASE / f"agwire_ro_{HOT}.spef", CASE / f"agwire_ro_{COLD}.spef"
    res = wt.check_pair(hot, cold)
    n = sum(len(net.res) for net in wt.read_spef(hot).nets.values())
    assert len(res.problems) == n, wt.report(res)      # every resistor, not a few
    met1 = [p for p in res.problems if "resistor n0:4-n0:6 " in p]
    assert len(met1) == 1 and "= 0.813159 (< 1: the hot wire the less resistive), the kit's " \
        "ratio of no layer" in met1[0], met1
    with pytest.raises(AssertionError, match=r"47 problem\(s\).*met1 1\.194762"):
        _hold(hot, cold)


# ---------------------------------------------------------------- planted faults
@pytest.fixture(scope="module")
def good():
    """The committed pair's resistors with the layer the check found."""
    hot, cold = rcx.fixture(HOT, SPEC), rcx.fixture(COLD, SPEC)
    res = _hold(hot, cold)
    return hot, cold, {(r.net, frozenset((r.a, r.b))): r.layer for r in res.rows}


def _plant(tmp_path, src: Path, new: dict, bug: str) -> Path:
    """A copy of `src` with the resistors in `new` ({(net, a, b): ohm}) given
    those values, written with every digit (repr)."""
    sp, lines = wt.read_spef(src), src.read_text().splitlines()
    subs = []
    for (net, a, b), ohm in new.items():
        r = sp.nets[net].res[frozenset((a, b))]
        old = lines[r.line - 1]
        subs.append(Sub(src.name, f"\n{old}\n", f"\n{old.rsplit(' ', 1)[0]} {ohm!r}\n",
                        f"deliberate test bug: {bug}"))
    return copy_patched(src, subs, tmp_path)


def _rescaled(tmp_path, good, law, bug: str) -> tuple[Path, Path]:
    """Both files remade from each resistor's R(tref) (the cold R over the
    kit's factor) with `law(coef, temp)` in place of the kit's factor."""
    hot, cold, layer = good
    coef, h, c = wt.kit_coefficients(), wt.read_spef(hot), wt.read_spef(cold)
    nh, nc = {}, {}
    for (net, k), lay in layer.items():
        r = c.nets[net].res[k]
        r0 = r.ohm / coef[lay].f(c.temp)
        nh[(net, r.a, r.b)] = r0 * law(coef[lay], h.temp)
        nc[(net, r.a, r.b)] = r0 * law(coef[lay], c.temp)
    return (_plant(tmp_path / "hot", hot, nh, bug), _plant(tmp_path / "cold", cold, nc, bug))


@pytest.mark.parametrize("fault,law", [
    ("scaling missing", lambda co, t: 1.0),
    ("dT doubled", lambda co, t: co.f(co.tref + 2 * (t - co.tref))),
    ("dT reversed", lambda co, t: co.f(2 * co.tref - t)),
])
def test_wrong_scaling_of_every_resistor_fails(tmp_path, good, fault, law):
    hot, cold = _rescaled(tmp_path, good, law, fault)
    res = wt.check_pair(hot, cold)
    assert len(res.problems) == len(good[2]), wt.report(res)     # each resistor fails


@pytest.mark.parametrize("side", [+1, -1])
def test_one_resistor_just_past_the_tolerance_fails(tmp_path, good, side):
    # n0's long met1 run at 85 C set to the 25 C R x the kit's ratio x
    # (1 +- 1.01 TOL): that one resistor fails, every other passes; at
    # 0.99 TOL it passes (the bound is where TOL says).
    hot, cold, _ = good
    kit = wt.check_pair(hot, cold).kit["met1"]
    r25 = wt.read_spef(cold).nets["n0"].res[frozenset(("n0:4", "n0:6"))].ohm
    for k, n in ((1.01, 1), (0.99, 0)):
        ohm = r25 * kit * (1 + side * k * wt.TOL)
        bad = _plant(tmp_path / str(k), hot, {("n0", "n0:4", "n0:6"): ohm},
                     f"n0:4-n0:6 at {side * k:+g} TOL")
        res = wt.check_pair(bad, cold)
        assert len(res.problems) == n, wt.report(res)
        assert all(f"net n0: resistor n0:4-n0:6 (line 28): R(85 C)/R(25 C) = {kit:.6f}, the "
                   f"kit's ratio of no layer (nearest: met1 {kit:.9f}, off by {side * 1.01e-8:+.3g}"
                   in p for p in res.problems), res.problems


@pytest.mark.parametrize("net,a,b,other,why", [
    # a met1 wire given met2's coefficients: its ratio is met2's, a ratio
    # that some layer has, but the route puts the wire on met1
    ("n0", "n0:4", "n0:6", "met2", "(met2's) on met1 by the route"),
    # a via given mcon's: mcon joins li1 and met1, the via met1 and met2
    ("n1", "n1:6", "n1:8", "mcon", "(mcon's) does not fit the kit's stack"),
])
def test_a_resistor_given_another_layers_coefficients_fails(tmp_path, good, net, a, b, other, why):
    hot, cold, layer = good
    coef, h, c = wt.kit_coefficients(), wt.read_spef(hot), wt.read_spef(cold)
    k = frozenset((a, b))
    r0 = c.nets[net].res[k].ohm / coef[layer[(net, k)]].f(c.temp)
    bug = f"{a}-{b} scaled as {other}"
    bh = _plant(tmp_path / "hot", hot, {(net, a, b): r0 * coef[other].f(h.temp)}, bug)
    bc = _plant(tmp_path / "cold", cold, {(net, a, b): r0 * coef[other].f(c.temp)}, bug)
    res = wt.check_pair(bh, bc)
    assert res.problems and any(f"resistor {a}-{b} " in p and why in p for p in res.problems), \
        wt.report(res)


# ---------------------------------------------------------------- cannot run: fails
def test_missing_spef_fails(tmp_path):
    with pytest.raises(wt.CannotCheck, match=r"none\.spef: cannot read the SPEF"):
        wt.check_pair(tmp_path / "none.spef", rcx.fixture(COLD, SPEC))


@pytest.mark.parametrize("new,why", [
    ("2 n0:4 n0:6 172.2x5446", "garbled number"),
    ("2 n0:4 172.235446", "a node missing"),
    ("2 n0:4 n0:6 nan", "NaN"),
    ("2 n0:4 n0:6 0", "zero"),
])
def test_unparsed_resistor_line_fails(tmp_path, new, why):
    src = rcx.fixture(HOT, SPEC)
    bad = copy_patched(src, Sub(src.name, "\n2 n0:4 n0:6 172.235446\n", f"\n{new}\n",
                                f"deliberate test bug: a resistor line with a {why}"), tmp_path)
    with pytest.raises(wt.CannotCheck, match=rf"{bad.name}:28: (unparsed resistor line|"
                                             rf"resistor not positive)"):
        wt.check_pair(bad, rcx.fixture(COLD, SPEC))


def test_resistor_missing_from_one_file_fails(tmp_path):
    src = rcx.fixture(HOT, SPEC)
    bad = copy_patched(src, Sub(src.name, "\n3 n0:6 n0:8 0.698486774\n", "\n",
                                "deliberate test bug: one resistor of n0 left out"), tmp_path)
    res = wt.check_pair(bad, rcx.fixture(COLD, SPEC))
    assert res.problems == ["net n0: resistors or pins differ between the files: "
                            "[('n0:6', 'n0:8')]"]
