"""SPEF read/write (incl. OpenSTA reading the project's output) and the
`wire` CLI; malformed SPEF gives a clear error naming the file."""
from __future__ import annotations

import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from agwire import decks, spef, sta
from agwire.wire.cli import KEYS, main

from conftest import CASES, REPO
STAGE = CASES / "stage_net.spef"


def test_reader_units_namemap_and_driver():
    sp = spef.read(STAGE)
    net = sp.net("n_stage")              # *1 through *NAME_MAP
    assert net.driver().name == "u0:Y"
    assert [c.name for c in net.sinks()] == ["u1:A", "u2:A", "u3:A"]
    # 1 FF / 1 KOHM units: 27.4 fF of wire, mcon 9.3 ohm written as 0.0093.
    # rel 1e-12 in these three: only decimal-to-binary rounding and one
    # unit multiplication separate the file's digits from the values.
    assert net.total_cap == pytest.approx(27.4e-15, rel=1e-12)
    assert ("u0:Y", "n_stage:1", pytest.approx(9.3, rel=1e-12)) in \
        [(a, b, r) for a, b, r in net.res]
    assert net.sinks()[0].load == pytest.approx(2.3e-15, rel=1e-12)
    # the input net: a *P port of direction I drives it
    assert sp.net("a").driver().name == "a"


def test_roundtrip_keeps_the_moments(tmp_path):
    sp = spef.read(STAGE)
    out = tmp_path / "rt.spef"
    spef.write(sp, out)
    m1 = sp.net("n_stage").tree(700.0).moments()
    m2 = spef.read(out).net("n_stage").tree(700.0).moments()
    for n in m1:
        # values are written with 9 significant digits: 1e-8 relative covers
        # that rounding accumulated over the few tens of elements of a path
        assert np.allclose(m1[n], m2[n], rtol=1e-8, atol=0)


def _sta_read(tmp_path, spef_path, lib):
    script = tmp_path / "read.tcl"
    script.write_text(decks.render_file(REPO / "sta" / "read_spef.tcl", lib=lib,
                                   verilog=CASES / "stage_net.v", top="stage",
                                   spef=spef_path, net="n_stage"))
    return sta.run(script, tmp_path)


def test_opensta_reads_our_spef_without_warning(tmp_path, merged):
    out = tmp_path / "w.spef"
    spef.write(spef.read(STAGE), out)
    log = _sta_read(tmp_path, out, merged["tt_085C_1v60"])   # raises on any warning or error line
    assert "Found 0 partially unannotated drivers." in log
    # OpenSTA sees the wire capacitance written: 27.4 fF (printed 6 digits, pF)
    assert "Wire capacitance: 0.027400" in log


def test_opensta_check_has_teeth(tmp_path, merged):
    # the same check on a SPEF naming a pin the design lacks must fail
    sp = spef.read(STAGE)
    net = sp.net("n_stage")
    net.conns[1].name = "u9:A"
    net.res = [(a.replace("u1:A", "u9:A"), b.replace("u1:A", "u9:A"), r) for a, b, r in net.res]
    out = tmp_path / "w.spef"
    spef.write(sp, out)
    with pytest.raises(sta.StaError):
        _sta_read(tmp_path, out, merged["tt_085C_1v60"])


def test_coupling_caps_grounded_or_rejected():
    sp = spef.read(CASES / "coupled.spef")
    n1 = sp.net("n1")
    # rel 1e-12 below: decimal-to-binary rounding and one unit product only
    assert n1.couplings == [("n1:1", "n2:1", pytest.approx(1e-15, rel=1e-12))]
    # grounded: node n1:1 carries its 2 fF plus the 1 fF coupling
    assert n1.tree().cap("n1:1") == pytest.approx(3e-15, rel=1e-12)
    with pytest.raises(spef.SpefError, match=r"coupled\.spef:\d+: .*coupling capacitor"):
        spef.read(CASES / "coupled.spef", coupling="reject")


BAD = {
    "bad_no_cunit.spef": r"bad_no_cunit\.spef:\d+: header has no \*C_UNIT",
    "bad_value.spef":
        r"bad_value\.spef:\d+: expected a number for \*RES entry 2 value, found '1\.2\.3'",
    "bad_namemap.spef": r"bad_namemap\.spef:\d+: name map index \*9 is not defined",
    "bad_no_end.spef":
        r"bad_no_end\.spef:\d+: net 'n1': expected \*CONN/\*CAP/\*RES or \*END, found '\*D_NET'",
    "bad_loop.spef": r"bad_loop\.spef:\d+: net 'n1': resistor \d+ .* closes a loop",
    "bad_floating.spef": r"bad_floating\.spef:\d+: net 'n1': nodes not connected .*n1:7",
    "bad_no_driver.spef": r"bad_no_driver\.spef:\d+: net 'n1' has no driver",
    "bad_rnet.spef": r"bad_rnet\.spef:\d+: \*R_NET is not supported",
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_malformed_spef_names_file_and_fault(name, capsys):
    path = CASES / name
    # the CLI: non-zero exit, nothing on stdout, the file and fault on stderr
    rc = main([str(path), "--json"])
    cap = capsys.readouterr()
    assert rc != 0 and cap.out == ""
    assert str(path) in cap.err
    assert re.search(BAD[name], cap.err), cap.err


def test_cli_json_stage_net():
    proc = subprocess.run([sys.executable, "-m", "agwire", "wire", str(STAGE), "--rdrv", "500",
                           "--ramp", "40e-12", "--json"], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    rows = json.loads(proc.stdout)
    assert [(r["net"], r["pin"]) for r in rows] == \
        [("n_stage", "u1:A"), ("n_stage", "u2:A"), ("n_stage", "u3:A"), ("a", "u0:A")]
    for r in rows:
        assert tuple(r) == KEYS
        assert r["m0"] == 1.0 and r["elmore"] == -r["m1"]
        # a ramp's crossing is measured from the start of the edge: t >= a*tt
        assert 0.1 * 40e-12 < r["t10"] < r["t50"] < r["t90"]
        assert r["fallback"] == "none" and r["pade_stable"] is True


def test_cli_reports_fallbacks_stiff():
    proc = subprocess.run([sys.executable, "-m", "agwire", "wire", str(CASES / "stiff10.spef"),
                           "--json"], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    rows = {r["pin"]: r for r in json.loads(proc.stdout)}
    assert rows["l1:A"]["fallback"].startswith("t10:k1_nonpositive->single_pole")
    assert rows["l1:A"]["p1"] is not None          # the model exists, it was not used
    assert rows["l10:A"]["fallback"] == "none"


def test_cli_bad_arguments(capsys):
    assert main([str(STAGE), "--rdrv", "-5"]) != 0
    assert main([str(CASES / "no_such.spef")]) != 0
    cap = capsys.readouterr()
    assert cap.out == "" and "no_such.spef" in cap.err
