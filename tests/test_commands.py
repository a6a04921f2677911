"""Every command the README names fails as `python -m agwire` does: one line
on stderr naming the file and the fault (or the corner and the envelope),
exit 2, no traceback, nothing written, and no simulation where the input can
be refused first.

The garbled library is tests/fixtures/c-r1-garbled-lib/: the committed
clkinvkapwr_2 file at tt_085C_1v60 with one line of garbage added (the
shared case c-r1-garbled-lib); a library folder is that file beside the
other five committed files.
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CELLS, REPO, TARGET, lib_file

FIXTURE = REPO / "tests" / "fixtures" / "c-r1-garbled-lib" / TARGET
GARBLED_CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
GARBAGE = "this line is garbage ;;"


@pytest.fixture(scope="module")
def garbled(tmp_path_factory) -> Path:
    """A library folder laid out as `make lib` writes it, one file garbled."""
    d = tmp_path_factory.mktemp("garbled")
    (d / TARGET).mkdir()
    for c in CELLS:
        shutil.copyfile(lib_file(TARGET, c), d / TARGET / f"{c}.lib")
    shutil.copyfile(FIXTURE / f"{GARBLED_CELL}.lib", d / TARGET / f"{GARBLED_CELL}.lib")
    return d


def test_the_fixture_is_a_library_and_one_line(tmp_path):
    """The case stands: the fixture (a file `make lib` wrote at the case's
    commit) is a whole Liberty file but for the one garbage line, after its
    first combinational timing_type: without it, it reads."""
    from agwire import liberty
    bad = (FIXTURE / f"{GARBLED_CELL}.lib").read_text().splitlines()
    k = next(i for i, ln in enumerate(bad) if ln.strip() == "timing_type : combinational;")
    assert bad[k + 1].strip() == GARBAGE and sum(ln.strip() == GARBAGE for ln in bad) == 1
    whole = tmp_path / f"{GARBLED_CELL}.lib"
    whole.write_text("\n".join(bad[:k + 1] + bad[k + 2:]) + "\n")
    assert liberty.read_cell(whole, GARBLED_CELL).arcs
    # the parser names the line the garbage follows (line k + 1, 1-based)
    with pytest.raises(liberty.LibertyError, match=f"line {k + 1},"):
        liberty.read_cell(FIXTURE / f"{GARBLED_CELL}.lib", GARBLED_CELL)


def _digest(root: Path) -> dict:
    return {p: hashlib.sha256(p.read_bytes()).hexdigest()
            for p in sorted(root.rglob("*")) if p.is_file()}


def _case(garbled: Path, tmp: Path) -> dict:
    """{id: (module, args, what the line must say)}; OUT is tmp/out."""
    bad_lib = garbled / TARGET / f"{GARBLED_CELL}.lib"
    line = rf"{re.escape(str(bad_lib))}.*line 162"
    empty = tmp / "empty_build"
    empty.mkdir(exist_ok=True)
    afile = tmp / "a_file"
    afile.write_text("not a folder\n")
    record = tmp / "left_out.json"
    record.write_text("{ garbage\n")
    out = str(tmp / "out")
    return {
        "corners-nokit": ("agwire", ["--kit", "nokit", "corners"], "nokit"),
        "netlist-unknown": ("agwire", ["netlist", "nand9_1"], "nand9_1 is not modelled"),
        "netlist-bad-flag": ("agwire", ["netlist", GARBLED_CELL, "--extraction", "zz"],
                             "invalid choice"),
        "lib-corner": ("agwire", ["lib", "--corner", "tt_085C_9v60", "--out", out],
                       "outside the kit's envelope"),
        "lib-bad-flag": ("agwire", ["lib", "--input", "square", "--out", out], "invalid choice"),
        "lib-no-kit-models": ("agwire", ["lib", "--corner", "sf_085C_1v60", "--out", out],
                              "sf_085C_1v60: the kit ships no sf corner"),
        "wire-missing": ("agwire", ["wire", str(tmp / "none.spef"), "--json"], "none.spef"),
        "ro-corner": ("agwire", ["ro", "--corner", "tt_150C_1v60"], "temperature -40-100 C"),
        "chain-garbled": ("agwire.chain", [str(bad_lib)], line),
        "chain-missing": ("agwire.chain", [str(tmp / "none.lib")], "none.lib"),
        "limits-corner": ("agwire.char.limits", ["--corner", "tt_085C_9v60"], "supply 1.28-1.95 V"),
        "limits-malformed": ("agwire.char.limits", ["--corner", "xx_085C_1v60"], "not of the form"),
        "datasheet-garbled": ("agwire.liberty.datasheet", [str(garbled), out], line),
        "datasheet-missing": ("agwire.liberty.datasheet", [str(tmp / "nolib"), out], "nolib"),
        "flow-usage": ("agwire.ro.flow", [out, "extra"], "usage"),
        "design-not-a-folder": ("agwire.ro.design", [str(afile)], "a_file"),
        "rcx-usage": ("agwire.ro.rcx", [], "usage"),
        "rcx-no-database": ("agwire.ro.rcx", [out, str(empty)], "no routed database"),
        "signoff-empty": ("agwire.ro.signoff", [str(empty)], "empty_build"),
        "left-out-garbled": ("agwire.liberty.left_out", [str(record)], "left_out.json"),
        "bench-corner": ("agwire.char.bench", ["--only", "after", "--corner", "tt_085C_9v60"],
                         "outside the kit's envelope"),
        "wire-bench-flag": ("agwire.wire.bench", ["--sizes", "many"], "invalid int"),
        "wire-report-usage": ("agwire.wire.report", [out, "extra"], "usage"),
        "driver-report-flag": ("agwire.driver_report", ["--bogus"], "unrecognized"),
        "lod-effect-usage": ("agwire.char.lod_effect", [out, "extra"], "usage"),
        "pin-power-flag": ("agwire.char.pin_power_study", ["--bogus"], "unrecognized"),
    }


CASES = ["corners-nokit", "netlist-unknown", "netlist-bad-flag", "lib-corner", "lib-bad-flag",
         "lib-no-kit-models",
         "wire-missing", "ro-corner", "chain-garbled", "chain-missing", "limits-corner",
         "limits-malformed", "datasheet-garbled", "datasheet-missing", "flow-usage",
         "design-not-a-folder", "rcx-usage", "rcx-no-database", "signoff-empty",
         "left-out-garbled", "bench-corner", "wire-bench-flag", "wire-report-usage",
         "driver-report-flag", "lod-effect-usage", "pin-power-flag"]


@pytest.mark.parametrize("case", CASES)
def test_a_command_fails_in_one_line(garbled, ngspice_stub, tmp_path, case):
    module, args, what = _case(garbled, tmp_path)[case]
    s, mark = ngspice_stub
    mark.unlink(missing_ok=True)
    before = _digest(REPO / "reports")
    p = subprocess.run([sys.executable, "-m", module, *args], cwd=REPO, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL,
                       env={**os.environ, "AGWIRE_NGSPICE": str(s)})
    err = p.stderr.strip()
    assert p.returncode == 2, (p.returncode, p.stderr[-2000:])
    assert "Traceback" not in p.stderr and len(err.splitlines()) == 1, err
    assert re.search(what, err), err
    assert not mark.exists(), "ngspice was started"
    assert not (tmp_path / "out").exists(), "output written"
    assert _digest(REPO / "reports") == before, "a report was rewritten"


def test_every_command_of_the_readme_is_tried(garbled, tmp_path):
    """Each `python -m` module the README names (and `make ro`'s) has a case
    above: a command added to the README without one fails here."""
    cases = _case(garbled, tmp_path)
    assert sorted(cases) == sorted(CASES)
    text = (REPO / "README.md").read_text()
    named = set(re.findall(r"python -m (agwire(?:\.[a-z_.]*[a-z_])?)", text))
    named.add("agwire.ro.flow")           # make ro
    tried = {m for m, _, _ in cases.values()}
    assert named <= tried, sorted(named - tried)


def test_many_files_are_written_whole_or_not_at_all(tmp_path):
    """files.write_texts (the datasheets, the ring's design files): a file
    that cannot be written leaves none of the others, and the old ones as
    they were."""
    from agwire import files
    old = tmp_path / "a.md"
    old.write_text("old\n")
    blocker = tmp_path / "b"
    blocker.write_text("a file where a folder must be\n")
    with pytest.raises(OSError):
        files.write_texts({old: "new\n", tmp_path / "c.md": "c\n", blocker / "d.md": "d\n"})
    assert old.read_text() == "old\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["a.md", "b"]
    files.write_texts({old: "new\n", tmp_path / "c.md": "c\n"})
    assert old.read_text() == "new\n" and (tmp_path / "c.md").read_text() == "c\n"
