"""The datasheets (reports/datasheet/) held figure by figure to what they
are written from, by code that is not the datasheet's:

- every figure to the committed Liberty file, read again by liberty-parser
  with a bilinear lookup of the test's own (tests/datasheet_check.py), to
  half its last printed digit (gates.DATASHEET_DIGIT); every pin, arc,
  stated point, leakage state and internal_power group of the file has its
  row and no row stands without one;
- the timing and internal energy rows to the reference decks
  (agwire.char.reference, ngspice's .meas) simulated at the sheet's stated
  slews and loads, within the held-out bound of a table lookup.

test_flow.py::test_datasheets_are_the_liberty_files_written_out holds the
sheets to what the command writes today; it cannot see a fault in the
command, which these can (the planted faults below).
"""
import os
import shutil

import pytest

import datasheet_check as dc
from agwire import arcs, checks, gates
from agwire.char import reference, tables
from conftest import CELLS, CORNERS, LIB, REPO, SAMPLE, TARGET, lib_drive, short
from planted import BUG, Sub, import_patched

SHEETS = REPO / "reports" / "datasheet"
CASE = REPO / "tests" / "fixtures" / "c-r2-datasheet"
BY_SHORT = {short(c): c for c in CELLS}


def sheet_path(cell: str):
    return SHEETS / f"{short(cell)}.md"


@pytest.mark.parametrize("cell", CELLS, ids=short)
def test_datasheet_figures_are_the_liberty_files(cell):
    """Every figure of the committed sheet is its committed Liberty files' to
    half a printed digit, every row is there (dc.check_sheet)."""
    sheet = dc.check_sheet(sheet_path(cell), cell)
    assert sheet.libdir == "lib", f"{sheet_path(cell)} is made from {sheet.libdir}/, not lib/"


# -- the timing rows against a simulation at the stated points -------------------

# A reference transient per arc and corner at the stated points: CI runs the
# fixed sample at the target corner, `make report` (AGWIRE_REPORT) every arc
# at both corners, as it does the dense sweep.
ALL = [(c, a.related, k) for c in CELLS for a in arcs.cell(c).arcs for k in CORNERS]
SIM = ALL if os.environ.get("AGWIRE_REPORT") else \
    [(c, r, k) for c, r, k in ALL if c in SAMPLE and k == TARGET]
SIM_IDS = [f"{short(c)}-{r}-{k}" for c, r, k in SIM]


@pytest.fixture(scope="module")
def stated_refs(kit, subckts, ref_leak):
    """{(cell, related, corner): reference.RefPoints} at the committed sheet's
    stated points, the input driven by the waveform the Liberty file names,
    with internal energies."""
    def run(c, r, k):
        pts = [tables.Point(s, ld) for s, ld in
               dc.stated_points(dc.parse(sheet_path(c).read_text()))]
        return reference.transient(kit, arcs.cell(c), arcs.cell(c).arc(r), k, subckts[c], pts,
                                   lib_drive(k, c), leak=ref_leak[(c, k)])
    got = tables.pool([(lambda c=c, r=r, k=k: run(c, r, k)) for c, r, k in SIM])
    return dict(zip(SIM, got))


@pytest.mark.parametrize("cell,related,corner", SIM, ids=SIM_IDS)
def test_datasheet_timing_rows_against_reference(stated_refs, cell, related, corner):
    """Delay and transition rows (and the arc's internal energy rows) at the
    stated points against the reference deck there: the worst of each
    within its held-out gate."""
    sheet = dc.parse(sheet_path(cell).read_text())
    got = dc.reference_ratios(sheet, related, arcs.cell(cell).output, corner,
                              stated_refs[(cell, related, corner)])
    for g in (gates.HELD_OUT, gates.POWER_HELD_OUT):
        mine = [x for x in got if x[4] is g]
        assert mine, f"no {g.name} figure"
        worst = max(mine, key=lambda x: x[3])
        g.check(worst[3], f"{short(cell)} datasheet {worst[0]}: printed {worst[1].text}, "
                f"simulated {worst[2] / worst[1].scale:.4g}")


# -- the case: two sheets with rise and fall capacitance exchanged -------------

@pytest.mark.parametrize("name", ["lpflow_clkinvkapwr_2.md", "lpflow_isobufsrc_8.md"])
def test_the_case_swapped_sheets_fail(name):
    """Each sheet of the case fails, on every input pin's rise and fall cap
    at every corner."""
    cell = BY_SHORT[name[:-3]]
    with pytest.raises(dc.SheetMismatch) as e:
        dc.check_sheet(CASE / name, cell, LIB)
    for pin in arcs.cell(cell).inputs:
        for cor in CORNERS:
            for col in ("rise cap", "fall cap"):
                assert f"pin {pin} {cor} {col}: printed" in str(e.value), str(e.value)


# -- teeth: sheets garbled from the committed ones ----------------------------------

KINDS = ("area", *dc.PIN_COLS, *dc.TIMING, "leakage", "cell_leakage_power", *dc.POWER,
         *(f"pin {t}" for t in dc.POWER))


@pytest.fixture(scope="module")
def committed():
    """{cell: (text, parsed sheet, {corner: Liberty cell read again})}."""
    out = {}
    for c in CELLS:
        text = sheet_path(c).read_text()
        sheet = dc.parse(text)
        out[c] = (text, sheet, dc.read_libs(sheet, c, LIB))
    return out


def _write(tmp_path, cell, text, tag):
    p = tmp_path / f"{short(cell)}-{tag}.md"
    p.write_text(text)
    return p


def _fails(path, cell, libs=None, libroot=LIB) -> str:
    """The check's failure on a garbled sheet; a pass fails the test."""
    with pytest.raises((dc.SheetMismatch, dc.SheetError, dc.LibraryError)) as e:
        dc.check_sheet(path, cell, libroot, libs)
    return str(e.value)


def _names(msg: str, whats) -> bool:
    """The failure names one of the garbled figures (the area by corner)."""
    return any(f"{w}: printed" in msg for w in whats)


def _fmt(x: float, fig: dc.Fig) -> str:
    return f"{x:.{fig.decimals}f}"


@pytest.mark.parametrize("side", (1, -1), ids=("high", "low"))
@pytest.mark.parametrize("kind", KINDS)
def test_a_figure_one_printed_digit_off_fails(committed, tmp_path, kind, side):
    """Every figure of the kind in every committed sheet, one at a time, one
    printed digit too high or too low (the least a sheet can be wrong by at
    its precision): the check fails and names it."""
    n = 0
    for c, (text, sheet, libs) in committed.items():
        for k, what, f in sheet.figures():
            if k != kind:
                continue
            new = dc.digit_off(f, side)
            msg = _fails(_write(tmp_path, c, dc.set_figure(text, f, new), n), c, libs)
            assert f"{what}: printed {new}," in msg, msg
            n += 1
    assert n, f"no {kind} figure in any sheet"


PAIRS = [("rise cap", "fall cap"), ("cell_rise", "cell_fall"),
         ("rise_transition", "fall_transition"), ("rise_power", "fall_power"),
         ("pin rise_power", "pin fall_power")]


@pytest.mark.parametrize("a,b", PAIRS, ids=[f"{a}-{b}" for a, b in PAIRS])
def test_swapped_columns_fail(committed, tmp_path, a, b):
    """The two columns exchanged on every row (the case's fault, and its
    kin for delays, transitions and energies): every sheet that prints them
    fails, on those columns."""
    n = 0
    for c, (text, sheet, libs) in committed.items():
        rows, whats = {}, []
        for k, what, f in sheet.figures():
            if k in (a, b):
                rows.setdefault(f.line, {})[k] = f
                whats.append(what)
        if not rows:
            continue
        bad = text
        for r in rows.values():
            bad = dc.set_figure(dc.set_figure(bad, r[a], r[b].text), r[b], r[a].text)
        msg = _fails(_write(tmp_path, c, bad, "swap"), c, libs)
        assert _names(msg, whats), msg
        n += 1
    assert n, f"no sheet prints {a} and {b}"


@pytest.mark.parametrize("factor", (2.0, 0.5))
@pytest.mark.parametrize("kind", KINDS)
def test_a_factor_of_2_fails(committed, tmp_path, kind, factor):
    """Every figure of the kind doubled, or halved: every sheet that prints
    the kind fails."""
    n = 0
    for c, (text, sheet, libs) in committed.items():
        figs = [(what, f) for k, what, f in sheet.figures() if k == kind]
        if not figs:
            continue
        bad = text
        for _, f in figs:
            bad = dc.set_figure(bad, f, _fmt(float(f.text) * factor, f))
        msg = _fails(_write(tmp_path, c, bad, "x2"), c, libs)
        assert _names(msg, [w for w, _ in figs]), msg
        n += 1
    assert n, f"no {kind} figure in any sheet"


def _least(kind, libs, cor):
    """What a sheet would print for a maximum if it took the least instead:
    the tables' first load for max_capacitance, their first slew for
    max_transition, the least state's leakage for cell_leakage_power."""
    lib = libs[cor]
    if kind == "cell_leakage_power":
        return min(lib.leakage.values())
    out = next(p for p, v in lib.pins.items() if v["function"] is not None)
    tab = next(t for (r, p), (_, t) in lib.timing.items() if p == out)["cell_rise"]
    return tab[1][0] if kind == "max_capacitance" else tab[0][0]


@pytest.mark.parametrize("kind", ("max_capacitance", "max_transition", "cell_leakage_power"))
def test_min_for_max_fails(committed, tmp_path, kind):
    """Each maximum printed as its minimum: every sheet fails."""
    for c, (text, sheet, libs) in committed.items():
        bad, whats = text, []
        for k, what, f in sheet.figures():
            if k == kind:
                cor = what.split()[-2] if kind != "cell_leakage_power" else what.split()[-1]
                bad = dc.set_figure(bad, f, _fmt(_least(kind, libs, cor) / f.scale, f))
                whats.append(what)
        assert bad != text
        msg = _fails(_write(tmp_path, c, bad, "min"), c, libs)
        assert _names(msg, whats), msg


def _sections(text: str) -> dict[str, tuple[int, int]]:
    """{section name: (first line, line after it)}."""
    lines = text.split("\n")
    heads = [i for i, ln in enumerate(lines) if ln.startswith("## ")] + [len(lines)]
    return {dc._head(lines[i][3:])[0]: (i, j) for i, j in zip(heads, heads[1:])}


@pytest.mark.parametrize("section", dc.SECTIONS)
def test_a_missing_section_fails(committed, tmp_path, section):
    for c, (text, _, libs) in committed.items():
        lines = text.split("\n")
        i, j = _sections(text)[section]
        msg = _fails(_write(tmp_path, c, "\n".join(lines[:i] + lines[j:]), "nosec"), c, libs)
        assert f"section {section}" in msg, msg


@pytest.mark.parametrize("kind", ("max_transition", "cell_rise", "leakage",
                                  "cell_leakage_power", "rise_power", "pin rise_power"))
def test_a_missing_row_fails(committed, tmp_path, kind):
    """One row gone (a pin, a timing point, a leakage state, the cell's
    leakage, an arc's or an input pin's energy): every sheet that has one
    fails, naming what is missing."""
    n = 0
    for c, (text, sheet, libs) in committed.items():
        line = next((f.line for k, _, f in sheet.figures() if k == kind), None)
        if line is None:
            continue
        lines = text.split("\n")
        msg = _fails(_write(tmp_path, c, "\n".join(lines[:line] + lines[line + 1:]), "norow"),
                     c, libs)
        assert any(w in msg for w in ("no timing row", "no internal energy row",
                                      "no cell_leakage_power", " pins: the sheet",
                                      " leakage states: the sheet")), msg
        n += 1
    assert n


def _unparsed(text: str, sheet) -> dict[str, str]:
    """Sheets with one line that the parser must refuse."""
    lines = text.split("\n")
    fig = next(f for k, _, f in sheet.figures() if k == "cell_rise")
    row = lines[fig.line]
    pins_end = _sections(text)["Pins"][1] - 1       # the blank line after the pin table
    out = {
        "nan figure": dc.set_figure(text, fig, "nan"),
        "empty figure": dc.set_figure(text, fig, ""),
        "exponent figure": dc.set_figure(text, fig, "1e2"),
        "a column short": text.replace(row, row.rsplit("|", 2)[0] + "|"),
        "no closing bar": text.replace(row, row.rstrip("|").rstrip()),
        "a line inside a table": "\n".join(lines[:fig.line] + ["see below"] + lines[fig.line:]),
        "a row after a table": "\n".join(lines[:pins_end + 1] + [lines[pins_end - 1]]
                                         + lines[pins_end + 1:]),
        "a line after a table": "\n".join(lines[:pins_end + 1] + ["a note"]
                                          + lines[pins_end + 1:]),
        "an unknown section": text.replace("## Leakage", "## Notes\n\n## Leakage"),
        "a renamed column": text.replace("| cell_rise |", "| cell_rise_max |"),
        "a second row for one point": "\n".join(lines[:fig.line + 1] + [row]
                                                + lines[fig.line + 1:]),
        "a garbled preamble line": text.replace("**Function:**", "**Func:**"),
        "a unit that is not a time": text.replace("## Timing (ps)", "## Timing (pF)"),
        "an arc that is not one": text.replace(row, row.replace("->", "=>", 1)),
    }
    assert set(out) == set(UNPARSED)
    for name, bad in out.items():
        assert bad != text, name
    return out


UNPARSED = ("nan figure", "empty figure", "exponent figure", "a column short", "no closing bar",
            "a line inside a table", "a row after a table", "a line after a table",
            "an unknown section", "a renamed column", "a second row for one point",
            "a garbled preamble line", "a unit that is not a time", "an arc that is not one")


@pytest.mark.parametrize("variant", UNPARSED)
def test_an_unparsed_line_fails(committed, tmp_path, variant):
    """A line the parser does not understand fails the check in every sheet
    (SheetError), never a row skipped."""
    for c, (text, sheet, libs) in committed.items():
        bad = _unparsed(text, sheet)[variant]
        with pytest.raises(dc.SheetError):
            dc.check_sheet(_write(tmp_path, c, bad, "unparsed"), c, LIB, libs)


def test_a_missing_liberty_file_fails(tmp_path):
    """A corner the sheet names without its Liberty file fails (LibraryError),
    as does a sheet that is not there; a corner's file the sheet leaves out
    is a miss."""
    cell = CELLS[0]
    for gone in CORNERS:
        root = tmp_path / f"without-{gone}" / "lib"
        for cor in CORNERS:
            if cor != gone:
                (root / cor).mkdir(parents=True)
                shutil.copy(LIB / cor / f"{cell}.lib", root / cor)
        with pytest.raises(dc.LibraryError, match=f"lib/{gone}/.*: no Liberty file"):
            dc.check_sheet(sheet_path(cell), cell, root)
    with pytest.raises(dc.SheetError, match="no datasheet"):
        dc.check_sheet(tmp_path / "none.md", cell, LIB)
    root = tmp_path / "extra" / "lib"
    for cor in (*CORNERS, "tt_100C_1v80"):
        (root / cor).mkdir(parents=True)
        shutil.copy(LIB / (cor if cor in CORNERS else TARGET) / f"{cell}.lib", root / cor)
    with pytest.raises(dc.SheetMismatch, match="corners: the sheet"):
        dc.check_sheet(sheet_path(cell), cell, root)


# -- teeth: the datasheet's own code, faults planted in a copy ---------------------

DS = "agwire/liberty/datasheet.py"
PLANTED = {
    "cap columns swapped": Sub(
        DS, r"f\(p\.rise_capacitance, 1e15\)(.*\n.*?)f\(p\.fall_capacitance, 1e15\)",
        r"f(p.fall_capacitance, 1e15)\1f(p.rise_capacitance, 1e15)",
        f"{BUG}: rise cap filled from fall_capacitance and fall cap from rise_capacitance "
        f"(the case c-r2-datasheet)", regex=True),
    "cell_rise and cell_fall swapped": Sub(
        DS, "for n in TABLES)", "for n in (TABLES[1], TABLES[0], *TABLES[2:]))",
        f"{BUG}: cell_rise printed from cell_fall and back"),
    "transitions swapped": Sub(
        DS, "for n in TABLES)", "for n in (*TABLES[:2], TABLES[3], TABLES[2]))",
        f"{BUG}: rise_transition printed from fall_transition and back"),
    "delays a factor of 2": Sub(
        DS, "lookup(t.tables[n], s, ld) * 1e12", "lookup(t.tables[n], s, ld) * 2e12",
        f"{BUG}: every timing figure doubled"),
    "energies swapped": Sub(
        DS, 'for n in ("rise_power", "fall_power"))', 'for n in ("fall_power", "rise_power"))',
        f"{BUG}: rise_power printed from fall_power and back", count=2),
    "max_capacitance min for max": Sub(
        DS, "f(p.max_capacitance, 1e15)",
        "f(p.max_capacitance and min(v.arcs[next(a for a in v.arcs if a[1] == pin)]"
        ".tables['cell_rise'][1]), 1e15)",
        f"{BUG}: max_capacitance printed as the tables' first load"),
    "cell leakage min for max": Sub(
        DS, "v.cell_leakage * 1e9", "min(v.leakage.values()) * 1e9",
        f"{BUG}: cell_leakage_power printed as the least state's leakage"),
}


@pytest.mark.parametrize("fault", list(PLANTED))
def test_planted_datasheet_faults_fail(tmp_path, fault):
    """The datasheet command with a fault planted in a copy of its code,
    run on the committed Liberty files: every sheet it writes fails."""
    ds = import_patched("agwire.liberty.datasheet", PLANTED[fault], tmp_path / "code")
    written = ds.write(LIB, tmp_path / "sheets")
    assert len(written) == len(CELLS)
    for p in written:
        _fails(p, BY_SHORT[p.stem])


# -- teeth: the reference check, just past and just inside its bounds --------------

@pytest.mark.parametrize("side", (1, -1), ids=("high", "low"))
@pytest.mark.parametrize("table", (*dc.TIMING, *dc.POWER))
def test_a_row_past_the_held_out_bound_fails(stated_refs, tmp_path, table, side):
    """One row's figure printed at the simulated value plus or minus the bound
    and a step (gates.STEP), rounded away at its printed digit: the check
    names it; a step inside, rounded toward the simulated value, it does not."""
    for (c, r, k), ref in stated_refs.items():
        text = sheet_path(c).read_text()
        out = arcs.cell(c).output
        what, f, sim, _, g = next(x for x in dc.reference_ratios(dc.parse(text), r, out, k, ref)
                                  if x[0].endswith(" " + table))
        rel, floor = ((checks.HELD_REL, checks.HELD_ABS) if g is gates.HELD_OUT
                      else (checks.POWER_REL, checks.POWER_ABS))
        bound, u = max(rel * abs(sim), floor), 10 ** -f.decimals
        rnd = lambda x, up: _fmt((int(x / u) + (1 if up else 0)) * u if x >= 0
                                 else (int(x / u) - (0 if up else 1)) * u, f)
        for step, fails in ((1 + gates.STEP, True), (1 - gates.STEP, False)):
            x = (sim + side * step * bound) / f.scale
            # away from the simulated value when past, toward it when inside
            printed = rnd(x, (side > 0) == fails)
            p = _write(tmp_path, c, dc.set_figure(text, f, printed), f"ref-{fails}")
            misses = dc.against_reference(dc.parse(p.read_text()), r, out, k, ref)
            assert any(m.startswith(what + ":") for m in misses) == fails, (what, printed, misses)


SIM_FAULTS = {
    "cell_rise and cell_fall swapped": ("cell_rise", "cell_fall", 1.0),
    "transitions swapped": ("rise_transition", "fall_transition", 1.0),
    "delays doubled": ("cell_rise", "cell_fall", 2.0),
    "transitions halved": ("rise_transition", "fall_transition", 0.5),
}


def _seen(ref, a: str, b: str) -> bool:
    """A swap of a and b must fail the reference check at an arc where, at
    some stated point, the two simulated values differ by more than their
    two bounds together: the swapped figure (within b's bound of b, the
    committed sheet passing) is then past a's.  Where rise and fall lie
    closer (clkinvkapwr_2's transitions at tt_025C_1v80, within 5 % of each
    other), only the Liberty check, to the printed digit, sees the swap."""
    bound = lambda v: max(checks.HELD_REL * abs(v), checks.HELD_ABS)   # noqa: E731
    return any(abs(x - y) > bound(x) + bound(y) for x, y in zip(getattr(ref, a), getattr(ref, b)))


@pytest.mark.parametrize("fault", list(SIM_FAULTS))
def test_swapped_or_scaled_rows_fail_the_reference(stated_refs, tmp_path, fault):
    """Each simulated arc's timing rows with rise and fall exchanged (where
    _seen says a swap can be seen there), or both columns scaled by 2 or
    1/2: the reference check fails."""
    a, b, factor = SIM_FAULTS[fault]
    n = 0
    for (c, r, k), ref in stated_refs.items():
        if factor == 1.0 and not _seen(ref, a, b):
            continue
        text = sheet_path(c).read_text()
        bad = text
        for row in dc.parse(text).timing.values():
            fa, fb = row[a], row[b]
            new_a, new_b = (fb.text, fa.text) if factor == 1.0 else \
                (_fmt(float(fa.text) * factor, fa), _fmt(float(fb.text) * factor, fb))
            bad = dc.set_figure(dc.set_figure(bad, fa, new_a), fb, new_b)
        p = _write(tmp_path, c, bad, "simfault")
        misses = dc.against_reference(dc.parse(p.read_text()), r, arcs.cell(c).output, k, ref)
        assert misses, f"{short(c)} {r} {k}: {fault} passes the reference check"
        n += 1
    assert n, f"no simulated arc where {fault} can be seen"
