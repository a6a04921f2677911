"""OpenSTA reads what the project writes -- Liberty, SPEF, SDF -- with no
warning and no error.

Why zero: OpenSTA reports a Liberty attribute, SPEF node or SDF entry it
cannot use as a warning and carries on without it (a default value, an
unannotated net), so a run with warnings times a different circuit from the
one we wrote.  agwire.sta.run raises on any line holding "warning" or
"error" (any case), on a non-zero exit, and when the script does not reach
its last line.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from agwire import chain, sta
from agwire.decks import render_file

from conftest import CASES, REPO


def _read(tmp: Path, name: str, commands: list[str]) -> str:
    tmp.mkdir(parents=True, exist_ok=True)
    script = tmp / f"{name}.tcl"
    script.write_text(render_file(REPO / "sta" / "read.tcl", commands="\n".join(commands)))
    return sta.run(script, tmp)


def test_every_liberty_reads_without_warning(tmp_path, lib_dir, merged):
    files = sorted(lib_dir.glob("*/*.lib"))                       # fresh per-cell files
    files += sorted((REPO / "lib").glob("*/*.lib"))               # committed samples
    files += sorted((REPO / "lib").glob("sky130_fd_sc_hd__*.lib"))  # from `make lib`, if made
    files += list(merged.values())
    failed = []
    for i, f in enumerate(files):
        try:
            _read(tmp_path / f"lib{i}", "read", [f"read_liberty {f}"])
        except sta.StaError as e:
            failed.append(f"{f}: {e}")
    assert not failed, "\n".join(failed)


def _spef_cases() -> list[tuple[Path, Path]]:
    """Every SPEF in tests/cases that has its netlist (same stem, .v) beside it."""
    return [(s, s.with_suffix(".v")) for s in sorted(CASES.glob("*.spef"))
            if s.with_suffix(".v").is_file()]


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
