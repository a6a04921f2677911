"""Session fixtures: one characterisation per (corner, netlist) for all tests.

Everything is simulated afresh into a temporary folder; nothing is read from a
previous run.  The committed samples in lib/ are compared with these fresh
files (test_liberty.py), so a stale sample fails.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from agwire import arcs, liberty, netlist, tables
from agwire.kit import Kit

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
TARGET = "tt_085C_1v60"
VALIDATION = "tt_025C_1v80"
CORNERS = (TARGET, VALIDATION)
REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
HELD_OUT_SEED = 20261216
HELD_OUT_N = 6


@pytest.fixture(scope="session")
def kit() -> Kit:
    return Kit("sky130A")


def _write(kit, out: Path, corner: str, grid, cap) -> Path:
    return liberty.write(out / corner / f"{CELL}.lib", arcs.cell(CELL), kit, corner,
                         grid, cap, tables.SLEWS, tables.LOADS)


@pytest.fixture(scope="session")
def lib_dir(kit, tmp_path_factory) -> Path:
    """Fresh Liberty files laid out as `make lib` lays them out."""
    out = tmp_path_factory.mktemp("lib")
    for corner in CORNERS:
        grid, cap = tables.characterise(kit, CELL, corner, "extracted")
        f = _write(kit, out, corner, grid, cap)
        liberty.merge([f], f"sky130_fd_sc_hd__{corner}", out / f"sky130_fd_sc_hd__{corner}.lib")
    return out


@pytest.fixture(scope="session")
def merged(lib_dir) -> dict[str, Path]:
    """{corner: merged library}, as `make lib` writes it."""
    return {c: lib_dir / f"sky130_fd_sc_hd__{c}.lib" for c in CORNERS}


@pytest.fixture(scope="session")
def plain_lib(kit, tmp_path_factory) -> Path:
    """The kit's plain netlist at the validation corner."""
    grid, cap = tables.characterise(kit, CELL, VALIDATION, "plain")
    return _write(kit, tmp_path_factory.mktemp("plain"), VALIDATION, grid, cap)


def double_nfet_length(subckt: str) -> str:
    """Planted fault: the cell's nfet (drawn as two fingers) at twice its length."""
    out, n = [], 0
    for ln in subckt.splitlines():
        if re.match(r"X\S*\s.*\bsky130_fd_pr__nfet_01v8\b", ln):
            ln, k = re.subn(r"\bl=([0-9.]+)", lambda m: f"l={2 * float(m.group(1)):g}", ln)
            n += k
        out.append(ln)
    assert n >= 1, "no nfet found to plant the fault in"
    return "\n".join(out) + "\n"


@pytest.fixture(scope="session")
def nfet_fault_lib(kit, tmp_path_factory) -> Path:
    sub = double_nfet_length(netlist.extracted(kit, CELL))
    grid, cap = tables.characterise(kit, CELL, VALIDATION, "extracted", subckt=sub)
    return _write(kit, tmp_path_factory.mktemp("nfet_fault"), VALIDATION, grid, cap)


def held_out_points() -> list[tables.Point]:
    """Log-uniform points inside the grid, none on a grid line (fixed seed)."""
    rng = np.random.default_rng(HELD_OUT_SEED)
    pts = []
    while len(pts) < HELD_OUT_N:
        s = float(np.exp(rng.uniform(*np.log(tables.SLEWS[[0, -1]]))))
        c = float(np.exp(rng.uniform(*np.log(tables.LOADS[[0, -1]]))))
        near = (np.min(np.abs(np.log(tables.SLEWS / s))) < 0.1
                or np.min(np.abs(np.log(tables.LOADS / c))) < 0.1)
        if not near:
            pts.append(tables.Point(s, c))
    return pts


@pytest.fixture(scope="session")
def held_out(kit):
    """Direct ngspice runs at the held-out points, per corner."""
    pts = held_out_points()
    return {c: tables.simulate(kit, CELL, c, "extracted", pts) for c in CORNERS}


_FIGURES: dict = {}


@pytest.fixture(scope="session")
def figures() -> dict:
    """Measured figures, for reports/spine.md (written when AGWIRE_REPORT is set)."""
    return _FIGURES


def pytest_sessionfinish(session, exitstatus):
    import os
    out = os.environ.get("AGWIRE_REPORT")
    if out and _FIGURES:
        from agwire import report
        report.spine(_FIGURES, Path(out))
