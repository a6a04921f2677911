"""Reproducible and fast: the same command gives byte-identical
files on 1 or 2 workers; each cell's extraction is kept in a cache keyed by
what made it."""
from __future__ import annotations

import os
import subprocess
import sys

import pytest

import numpy as np

from agwire import arcs
from agwire.char import driver, netlist, tables
from agwire.liberty import left_out
from conftest import CASES, RAMP_LIB, REPO, TARGET, VALIDATION, left_out_record, lib_file

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"


@pytest.mark.parametrize("workers", [1])
def test_same_command_same_bytes(tmp_path, workers):
    """`agwire lib` on one cell at the validation corner (ramp edges: the run
    that also judges the cell against the kit, so nothing runs twice) on one
    worker writes the committed file and record, byte for byte.  The
    committed files were made on 4 workers; the fresh sample
    (tests/test_against_kit.py, test_liberty.py) runs on the machine's cores."""
    out = tmp_path / "lib"
    p = subprocess.run([sys.executable, "-m", "agwire", "lib", "--cell", CELL, "--corner",
                        VALIDATION, "--input", "ramp", "--out", str(out)], cwd=REPO,
                       capture_output=True, text=True,
                       env={**os.environ, "AGWIRE_WORKERS": str(workers)})
    assert p.returncode == 0, p.stderr[-1000:]
    assert lib_file(VALIDATION, CELL, out).read_bytes() == \
        lib_file(VALIDATION, CELL, RAMP_LIB).read_bytes()
    assert left_out.read(out / left_out.RECORD)[CELL] == \
        {VALIDATION: left_out_record(RAMP_LIB)[CELL][VALIDATION]}


def test_wire_json_is_the_same_twice():
    runs = [subprocess.run([sys.executable, "-m", "agwire", "wire", str(CASES / "stiff10.spef"),
                            "--rdrv", "964", "--json"], cwd=REPO, capture_output=True)
            for _ in range(2)]
    assert runs[0].returncode == 0 and runs[0].stdout == runs[1].stdout


def test_extraction_cache(kit, tmp_path, monkeypatch):
    """The second extraction of a cell comes from the cache (Magic is not run),
    the same text; a different layout is a different entry."""
    monkeypatch.setenv("AGWIRE_CACHE", str(tmp_path / "cache"))
    first = netlist.get(kit, CELL, "extracted")
    assert len(list((tmp_path / "cache").iterdir())) == 1

    def no_magic(*a, **k):
        raise AssertionError("Magic ran on a cache hit")
    monkeypatch.setattr(netlist, "_extract", no_magic)
    assert netlist.get(kit, CELL, "extracted") == first
    monkeypatch.undo()
    monkeypatch.setenv("AGWIRE_CACHE", str(tmp_path / "cache"))
    netlist.from_layout(kit, CASES / "lod_drawn.mag")
    assert len(list((tmp_path / "cache").iterdir())) == 2


def test_runners_give_the_same_numbers(kit, monkeypatch):
    """Both arcs of a two-input cell in one circuit: libngspice workers
    (chunks of 4 on 2 workers, of 3 on 1) and one ngspice -b (chunks of 4)
    measure the same numbers, bit for bit: the circuit is reset between
    chunks, so a chunk does not depend on what ran before it in its process."""
    cell = arcs.cell("lpflow_isobufsrc_1")
    drive = driver.make("ramp", kit, TARGET, tables.SLEWS)
    pts = tables.grid_points(tables.SLEWS[[0, 6, 10]], tables.loads(cell, TARGET)[[0, 10]])
    sub = netlist.get(kit, cell.name, "extracted")
    got = {}
    for runner, chunk, workers in (("shared", 4, 2), ("shared", 3, 1), ("batch", 4, 2)):
        monkeypatch.setattr(tables, "RUNNER", runner)
        monkeypatch.setattr(tables, "CHUNK", chunk)
        monkeypatch.setenv("AGWIRE_WORKERS", str(workers))
        jobs = [tables._Job(cell, arc, TARGET, "extracted", sub, pts, drive) for arc in cell.arcs]
        res = tables._run(kit, jobs, None, None)
        got[(runner, chunk)] = np.array([[getattr(r, k) for k in (
            "cell_rise", "cell_fall", "rise_transition", "fall_transition", "cap_rise",
            "cap_fall")] for r in res])
    first = got[("shared", 4)]
    assert np.all(np.isfinite(first)) and first.shape == (2, 6, len(pts))
    for k, v in got.items():
        assert np.array_equal(v, first), k


def test_extraction_order_does_not_reach_the_netlist(subckts):
    """Magic writes a cell's capacitors and resistors in the order of its hash
    tables, which differs between runs (seen: two extractions of isobufsrc_1
    with the same 25 capacitors in two orders), and ngspice's last digits
    follow element order, enough to move a 7th printed digit.  The netlist
    characterised is netlist.canonical's: every order of the same elements
    gives the same text, and canonical is its own fixed point."""
    rng = np.random.default_rng(20261217)
    for cell in (c for c in subckts if arcs.cell(c).short in ("lpflow_isobufsrc_1",
                                                               "lpflow_isobufsrc_8")):
        text = subckts[cell]
        assert netlist.canonical(text) == text
        lines = text.splitlines()
        for kind in "CR":
            at = [i for i, ln in enumerate(lines) if ln[:1] == kind]
            if kind == "C":
                assert len(at) > 10, cell          # a C-only or RC extraction has many
            shuffled = list(lines)
            for i, j in zip(at, rng.permutation(at)):
                name = lines[j].split(None, 1)
                shuffled[i] = f"{kind}{rng.integers(1000)} {name[1]}"
            assert netlist.canonical("\n".join(shuffled) + "\n") == text, (cell, kind)
        # transistors keep their order and text
        assert [ln for ln in lines if ln[:1] == "X"] == \
            [ln for ln in netlist.canonical(text).splitlines() if ln[:1] == "X"]
