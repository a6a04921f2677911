"""The libraries' input waveforms: their own check in ngspice, the
form OpenSTA reads, and bad input to the reader and to the generator.

The waveform check (agwire.waveform_check) puts every index_1 row of every
committed file's normalized_driver_waveform -- the PWL the characterisation
deck is given, as liberty.read_drive reads the file back -- into one deck and
times it with ngspice's own .meas at the file's slew thresholds.
"""
from __future__ import annotations

import re

import numpy as np
import pytest

from agwire import gates, liberty, sta
from agwire.char import driver, tables
from agwire import waveform_check as wc
from agwire.decks import render_file

from conftest import CELL, CELLS, CORNERS, LIB, RAMP_LIB, REPO, TARGET, lib_file

# Every committed per-cell file: driver (lib/<corner>) and ramp (lib/ramp/<corner>).
FILES = [lib_file(c, n, root) for root in (LIB, RAMP_LIB) for c in CORNERS for n in CELLS]
# One waveform pair per (kind, corner): the files of a corner share one header.
GROUPS = 2 * len(CORNERS)
# Planted faults (_scaled): every row's times scaled just past the 1 % gate, both ways.
PLANTED = (1.011, 0.989)
# The measured error of a planted row is its scale to this: the Liberty's 7
# digits and meas's 7 digits (measured worst 6e-7 on the rows themselves).
PLANTED_TOL = 1e-5


def _scaled(drive: driver.Drive, k: float) -> driver.Drive:
    """Deliberate test bug: a copy of a file's input edges (as read back) with
    every row's times multiplied by k; the file and `drive` are untouched."""
    w = lambda x: driver.Waveform(x.name, x.slews, x.fractions, x.times * k)  # noqa: E731
    return driver.Drive(drive.kind, w(drive.rise), w(drive.fall))


def _between(slews: np.ndarray) -> np.ndarray:
    """Geometric midpoints of the index: rows the characterisation
    interpolates (the held-out points), which must keep their slew too."""
    return np.sqrt(slews[:-1] * slews[1:])


@pytest.fixture(scope="module")
def waveforms(tmp_path_factory):
    """(groups, {label prefix: [Measured]}): every distinct waveform pair of
    the committed files at each index_1 value and between, and the planted
    rows, measured by one ngspice process."""
    missing = [str(f) for f in FILES if not f.is_file()]
    assert not missing, f"committed Liberty files missing: {missing}"
    groups = wc.distinct(FILES)
    todo, kinds = [], {}
    for files, d, th in groups:
        key = f"{d.kind} {files[0].parent.name}"
        todo += wc.rows(key, d, th)
        mid = _between(d.rise.slews)
        todo += [wc.Row(f"{key} between [{i}]", d, th, float(s), float(s))
                 for i, s in enumerate(mid)]
        kinds[key] = (d, th)
    d, th = kinds[f"driver {TARGET}"]
    for k in PLANTED:
        todo += wc.rows(f"planted x{k}", _scaled(d, k), th)
    got = wc.measure(todo, tmp_path_factory.mktemp("wave"), "committed input waveforms")
    by: dict[str, list[wc.Measured]] = {}
    for m in got:
        by.setdefault(m.row.label.split(" [")[0], []).append(m)
    return groups, by


def test_each_corner_and_kind_carries_one_waveform_pair(waveforms):
    """24 files, 4 distinct waveform pairs: a file whose waveform differs
    from its corner's siblings (a stale or mixed regeneration) adds a group."""
    groups, _ = waveforms
    names = sorted(f"{d.kind} {files[0].parent.name}: {len(files)} files"
                   for files, d, _ in groups)
    assert len(FILES) == 2 * len(CORNERS) * len(CELLS) and len(groups) == GROUPS, names
    kinds = sorted((d.kind, files[0].parent.name) for files, d, _ in groups)
    assert kinds == sorted((k, c) for k in driver.KINDS for c in CORNERS), names


def test_every_index_slew_is_the_pwl_slew_within_one_percent(waveforms):
    """The waveform check: each row of both waveforms, as the PWL the deck is
    given, measured by ngspice's meas at the file's thresholds (over its
    derate), is its index_1 slew within gates.WAVEFORM_SLEW (1 %); so are
    the interpolated rows between index values."""
    groups, by = waveforms
    bad, n = [], 0
    for files, d, _ in groups:
        key = f"{d.kind} {files[0].parent.name}"
        at = by[key]
        # every index_1 value of both waveforms, and every midpoint
        assert len(at) == max(len(d.rise.slews), len(d.fall.slews)), key
        assert len(by[f"{key} between"]) == len(d.rise.slews) - 1, key
        ms = at + by[f"{key} between"]
        n += 2 * len(ms)        # a rising and a falling edge per row
        bad += [f"{b} ({', '.join(str(f) for f in files)})" for b in wc.misses(ms)]
    assert n == GROUPS * 2 * (2 * len(tables.SLEWS) - 1)
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("k", PLANTED)
def test_rows_scaled_past_one_percent_fail_by_value(waveforms, k):
    """Planted: the same rows with times x1.011 (x0.989) measure 1.1 % off
    at every index value and every one fails the gate."""
    _, by = waveforms
    got = by[f"planted x{k}"]
    assert len(got) == len(tables.SLEWS)
    for m in got:
        for err in (m.rise_error, m.fall_error):
            assert abs(err - (k - 1)) < PLANTED_TOL, (m.row.label, err)
            assert not gates.WAVEFORM_SLEW.passes(err), (m.row.label, err)
            with pytest.raises(gates.GateFailure):
                gates.WAVEFORM_SLEW.check(err, m.row.label)


# -- OpenSTA and the waveform's template -----------------------------------------

def _sta_read(rundir, lib) -> str:
    rundir.mkdir(parents=True, exist_ok=True)
    script = rundir / "read.tcl"
    script.write_text(render_file(REPO / "sta" / "read.tcl", commands=f"read_liberty {lib}"))
    return sta.run(script, rundir)


def test_opensta_does_not_know_a_normalized_driver_waveform_template(tmp_path):
    """Why the waveform's template is an lu_table_template (the Liberty
    reference manual's form): OpenSTA 3.1 reads our file clean, and the same
    file with that template written as a normalized_driver_waveform_template
    group gives one Warning 1256 per waveform that names it."""
    src = lib_file(TARGET, CELL)
    text = src.read_text()
    good = tmp_path / "good.lib"
    good.write_text(text)
    assert sta.complaints(_sta_read(tmp_path / "good", good)) == []

    names = re.findall(r'^  lu_table_template \("(driver_waveform_\w+)"\)', text, re.M)
    assert len(names) == 1, f"{src}: waveform templates {names}"
    name = names[0]
    bad = tmp_path / "template_group.lib"
    bad.write_text(text.replace(f'lu_table_template ("{name}")',
                                f'normalized_driver_waveform_template ("{name}")'))
    users = [i + 1 for i, ln in enumerate(text.splitlines())
             if ln.startswith(f'  normalized_driver_waveform ("{name}")')]
    assert len(users) == 2, f"{src}: {len(users)} waveforms on {name}, not rise and fall"
    with pytest.raises(sta.StaError):
        _sta_read(tmp_path / "bad", bad)
    log = (tmp_path / "bad" / "read.log").read_text()
    want = [f"Warning 1256: {bad} line {n}, table template {name} not found." for n in users]
    assert sta.complaints(log) == want, log


# -- bad input ---------------------------------------------------------------------

@pytest.mark.parametrize("fault", ["no group", "none named"])
def test_read_drive_without_its_waveform_names_the_file(tmp_path, fault):
    """A cell whose driver_waveform_rise names no group, or that names no
    waveform at all, cannot say what its tables were made with: an error
    (one line, naming the file), never a ramp by default."""
    cell = CELL
    text = lib_file(TARGET, cell).read_text()
    line = re.compile(r'^    driver_waveform_(rise|fall) : "[^"]*";\n', re.M)
    assert len(line.findall(text)) == 2
    if fault == "no group":
        edited = text.replace('driver_waveform_rise : "agwire_driver_rise"',
                              'driver_waveform_rise : "agwire_driver_nowhere"')
        want = "driver_waveform_rise 'agwire_driver_nowhere' has no normalized_driver_waveform"
    else:
        edited = line.sub("", text)
        want = "names 0 driver_waveform_rise"
    assert edited != text
    f = tmp_path / f"{cell}.lib"
    f.write_text(edited)
    with pytest.raises(liberty.LibertyError) as e:
        liberty.read_drive(f, cell)
    msg = str(e.value)
    assert msg.startswith(f"{f}: ") and want in msg and "\n" not in msg, msg


def test_generate_short_sweep_is_an_error_naming_the_corner(kit, monkeypatch, tmp_path):
    """A sweep whose heaviest load cannot reach the last index slew gives an
    error, never a waveform extrapolated past its data.  Two light loads
    (0.1 and 1 fF) reach about 40 ps, far short of 1.5 ns."""
    monkeypatch.setattr(driver, "SWEEP_LOADS", (0.1e-15, 1e-15))
    with pytest.raises(driver.DriverError) as e:
        driver.generate(kit, TARGET, tables.SLEWS, tmp_path)
    msg = str(e.value)
    m = re.search(r"largest load gives a (rise|fall) slew of ([0-9.e+-]+) s, "
                  r"short of the last index ([0-9.e+-]+) s", msg)
    assert msg.startswith(f"{TARGET}: ") and m, msg
    reached, last = float(m.group(2)), float(m.group(3))
    assert last == pytest.approx(tables.SLEWS[-1], rel=1e-3) and reached < 0.1 * last, msg
