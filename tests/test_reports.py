"""Committed reports are what their commands make now.

reports/wire.md (`python -m agwire.wire.report`) and reports/chain.md
(`python -m agwire.chain`) are made afresh from the current code and the
committed libraries and compared with the committed files line by line: a
figure that differs fails, naming the line.  `make report` (AGWIRE_REPORT)
writes the fresh files into reports/ first.  The one part not compared is
the wire engine's wall times (reports/wire.md, "The O(n) engine"), which
belong to the machine: there the node counts and the explicit-not-taken
counts are compared, the times only checked to be numbers.
"""
from __future__ import annotations

import difflib
import os
import re
import shutil
from pathlib import Path

import pytest

from agwire import chain
from agwire.wire import report as wire_report
from conftest import REPO

REPORTS = REPO / "reports"
WRITE = bool(os.environ.get("AGWIRE_REPORT"))
# a row of the engine's table: | nodes | time (s) | per node (ns) | growth | not taken |
_TIMING = re.compile(r"^\| (\de\+\d\d) \| ([0-9.]+) \| (\d+) \| ([0-9.]+|-) \| (\d+) \|$")


def _masked(text: str) -> list[str]:
    """The report's lines with the engine's wall times replaced by a mark."""
    out = []
    for ln in text.splitlines():
        m = _TIMING.match(ln)
        out.append(f"| {m.group(1)} | (time) | (time) | (time) | {m.group(5)} |" if m else ln)
    return out


def differences(committed: str, fresh: str, masked=lambda t: t.splitlines()) -> list[str]:
    """Every line that differs, as a unified diff without context."""
    return [ln for ln in difflib.unified_diff(masked(committed), masked(fresh), "committed",
                                              "fresh", n=0, lineterm="")]


def _hold(name: str, fresh_dir: Path, masked=lambda t: t.splitlines()) -> None:
    committed = REPORTS / name
    if WRITE:
        for f in fresh_dir.iterdir():
            shutil.copyfile(f, REPORTS / f.name)
    assert committed.is_file(), f"{committed} is missing"
    diff = differences(committed.read_text(), (fresh_dir / name).read_text(), masked)
    assert not diff, (f"{committed} is not what its command makes now "
                      f"({len(diff)} diff lines):\n" + "\n".join(diff[:40]))


def test_wire_report_is_what_its_command_makes(tmp_path):
    fresh = tmp_path / "wire"
    wire_report.build(fresh)
    rows = [ln for ln in (fresh / "wire.md").read_text().splitlines() if _TIMING.match(ln)]
    assert len(rows) == 4, "the engine's table lost its rows"
    _hold("wire.md", fresh, _masked)


def test_chain_report_is_what_its_command_makes(kit, tmp_path):
    fresh = tmp_path / "chain"
    fresh.mkdir()
    libs = [chain.merged(REPO / "lib", tmp_path / "driver"),
            chain.merged(REPO / "lib" / "ramp", tmp_path / "ramp")]
    (fresh / "chain.md").write_text(chain.report(libs[0], libs[1], kit, workdir=tmp_path))
    _hold("chain.md", fresh)


# -- the comparison itself has teeth ----------------------------------------------

def test_a_changed_figure_is_a_difference():
    text = (REPORTS / "chain.md").read_text()
    m = re.search(r"[+-]\d+\.\d\d", text)
    assert m, "no figure to change"
    changed = text[:m.start()] + f"{float(m.group()) + 0.01:+.2f}" + text[m.end():]
    assert differences(text, changed)
    assert not differences(text, text)


def test_only_the_engine_times_are_masked():
    text = (REPORTS / "wire.md").read_text()
    rows = [ln for ln in text.splitlines() if _TIMING.match(ln)]
    assert len(rows) == 4
    m = _TIMING.match(rows[0])
    slower = text.replace(rows[0], rows[0].replace(f"| {m.group(2)} |", "| 9.9999 |", 1))
    assert slower != text and not differences(text, slower, _masked)
    # a node count, or an explicit-not-taken count, is a figure
    more_nodes = rows[0].replace(f"| {m.group(1)} |", "| 2e+03 |", 1)
    taken = rows[0][:rows[0].rindex(f"| {m.group(5)} |")] + f"| {int(m.group(5)) + 1} |"
    for row in (more_nodes, taken):
        assert row != rows[0] and differences(text, text.replace(rows[0], row), _masked), row
    # a figure outside the table is compared
    f = re.search(r"[+-]\d+\.\d+ %", text)
    assert differences(text, text[:f.start()] + "+9.999 %" + text[f.end():], _masked)


@pytest.mark.parametrize("name", ["wire.md", "chain.md"])
def test_a_missing_report_fails(tmp_path, name, monkeypatch):
    """A committed report removed: the comparison fails, it is not skipped."""
    import test_reports
    monkeypatch.setattr(test_reports, "REPORTS", tmp_path)
    monkeypatch.setattr(test_reports, "WRITE", False)
    fresh = tmp_path / "fresh"
    fresh.mkdir()
    (fresh / name).write_text("x\n")
    with pytest.raises(AssertionError, match="is missing"):
        _hold(name, fresh)
