"""OpenSTA reads what the project writes -- Liberty, SPEF, SDF -- with no
warning and no error.

Why zero: OpenSTA reports a Liberty attribute, SPEF node or SDF entry it
cannot use as a warning and carries on without it (a default value, an
unannotated net), so a run with warnings times a different circuit from the
one the project wrote.  agwire.sta.run raises on any line holding "warning" or
"error" (any case), on a non-zero exit, and when the script does not reach
its last line.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from agwire import arcs, chain, liberty, sta
from agwire.decks import render_file

from conftest import CASES, LIB, RAMP_LIB, REPO, TARGET


def _read(tmp: Path, name: str, commands: list[str]) -> str:
    tmp.mkdir(parents=True, exist_ok=True)
    script = tmp / f"{name}.tcl"
    script.write_text(render_file(REPO / "sta" / "read.tcl", commands="\n".join(commands)))
    return sta.run(script, tmp)


def test_every_liberty_reads_without_warning(tmp_path, fresh_sample, merged, merged_ramp):
    files = sorted(fresh_sample.glob("*/*.lib"))                  # fresh per-cell files
    files += sorted(LIB.glob("tt_*/*.lib"))                       # committed, driver waveform
    files += sorted(RAMP_LIB.glob("tt_*/*.lib"))                  # committed, linear ramp
    files += sorted(LIB.glob("sky130_fd_sc_hd__*.lib"))           # from `make lib`, if made
    files += list(merged.values()) + list(merged_ramp.values())
    assert len(files) >= 2 + 24 + 4
    failed = []
    for i, f in enumerate(files):
        try:
            _read(tmp_path / f"lib{i}", "read", [f"read_liberty {f}"])
        except sta.StaError as e:
            failed.append(f"{f}: {e}")
    assert not failed, "\n".join(failed)


# SPEF files in tests/cases that are not designs: the wire engine's RC trees
# (no cells to link) and malformed files that the SPEF reader must refuse
# (tests/test_wire_spef.py).  Every other SPEF there is a design case.
NOT_DESIGNS = ("coupled.spef", "stiff10.spef")


def _spef_cases() -> list[tuple[Path, Path]]:
    """Every design SPEF in tests/cases with its netlist (same stem, .v).  A
    design case whose netlist is missing is an error, not a case dropped."""
    spefs = [s for s in sorted(CASES.glob("*.spef"))
             if s.name not in NOT_DESIGNS and not s.name.startswith("bad_")]
    missing = [str(s.with_suffix(".v")) for s in spefs if not s.with_suffix(".v").is_file()]
    assert not missing, f"design SPEF cases without their netlist: {missing}"
    return [(s, s.with_suffix(".v")) for s in spefs]


def test_listed_non_design_spefs_exist():
    # the list stays true: a non-design that is gone from tests/cases is named
    gone = [n for n in NOT_DESIGNS if not (CASES / n).is_file()]
    assert not gone, f"listed in NOT_DESIGNS but not in tests/cases: {gone}"


def test_every_spef_with_a_netlist_reads_without_warning(tmp_path, merged):
    cases = _spef_cases()
    assert (chain.SPEF, chain.VERILOG) in cases
    libs = list(merged.values())[:1]
    failed = []
    for spef, v in cases:
        top = re.search(r'^\*DESIGN\s+"([^"]+)"', spef.read_text(), re.M).group(1)
        try:
            log = _read(tmp_path / spef.stem, "read",
                        [f"read_liberty {f}" for f in libs]
                        + [f"read_verilog {v}", f"link_design {top}", f"read_spef {spef}",
                           "report_parasitic_annotation -report_unannotated"])
        except sta.StaError as e:
            failed.append(f"{spef}: {e}")
            continue
        # a net the SPEF names but only partly covers would be timed half-lumped
        if "Found 0 partially unannotated drivers." not in log:
            failed.append(f"{spef}: partially annotated drivers:\n{log}")
    assert not failed, "\n".join(failed)


def test_chain_spef_annotates_every_stage_net(tmp_path, merged):
    lib = merged[chain.CORNER]
    log = _read(tmp_path, "ann", [f"read_liberty {lib}", f"read_verilog {chain.VERILOG}",
                                  f"link_design {chain.TOP}", f"read_spef {chain.SPEF}",
                                  "report_parasitic_annotation -report_unannotated"])
    # Only the input port drives a net without parasitics (`in`, by design).
    assert "Found 1 unannotated drivers.\n in\n" in log, log
    assert "Found 0 partially unannotated drivers." in log, log


def test_sdf_written_reads_back_in_a_fresh_sta(tmp_path, merged):
    lib = merged[chain.CORNER]
    sdf = tmp_path / "chain3.sdf"
    # both runs with the chain's delay calculator (chain.DELAY_CALC): the SDF
    # holds what it computed from the SPEF, cell and wire delays
    first = chain.sta_paths(lib, tmp_path / "write", sdf_out=sdf)
    assert sdf.is_file() and "(DELAYFILE" in sdf.read_text()
    again = chain.sta_paths_sdf(lib, sdf, tmp_path / "read")
    for k in ("rise", "fall"):
        for pin in chain.PATH:
            # Both reports print 5 decimals of ns and the SDF holds 6: the
            # arrivals may differ by one in the last printed digit, no more
            # (compared as integer counts of 1e-5 ns).
            a, b = (round(e[k].arrival[pin] * 1e14) for e in (first, again))
            assert abs(a - b) <= 1, (k, pin, a, b)


def test_a_warning_fails_the_run_and_names_the_file(tmp_path, merged):
    lib = merged[chain.CORNER]
    bad = tmp_path / "bad.spef"
    # A pin that is not in the design: OpenSTA warns and drops it.
    bad.write_text(chain.SPEF.read_text().replace("X2:A", "X9:A"))
    with pytest.raises(sta.StaError) as e:
        _read(tmp_path, "bad", [f"read_liberty {lib}", f"read_verilog {chain.VERILOG}",
                                f"link_design {chain.TOP}", f"read_spef {bad}"])
    assert str(bad) in str(e.value)


def test_a_script_that_stops_early_fails(tmp_path):
    script = tmp_path / "stop.tcl"
    script.write_text("puts hello\nexit\n")
    with pytest.raises(sta.StaError, match="did not reach its end"):
        sta.run(script, tmp_path)


# -- arcs in the kit's form: unconditional --------------------------------------
# Each pin pair of our cells has one sensitising side state, so each arc is
# unconditional, as the kit writes it (a `when` there breaks a user's override
# of the kit's library: tests/test_flow.py).  These tests time every arc of
# tests/cases/lpflow6.v (one instance per cell, every pin on a port
# <instance>_<pin>) with sta/arcs.tcl at TARGET, with the side input unknown,
# at the state the arc was simulated at, and against it.

ARC_DESIGN = CASES / "lpflow6.v"
ARC_TOP = "lpflow6"
INSTANCE = {
    "sky130_fd_sc_hd__lpflow_inputiso0p_1": "iso0p",
    "sky130_fd_sc_hd__lpflow_inputiso1p_1": "iso1p",
    "sky130_fd_sc_hd__lpflow_isobufsrc_1": "src1",
    "sky130_fd_sc_hd__lpflow_isobufsrc_8": "src8",
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_4": "clkbuf",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_2": "clkinv",
}
# Input slew and output load of every report: inside every cell's grid and on
# no grid line (slews 0.13 / 0.275 ns either side; checked below for loads),
# so the delay check exercises the bilinear interpolation.
SLEW_NS, LOAD_PF = 0.2, 0.007
# Reports print 5 decimals of ns: a printed delay is within half a unit of the
# last digit of OpenSTA's value; 1e-7 ns more covers its float32 tables.
PRINT_NS = 0.5e-5 + 1e-7
EDGES = ("rise", "fall")


@dataclass(frozen=True)
class ArcCase:
    cell: str
    inst: str
    related: str
    pin: str
    view: liberty.ArcTables

    @property
    def marker(self) -> str:
        return f"{self.inst}.{self.related}"

    @property
    def side(self) -> tuple[str, int] | None:
        """(side pin, value) the arc was simulated at, e.g. (SLEEP, 0)."""
        side = arcs.CELLS[self.cell].arc(self.related).side
        return side[0] if side else None

    def port(self, pin: str) -> str:
        return f"{self.inst}_{pin}"


@pytest.fixture(scope="module")
def arc_cases(merged) -> list[ArcCase]:
    """Every arc of the merged TARGET library, as OpenSTA's reader sees it."""
    lib = merged[TARGET]
    text = lib.read_text()
    out = []
    for cell, inst in INSTANCE.items():
        view = liberty.read_cell(lib, cell)
        model = arcs.CELLS[cell]
        # one arc per input of the cell as modelled, conditioned when it has a
        # side input; counted in the text too, since the reader keys arcs by
        # (related, pin) and would hide a second, default arc
        assert sorted(view.arcs) == sorted((a.related, a.pin) for a in model.arcs), \
            (cell, sorted(view.arcs))
        block = text[text.index(f'cell ("{cell}")'):]
        end = block.find("\n  cell (")
        block = block if end < 0 else block[:end]
        assert block.count("timing ()") == len(model.arcs), cell
        assert all(t.when is None and t.sdf_cond is None for t in view.arcs.values()), cell
        out += [ArcCase(cell, inst, r, p, t) for (r, p), t in view.arcs.items()]
    assert len(out) == 10                      # 4 cells x 2 arcs + 2 cells x 1 arc
    for c in out:
        for name, (slews, loads, _) in c.view.tables.items():
            assert np.min(np.abs(slews - SLEW_NS * 1e-9)) > 1e-14, (c.cell, name)
            assert np.min(np.abs(loads - LOAD_PF * 1e-12)) > 1e-16, (c.cell, name)
    return out


def _entries(cases: list[ArcCase], mode: str) -> str:
    """The arc list of sta/arcs.tcl.  mode: "unknown" (no case analysis),
    "when" (side input at the state the arc was simulated at), "against" (the other value)."""
    out = []
    for c in cases:
        side, value = "-", "-"
        if mode != "unknown" and c.side:
            side, value = c.port(c.side[0]), c.side[1] if mode == "when" else 1 - c.side[1]
        out.append(f"{c.marker} {c.port(c.related)} {c.port(c.pin)} {side} {value}")
    return " ".join(out)


def _arc_run(tmp: Path, lib: Path, entries: str, write: str = "") -> str:
    tmp.mkdir(parents=True, exist_ok=True)
    script = tmp / "arcs.tcl"
    script.write_text(render_file(REPO / "sta" / "arcs.tcl", liberty=lib, verilog=ARC_DESIGN,
                                  top=ARC_TOP, slew_ns=SLEW_NS, load_pf=LOAD_PF,
                                  arcs=entries, write=write))
    return sta.run(script, tmp)


def _section(log: str, marker: str) -> str:
    """What OpenSTA printed after `puts <marker>`, up to the next marker."""
    lines = log.splitlines()
    assert marker in lines, f"no section {marker!r}"
    i = lines.index(marker)
    j = next((k for k in range(i + 1, len(lines)) if lines[k].startswith("agwire-")), len(lines))
    return "\n".join(lines[i + 1:j])


def _cell_row(c: ArcCase, log: str, rf: str) -> sta.PathRow:
    """The one row of the report for `rf` at the arc's output pin, after
    checking the path starts at the arc's input port with that edge."""
    rows = sta.path_rows(_section(log, f"agwire-{c.marker}-{rf}"))
    start = [r for r in rows if r.pin == c.port(c.related)]
    cell = [r for r in rows if r.pin == f"{c.inst}/{c.pin}"]
    assert len(start) == 1 and start[0].rising == (rf == "rise"), (c.marker, rf, rows)
    assert len(cell) == 1, (c.marker, rf, rows)
    return cell[0]


def _table_delay_ns(c: ArcCase, out_rising: bool) -> float:
    table = c.view.tables["cell_rise" if out_rising else "cell_fall"]
    return liberty.lookup(table, SLEW_NS * 1e-9, LOAD_PF * 1e-12) * 1e9


@pytest.fixture(scope="module")
def arc_logs(arc_cases, merged, tmp_path_factory) -> dict[str, str]:
    """{mode: OpenSTA log}; the "unknown" run also writes lpflow6.sdf."""
    tmp = tmp_path_factory.mktemp("arcs")
    lib = merged[TARGET]
    return {m: _arc_run(tmp / m, lib, _entries(arc_cases, m),
                        f"write_sdf -digits 6 {tmp / 'lpflow6.sdf'}" if m == "unknown" else "")
            for m in ("unknown", "when", "against")} | {"sdf": str(tmp / "lpflow6.sdf")}


def test_every_arc_is_timed_with_the_side_input_unknown(arc_cases, arc_logs):
    """With no case analysis OpenSTA times every arc, both input edges, with
    the output edge the arc's sense gives and the cell delay the Liberty table
    gives at the script's slew and load."""
    log = arc_logs["unknown"]
    bad, n = [], 0
    for c in arc_cases:
        for rf in EDGES:
            row = _cell_row(c, log, rf)
            n += 1
            out_rising = (rf == "rise") != (c.view.timing_sense == "negative_unate")
            want = _table_delay_ns(c, out_rising)
            if row.rising != out_rising or abs(row.delay - want) > PRINT_NS:
                bad.append(f"{c.marker} {rf}: {'^' if row.rising else 'v'} {row.delay} ns, "
                           f"table {want:.6f} ns")
    assert n == 20 and not bad, "\n".join(bad)


def test_case_analysis_at_the_simulated_state_keeps_every_arc_and_its_delay(arc_cases, arc_logs):
    """Side input set to the state the arc was simulated at: the arc is still
    timed, with the delay printed without case analysis (same table, same
    slew and load), and OpenSTA lists the arc as enabled -- only the arc from
    the now constant side input is disabled."""
    bad = []
    for c in arc_cases:
        if c.side is None:
            continue
        for rf in EDGES:
            a, b = (_cell_row(c, arc_logs[m], rf) for m in ("unknown", "when"))
            if (a.rising, a.delay) != (b.rising, b.delay):
                bad.append(f"{c.marker} {rf}: {a} without case analysis, {b} with")
        disabled = _section(arc_logs["when"], f"agwire-{c.marker}-disabled").splitlines()
        if any(ln.startswith(f"{c.inst} {c.related} {c.pin} ") for ln in disabled):
            bad.append(f"{c.marker}: disabled at its own state: {disabled}")
        other = f"{c.inst} {c.side[0]} {c.pin} constant"
        if not any(ln.startswith(other) for ln in disabled):
            bad.append(f"{c.marker}: the side input's arc is not disabled: {disabled}")
    assert not bad, "\n".join(bad)


def test_case_analysis_against_the_simulated_state_removes_the_path(arc_cases, arc_logs):
    """Side input at the other value: the side input controls the output,
    which is constant, so OpenSTA finds no path for either edge and lists
    the output as constant, e.g. `src1/X src1_X constant X=0`."""
    bad = []
    for c in arc_cases:
        if c.side is None:
            continue
        for rf in EDGES:
            text = _section(arc_logs["against"], f"agwire-{c.marker}-{rf}")
            if text.strip() != "No paths found.":
                bad.append(f"{c.marker} {rf}: path kept against its state:\n{text}")
        disabled = _section(arc_logs["against"], f"agwire-{c.marker}-disabled").splitlines()
        out_line = re.compile(rf"{c.inst}/{c.pin} {c.port(c.pin)} constant {c.pin}=[01] ")
        if not any(out_line.match(ln) for ln in disabled):
            bad.append(f"{c.marker}: disabled edges {disabled}")
    assert not bad, "\n".join(bad)


def test_written_sdf_has_a_bare_iopath_per_arc_and_reads_back(arc_cases, arc_logs, tmp_path,
                                                             merged):
    """OpenSTA's write_sdf gives every arc a bare IOPATH, as the kit's
    Verilog models' specify paths are (no COND),
        (IOPATH A X (<rise>::<rise>) (<fall>::<fall>))
    with the delays it reported (output rise first).  A fresh OpenSTA reads
    the file back: all 10 cell arcs annotated, no warning."""
    sdf = Path(arc_logs["sdf"]).read_text()
    bad = []
    for c in arc_cases:
        block = re.search(rf"\(INSTANCE {c.inst}\)(.*?)\n \)", sdf, re.S)
        assert block, f"no CELL for {c.inst} in\n{sdf}"
        # (rise::rise) (fall::fall): min and max of one corner, the same value
        iop = rf"\(IOPATH {c.related} {c.pin} \(([0-9.]+)::\1\) \(([0-9.]+)::\2\)\)"
        cond = rf"\(COND {re.escape(c.view.sdf_cond)}\s+{iop}\)" if c.view.sdf_cond else iop
        m = re.search(cond, block.group(1))
        if not m or (c.view.sdf_cond is None and "COND" in block.group(1)):
            bad.append(f"{c.marker}: {block.group(1)}")
            continue
        # the written delays are the reported ones: output rise, then fall
        rep = {_cell_row(c, arc_logs["unknown"], rf).rising: _cell_row(c, arc_logs["unknown"], rf)
               for rf in EDGES}
        for rising, got in ((True, float(m.group(1))), (False, float(m.group(2)))):
            if abs(got - rep[rising].delay) > PRINT_NS + 0.5e-6:   # 6 decimals in the SDF
                bad.append(f"{c.marker}: SDF {got} vs report {rep[rising].delay}")
    assert not bad, "\n".join(bad)

    log = _read(tmp_path, "sdf", [f"read_liberty {merged[TARGET]}", f"read_verilog {ARC_DESIGN}",
                                  f"link_design {ARC_TOP}", f"read_sdf {arc_logs['sdf']}",
                                  "report_annotated_delay -cell -report_unannotated"])
    assert re.search(r"^cell arcs\s+10\s+10\s+0\s*$", log, re.M), log
