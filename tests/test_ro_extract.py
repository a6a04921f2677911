"""Extraction of the ring's stage nets: routed lengths against the spec,
OpenRCX's per-corner SPEF (R scaled to each corner's temperature by the kit's
tc1/tc2), OpenSTA reading it, the committed fixtures regenerated, and Magic's
capacitance against OpenRCX's.  The figures go to reports/ro_layout.md."""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from agwire import gates, spef, sta
from agwire.ro import kit_res, lengths, magic_cap, rcx
from agwire.ro import spec as ro_spec
import wire_temperature


SPEC = ro_spec.load()
NETS = [st.net for st in ro_spec.stages(SPEC)]
CORNERS = [c["name"] for c in ro_spec.corners(SPEC)]
RC = {c["name"]: c["rc"] for c in ro_spec.corners(SPEC)}



def _fixture(corner: str) -> Path:
    return rcx.fixture(corner, SPEC)


# ---------------------------------------------------------------- lengths
@pytest.fixture(scope="module")
def lens(ro_layout):
    return lengths.stage_lengths(ro_layout, SPEC)


def test_stage_net_lengths_within_spec(lens, figures):
    figures["ro_lengths"] = lens
    assert set(lens) == set(NETS)
    for net, ln in lens.items():
        assert lengths.out_of_spec(net, ln.routed_um, SPEC) is None, ln
        # every pin is landed on by a via: the pin shape holds a wire point
        assert ln.attach_um == 0.0, (net, ln)
        # a driver-to-sink path is part of the net's wire (1 nm: DEF grid)
        assert ln.routed_um <= ln.total_um + 1e-3, (net, ln)


def test_length_window_has_teeth():
    lo = SPEC["layout"]["stage_net_min_um"]
    hi = SPEC["layout"]["stage_net_max_um"]
    # 1 nm (the database grid) past either edge fails, the edges pass
    assert lengths.out_of_spec("n0", lo - 0.001, SPEC)
    assert lengths.out_of_spec("n0", hi + 0.001, SPEC)
    assert lengths.out_of_spec("n0", lo, SPEC) is None
    assert lengths.out_of_spec("n0", hi, SPEC) is None


# A synthetic route in 1 nm units: the driver's via at (0,0), met1 east to
# x=100 um; at x=30 um (inside that segment, where it must be split) a via
# up to met2, north to y=50 um, via down onto sink b's pin; sink a's pin
# under the east end.  Paths: a 100 um, b 30+50 = 80 um; wire 150 um.
SYNTH = """DBU 1000
SEG t met1 0 0 100000 0
SEG t met2 30000 0 30000 50000
VIA t 0 0 li1 met1
VIA t 100000 0 li1 met1
VIA t 30000 0 met1 met2
VIA t 30000 50000 met1 met2
VIA t 30000 50000 li1 met1
PIN t d:X OUTPUT li1 -100 -100 100 100
PIN t a:A INPUT li1 99900 -100 100100 100
PIN t b:A INPUT li1 29900 49900 30100 50100
END
"""


def test_routed_length_of_a_synthetic_route():
    dbu, nets = lengths.parse(SYNTH, "synthetic")
    got = lengths.measure(nets["t"], dbu, "synthetic")
    # exact: integer coordinates, sums of a few doubles (1e-9 um is rounding)
    assert got.routed_um == pytest.approx(100.0, abs=1e-9)
    assert got.farthest == "a:A"
    assert got.total_um == pytest.approx(150.0, abs=1e-9)
    # the met2 branch made longer (to y=80 um) becomes the farthest: 30+80
    dbu, nets = lengths.parse(SYNTH.replace("50000", "80000").replace("49900", "79900")
                              .replace("50100", "80100"), "synthetic")
    got = lengths.measure(nets["t"], dbu, "synthetic")
    assert (got.farthest, got.routed_um) == ("b:A", pytest.approx(110.0, abs=1e-9))


@pytest.mark.parametrize("old,new,why", [
    ("SEG t met2 30000 0 30000 50000", "SEG t met2 30000 0 30000", r"synthetic:3: malformed line"),
    ("VIA t 0 0 li1 met1", "VIA t 0 zero li1 met1", r"synthetic:4: malformed line"),
    ("PIN t a:A", "PN t a:A", r"synthetic:10: not a line of the wire listing"),
    ("END\n", "", r"synthetic: no END line"),
    ("DBU 1000\n", "", r"synthetic: no DBU line"),
])
def test_garbled_wire_listing_is_an_error(old, new, why):
    # Each garbles one line of the listing (or cuts it short): an error naming
    # the file and the line, never a length from what was left.
    text = SYNTH.replace(old, new)
    assert text != SYNTH
    with pytest.raises(lengths.LengthError, match=why):
        lengths.parse(text, "synthetic")


def test_unreached_pin_is_an_error():
    # sink a's pin moved 2 um off the wire's end: more than ATTACH_MAX_UM
    dbu, nets = lengths.parse(SYNTH.replace("99900 -100 100100 100", "102000 -100 102200 100"),
                              "synthetic")
    with pytest.raises(lengths.LengthError, match=r"synthetic: net t: a pin is 2\.000 um"):
        lengths.measure(nets["t"], dbu, "synthetic")


# ---------------------------------------------------------------- OpenRCX
def test_fixtures_regenerate_exactly(ro_layout, tmp_path, figures):
    # OpenRCX gave byte-identical SPEF on repeated runs (measured), so the
    # committed files must be what the layout gives now, text for text.
    made = rcx.write_all(ro_layout, tmp_path, SPEC)
    assert [p.name for p in made] == [_fixture(c).name for c in CORNERS]
    figures["ro_rc"] = {c: {n.name: rcx.net_rc(n) for n in spef.read(p).nets}
                        for c, p in zip(CORNERS, made)}
    for p in made:
        assert p.read_text() == (rcx.FIXTURES / p.name).read_text(), p.name


def test_fixture_header_names_the_corners():
    for c in ro_spec.corners(SPEC):
        sp = spef.read(_fixture(c["name"]))
        assert sp.design == SPEC["design"]["top"]
        assert sp.header["DATE"] == f'"{rcx.DATE}"'       # fixed: files regenerate
        flow = sp.header["DESIGN_FLOW"]
        for fact in (f"PVT_CORNER {c['name']}", f"RC_CORNER {c['rc']}",
                     f"RC_TEMPERATURE {c['rc_temperature']:g}"):
            assert f'"{fact}"' in flow
        assert [n.name for n in sp.nets] == NETS        # the stage nets, no other


def test_every_resistor_has_a_kit_layer_and_vias_the_kit_value(ro_layout):
    via = kit_res.via_ohms(RC[CORNERS[0]])
    raw = rcx.raw(ro_layout, RC[CORNERS[0]], NETS)
    seen = set()
    for net in raw.spef.nets:
        for a, b, r in net.res:
            layer = raw.layers[net.name][frozenset((a, b))]
            assert layer in kit_res.MODEL, (net.name, a, b, layer)
            seen.add(layer)
            if layer in via:
                # one cut each (single-cut vias here); 6 digits in OpenRCX's SPEF
                assert r == pytest.approx(via[layer], rel=1e-5), (net.name, layer)
    # the ring is routed on met1/met2 with mcon and via: each of them shows
    assert {"mcon", "met1", "via", "met2"} <= seen


def test_met1_resistance_is_the_rules_file_at_its_width(ro_layout):
    # n0's long met1 run: R = rules ohm/nm at 0.14 um x (length + width),
    # the width for the two half-width ends; the rules value is the kit's
    # met1 sheet over its electrical width, the R OpenRCX is taken to give
    # at the kit's tref.  rel 1e-4: the rules' 6 digits and OpenRCX's
    # float32 (a LEF-only R, 0.125/0.14 ohm/um, would be 28 % off).
    text = kit_res.rules_file(RC[CORNERS[0]]).read_text()
    per_nm = float(re.search(r"^Metal 2 RESOVER 0\nDIST count \d+ width 0\.14\n\S+ \S+ \S+ (\S+)",
                             text, re.M).group(1))
    raw = rcx.raw(ro_layout, RC[CORNERS[0]], NETS)
    n0 = raw.spef.net("n0")
    long_met1 = max((r for a, b, r in n0.res if raw.layers["n0"][frozenset((a, b))] == "met1"))
    assert long_met1 == pytest.approx(per_nm * (118220 + 140), rel=1e-4)


@pytest.mark.parametrize("corner", CORNERS)
def test_r_scaled_to_the_corner_temperature(ro_layout, corner):
    # R = OpenRCX's R x its layer's 1 + tc1 dT + tc2 dT^2, dT = T - tref, with
    # the kit's coefficients read by tests/wire_temperature.py (not kit_res)
    # and the layer from OpenRCX's own list.
    c = rcx.corner_of(SPEC, corner)
    coef = wire_temperature.kit_coefficients()
    raw = rcx.raw(ro_layout, c["rc"], NETS)
    got = spef.read(_fixture(corner))
    for name in NETS:
        src, out = raw.spef.net(name), got.net(name)
        assert [(a, b) for a, b, _ in out.res] == [(a, b) for a, b, _ in src.res]
        for (a, b, r0), (_, _, r) in zip(src.res, out.res):
            f = coef[raw.layers[name][frozenset((a, b))]].f(c["rc_temperature"])
            # 9 significant digits written: 1e-8 relative
            assert r == pytest.approx(r0 * f, rel=1e-8), (corner, name, a, b)
        # C does not move with temperature: OpenRCX's total, couplings grounded
        # (its SPEF prints 6 digits, ours 9: rel 1e-5)
        assert out.total_cap == pytest.approx(src.total_cap, rel=1e-5)


def test_hot_wire_is_more_resistive_by_the_kit_tc():
    # Every resistor of the 85 C fixture is its 25 C twin x its layer's kit
    # ratio, read independently of kit_res (tests/wire_temperature.py; met1:
    # (1 + 3.179e-3*55 + 3.094e-7*55^2)/(1 - 3.179e-3*5 + 3.094e-7*25) = 1.1948),
    # within wire_temperature.TOL (the 9 printed digits).  Each kit ratio is
    # > 1, so each resistor and each net's path R is more resistive hot: a
    # path's ratio is an R-weighted mean of its resistors', within theirs.
    (th, ch), (tl, cl) = sorted(((c["rc_temperature"], c["name"])
                                 for c in ro_spec.corners(SPEC)), reverse=True)
    assert th > tl
    res = wire_temperature.check_pair(_fixture(ch), _fixture(cl))
    assert not res.problems, wire_temperature.report(res)
    a, b = spef.read(_fixture(ch)), spef.read(_fixture(cl))
    for name in NETS:
        rows = [r for r in res.rows if r.net == name]
        assert rows and all(r.kit > 1 and r.ratio > 1 for r in rows), (name, rows)
        k = rcx.net_rc(a.net(name)).r_path / rcx.net_rc(b.net(name)).r_path
        lo, hi = min(r.kit for r in rows), max(r.kit for r in rows)
        assert 1 < lo * (1 - wire_temperature.TOL) <= k <= hi * (1 + wire_temperature.TOL), \
            (name, k, lo, hi)


# ---------------------------------------------------------------- OpenSTA
@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_each_fixture_without_warning(corner, merged, tmp_path):
    log = rcx.sta_read(_fixture(corner), merged[corner], tmp_path, SPEC)   # raises on a warning
    sec = log.split("agwire-annotation", 1)[1].split("agwire-net", 1)[0]
    assert "Found 0 partially unannotated drivers." in sec
    unannotated = set(re.findall(r"^ (\S+)$", sec, re.M))
    drivers = {f"{st.inst}/{st.cell.output}" for st in ro_spec.stages(SPEC)}
    assert not drivers & unannotated, drivers & unannotated
    sp = spef.read(_fixture(corner))
    for name in NETS:
        part = log.split(f"agwire-net {name}\n", 1)[1]
        m = re.search(r"Wire capacitance: ([0-9.]+)", part)
        # OpenSTA prints pF with 6 decimals: half a unit of the last digit
        assert float(m.group(1)) == pytest.approx(sp.net(name).total_cap * 1e12, abs=5e-7)


def test_opensta_check_has_teeth(merged, tmp_path):
    # the same read on a file naming a pin the ring lacks must fail
    sp = spef.read(_fixture(CORNERS[0]))
    net = sp.net("n0")
    for c in net.conns:
        c.name = c.name.replace("s1:A", "s1:B")
    net.caps = [(n.replace("s1:A", "s1:B"), v) for n, v in net.caps]
    net.res = [(a.replace("s1:A", "s1:B"), b.replace("s1:A", "s1:B"), r) for a, b, r in net.res]
    bad = tmp_path / "bad.spef"
    spef.write(sp, bad)
    with pytest.raises(sta.StaError):
        rcx.sta_read(bad, merged[CORNERS[0]], tmp_path / "run", SPEC)


# ---------------------------------------------------------------- Magic
@pytest.fixture(scope="module")
def magic_work(tmp_path_factory):
    """Where Magic's netlists are kept, for the test that garbles a copy."""
    return tmp_path_factory.mktemp("magic_cap")


@pytest.fixture(scope="module")
def magic(ro_layout, magic_work):
    return magic_cap.net_caps(ro_layout, SPEC, work=magic_work)


def _rcx_caps(lay) -> dict[str, float]:
    raw = rcx.raw(lay, RC[CORNERS[0]], NETS)
    return {n.name: n.total_cap for n in raw.spef.nets}


def _off(rcx_c: dict, magic: dict) -> dict[str, float]:
    """{net: OpenRCX / Magic wire capacitance - 1} outside the gate (its why
    gives the measured spread)."""
    return magic_cap.off(rcx_c, magic, NETS)


def test_magic_and_openrcx_capacitance_agree(ro_layout, magic, figures):
    got = _rcx_caps(ro_layout)
    figures["ro_caps"] = {n: (got[n], magic[n]) for n in NETS}
    for n in NETS:
        # the pins' own shapes are a small part (measured 1.1-2.1 fF of ~20)
        assert 0 < magic[n]["pins"] < 0.15 * magic[n]["total"], (n, magic[n])
    assert _off(got, magic) == {}, {n: (got[n], magic[n]["wire"]) for n in NETS}


def test_magic_check_has_teeth(ro_layout, magic):
    got = _rcx_caps(ro_layout)
    # one net's OpenRCX C doubled fails that net
    assert set(_off({**got, "n3": 2 * got["n3"]}, magic)) == {"n3"}
    # two nets swapped (n0 19.4 fF, n1 23.2 fF by OpenRCX) fail
    assert _off({**got, "n0": got["n1"], "n1": got["n0"]}, magic)


# The gate's inputs removed or garbled: each must fail, never compare fewer nets.
def test_magic_netlist_without_a_net_is_an_error(magic_work, tmp_path):
    ring = magic_work / "ring.spice"
    alone = {c: magic_work / f"{c}.spice" for _, v in magic_cap.pins_of(SPEC).items()
             for _, _, c in v}
    text = ring.read_text()
    # every capacitor on n3's node dropped from a copy of Magic's netlist
    cut = "".join(ln for ln in text.splitlines(keepends=True)
                  if not (ln.startswith("C") and " n3 " in f" {ln} "))
    assert cut != text
    bad = tmp_path / "ring.spice"
    bad.write_text(cut)
    with pytest.raises(magic_cap.MagicCapError, match=r"ring\.spice: no node n3"):
        magic_cap.caps_of(bad, alone, SPEC)
    # a cell's netlist gone
    gone = dict(alone)
    cell = sorted(gone)[0]
    gone[cell] = tmp_path / "none.spice"
    with pytest.raises(magic_cap.MagicCapError, match=r"none\.spice: no Magic netlist"):
        magic_cap.caps_of(ring, gone, SPEC)
    # a capacitor's value garbled
    first = next(ln for ln in text.splitlines() if ln.startswith("C"))
    bad.write_text(text.replace(first, " ".join(first.split()[:3] + ["1.2xF"]), 1))
    with pytest.raises(magic_cap.MagicCapError, match=r"ring\.spice: capacitance '1\.2xF'"):
        magic_cap.caps_of(bad, alone, SPEC)


def test_extractor_comparison_without_a_net_or_a_number_fails(ro_layout, magic):
    got = _rcx_caps(ro_layout)
    # OpenRCX's n3 missing: an error, not six nets compared
    with pytest.raises(magic_cap.MagicCapError, match="net n3: no capacitance from OpenRCX"):
        _off({n: c for n, c in got.items() if n != "n3"}, magic)
    # Magic's n5 missing
    with pytest.raises(magic_cap.MagicCapError, match="net n5: no capacitance from Magic"):
        _off(got, {n: v for n, v in magic.items() if n != "n5"})
    # a NaN (an undecided figure) on either side
    with pytest.raises(magic_cap.MagicCapError, match="net n0: .*not a positive number"):
        _off({**got, "n0": math.nan}, magic)
    with pytest.raises(magic_cap.MagicCapError, match="net n1: .*not a positive number"):
        _off(got, {**magic, "n1": {**magic["n1"], "wire": math.nan}})
    # and the gate itself never passes a NaN ratio
    assert not gates.RO_CAP_EXTRACTORS.passes(math.nan)
