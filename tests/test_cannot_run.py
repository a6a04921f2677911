"""A check that cannot run fails.

Each gate's input is removed or garbled on its way to the gate -- a Liberty
file (ours or the kit's), an ngspice raw file or .meas log, an OpenSTA
report, a SPEF, a missing tool -- and the check must raise: never pass, never
carry on with a zero, a None or a default, never skip.  A NaN anywhere in a
set (first, middle or last) makes its worst and its median fail.  Where a
gate's last step lives in a test, that test's own function is called with
the garbled input.  The inputs are small copies of committed files, the
kit's own Liberty text, one OpenSTA report of the chain made here, and
small synthetic ngspice outputs; ngspice is not run.
"""
from __future__ import annotations

import re
import stat
from pathlib import Path

import numpy as np
import pytest

from agwire import arcs, chain, checks, gates, liberty, spef, sta
from agwire.char import dc, limits, reference, spice, tables
from agwire.char.kit import Kit, cell_span
from agwire.char.measure import MeasureError
from agwire.wire import checks as wire_checks
from agwire.wire import sim
from conftest import CASES, CELLS, SAMPLE, TARGET, VALIDATION, lib_file

ISO = "sky130_fd_sc_hd__lpflow_isobufsrc_1"     # two arcs, two inputs: A and SLEEP
NAN = float("nan")
POS = ("first", "middle", "last")


def _at(pos: str, n: int) -> int:
    return {"first": 0, "middle": n // 2, "last": n - 1}[pos]


def _garble(tmp_path: Path, src: Path, edit, name: str = "garbled.lib") -> Path:
    """A copy of `src` with `edit` applied; the edit must change it."""
    text = src.read_text()
    new = edit(text)
    assert new != text, "the garble did not apply"
    p = tmp_path / name
    p.write_text(new)
    return p


def _sub1(pat: str, repl, flags=re.S):
    """An edit: the first match of `pat` replaced (a function of the match or a string)."""
    def edit(text):
        new, n = re.subn(pat, repl, text, count=1, flags=flags)
        assert n == 1, pat
        return new
    return edit


# -- NaN in a set: every worst and median fails ------------------------------------

def _points(cell: str, n: int = 5) -> list:
    """n points inside the cell's grid, none on a grid line."""
    s, c = tables.SLEWS, tables.loads(arcs.cell(cell), TARGET)
    return [tables.Point(float(np.sqrt(s[k] * s[k + 1])), float(np.sqrt(c[k] * c[k + 1])))
            for k in range(1, 1 + n)]


@pytest.mark.parametrize("pos", POS)
def test_nan_fails_the_kit_medians(pos):
    """Errors.median of the table with the NaN, of all tables, and the worst
    table median are NaN; the kit gates fail them.  The NaN table sits
    first, middle or last among the tables, the NaN first, middle or last in it."""
    names = list(liberty.TABLES)
    bad = names[_at(pos, len(names))]
    per = {n: np.full(5, 0.01) for n in names}
    per[bad][_at(pos, 5)] = NAN
    e = checks.Errors(per)
    for n in names:
        if n != bad:
            assert e.median(n) == pytest.approx(0.01)      # the NaN stays in its table
    for got in (e.median(bad), e.median(), e.worst_table_median()):
        assert np.isnan(got)
        for g in (gates.KIT_MEDIAN_EXTRACTED, gates.KIT_MEDIAN_SHORT_STRIP,
                  gates.POWER_KIT_MEDIAN, gates.POWER_KIT_PIN_MEDIAN):
            with pytest.raises(gates.GateFailure, match="not a finite number"):
                g.check(got)


def test_a_table_with_no_value_has_no_median():
    e = checks.Errors({"cell_rise": np.array([]), "cell_fall": np.full(3, 0.01)})
    assert np.isnan(e.median("cell_rise")) and np.isnan(e.worst_table_median())
    assert np.isnan(checks.Errors({}).worst_table_median())


def _exact_ref(arc, pts) -> reference.RefPoints:
    """A reference equal to the table lookups (every ratio 0)."""
    got = {n: np.array([liberty.lookup(arc.tables[n], p.slew, p.load) for p in pts])
           for n in liberty.TABLES}
    return reference.RefPoints(pts, sense=arc.timing_sense, **got)


@pytest.fixture(scope="module")
def iso_arc():
    return liberty.read_arc(lib_file(TARGET, ISO), ISO, "A", arcs.cell(ISO).output)


@pytest.mark.parametrize("pos", POS)
def test_nan_fails_the_held_out_worst(iso_arc, pos):
    """A NaN reference at one point of one table: HeldOut.worst_ratio is NaN,
    and the held-out and dense-sweep gates fail it."""
    pts = _points(ISO)
    assert checks.held_out(iso_arc, _exact_ref(iso_arc, pts)).worst_ratio == 0
    ref = _exact_ref(iso_arc, pts)
    name = liberty.TABLES[_at(pos, len(liberty.TABLES))]
    getattr(ref, name)[_at(pos, len(pts))] = NAN
    w = checks.held_out(iso_arc, ref).worst_ratio
    assert np.isnan(w)
    for g in (gates.HELD_OUT, gates.DENSE_SWEEP):
        with pytest.raises(gates.GateFailure):
            g.check(w)
    # the same, the NaN in the errors themselves (a lookup that gave NaN)
    h = checks.held_out(iso_arc, _exact_ref(iso_arc, pts))
    h.abs_err[name][_at(pos, len(pts))] = NAN
    assert np.isnan(h.worst_ratio)


def _grid_ref(arc) -> tuple[list, reference.RefPoints]:
    """Five of the table's index points, the reference equal to its entries."""
    x, y, _ = arc.tables["cell_rise"]
    idx = [(0, 0), (0, len(y) - 1), (5, 5), (len(x) - 1, 0), (len(x) - 1, len(y) - 1)]
    pts = [tables.Point(x[i], y[j]) for i, j in idx]
    vals = {n: np.array([arc.tables[n][2][i, j] for i, j in idx]) for n in liberty.TABLES}
    return pts, reference.RefPoints(pts, sense=arc.timing_sense, **vals)


@pytest.mark.parametrize("pos", POS)
def test_on_grid_check_fails_on_a_lost_or_garbled_point(iso_arc, pos):
    """ON_GRID: a NaN reference at one point of one table fails the gate; a
    reference a point short, or a point off the table's index, is an error
    naming it, never a lookup between entries."""
    pts, ref = _grid_ref(iso_arc)
    gates.ON_GRID.check(checks.on_grid(iso_arc, ref).worst_ratio)      # whole, it passes
    name = liberty.TABLES[_at(pos, len(liberty.TABLES))]
    getattr(ref, name)[_at(pos, len(pts))] = NAN
    with pytest.raises(gates.GateFailure, match="on_grid.*not a finite number"):
        gates.ON_GRID.check(checks.on_grid(iso_arc, ref).worst_ratio)
    pts, ref = _grid_ref(iso_arc)
    ref.cell_fall = ref.cell_fall[:-1]
    with pytest.raises(ValueError, match="cell_fall: 4 reference values for 5 points"):
        checks.on_grid(iso_arc, ref)
    pts, ref = _grid_ref(iso_arc)
    k = _at(pos, len(pts))
    ref.points = list(pts)
    ref.points[k] = tables.Point(pts[k].slew * 1.01, pts[k].load)
    with pytest.raises(ValueError, match="slew .* is no index point"):
        checks.on_grid(iso_arc, ref)
    ref.points[k] = tables.Point(pts[k].slew, pts[k].load * 0.99)
    with pytest.raises(ValueError, match="load .* is no index point"):
        checks.on_grid(iso_arc, ref)


def test_a_reference_short_of_points_is_refused(iso_arc):
    ref = _exact_ref(iso_arc, _points(ISO))
    ref.cell_fall = ref.cell_fall[:-1]          # one point's value lost
    with pytest.raises(ValueError, match="cell_fall: 4 reference values for 5 points"):
        checks.held_out(iso_arc, ref)
    ref = _exact_ref(iso_arc, _points(ISO))
    ref.rise_transition = None                  # a table's values not there at all
    with pytest.raises(ValueError, match="rise_transition"):
        checks.held_out(iso_arc, ref)


class _Energies:
    def __init__(self, points, **vals):
        self.points = points
        for k, v in vals.items():
            setattr(self, k, np.asarray(v, dtype=float))


@pytest.mark.parametrize("pos", POS)
def test_nan_fails_the_power_held_out_worst(pos):
    tabs = liberty.read_cell(lib_file(TARGET, ISO), ISO).power[("A", "X")]
    pts = _points(ISO)
    exact = {n: [liberty.lookup(tabs[n], p.slew, p.load) for p in pts] for n in checks.POWER}
    assert checks.power_held_out(tabs, _Energies(pts, **exact)).worst_ratio == 0
    name = checks.POWER[_at(pos, len(checks.POWER))]
    exact[name][_at(pos, len(pts))] = NAN
    h = checks.power_held_out(tabs, _Energies(pts, **exact))
    assert np.isnan(h.ratios).sum() == 1 and np.isnan(h.worst_ratio)
    with pytest.raises(gates.GateFailure):
        gates.POWER_HELD_OUT.check(h.worst_ratio)
    exact[name] = exact[name][:-1]
    with pytest.raises(ValueError, match=f"{name}: 4 reference values for 5 points"):
        checks.power_held_out(tabs, _Energies(pts, **exact))


# -- our Liberty file, as every check reads it -------------------------------------

# (name, edit of the committed isobufsrc_1 file at TARGET, what the error says)
LIBERTY_GARBLES = [
    ("table_row_removed",
     _sub1(r'(cell_rise \("del_1_11_11"\) \{.*?values \( \\\n)\s*"[^"]*", \\\n', r"\1"),
     r"cell_rise: values 10x11 for indices 11x11"),
    ("table_entry_removed", _sub1(r'(cell_fall \("del_1_11_11"\) \{.*?values \( \\\n\s*")[^,]*, ',
                                  r"\1"), r"cell_fall: cannot read the table|values"),
    ("table_entry_nan", _sub1(r'(rise_transition \("del_1_11_11"\) \{.*?values \( \\\n\s*")[^,]*',
                              r"\1nan"), r"rise_transition: a value is not a finite number"),
    ("table_entry_garbage",
     _sub1(r'(fall_transition \("del_1_11_11"\) \{.*?values \( \\\n\s*")[^,]*', r"\1x0.3"),
     r"fall_transition: cannot read the table"),
    ("index_entry_nan", _sub1(r'(cell_rise \("del_1_11_11"\) \{\s*index_1 \(")[^,]*',
                              r"\1nan"), r"cell_rise: index_1 is not a finite number"),
    ("power_entry_removed", _sub1(r'(rise_power \("energy_11"\) \{\s*index_1 \("[^"]*"\);\s*'
                                  r'values \(")[^,]*, ', r"\1"), r"values 10 for indices 11"),
    ("rise_capacitance_removed", _sub1(r"\n\s*rise_capacitance : [^;]*;", ""),
     r"pin A has no rise_capacitance"),
    ("fall_capacitance_nan", _sub1(r"\b(fall_capacitance : )[^;]*", r"\1nan"),
     r"pin A fall_capacitance: 'nan' is not a finite number"),
    ("max_capacitance_removed", _sub1(r"\n\s*max_capacitance : [^;]*;", ""),
     r"pin X has no max_capacitance"),
    ("max_capacitance_garbage", _sub1(r"\b(max_capacitance : )[^;]*", r"\1six"),
     r"pin X max_capacitance: 'six' is not a finite number"),
    ("cell_leakage_removed", _sub1(r"\n\s*cell_leakage_power : [^;]*;", ""),
     r"has no cell_leakage_power"),
    ("cell_leakage_nan", _sub1(r"\b(cell_leakage_power : )[^;]*", r"\1nan"),
     r"cell_leakage_power: 'nan' is not a finite number"),
    ("leakage_state_garbage", _sub1(r"(leakage_power \(\) \{.*?value : )[^;]*", r"\1-"),
     r"leakage_power when .* value: '-' is not a finite number"),
]


@pytest.mark.parametrize("edit,what", [g[1:] for g in LIBERTY_GARBLES],
                         ids=[g[0] for g in LIBERTY_GARBLES])
def test_garbled_liberty_is_refused_naming_the_file(tmp_path, edit, what):
    """Every value a gate reads from our file (tables for HELD_OUT and
    DENSE_SWEEP, pin capacitance for CAP_REF, max_capacitance for
    MAX_CAP_MEASURED, leakage for LEAK_KIT and LEAK_REF): removed or garbled,
    the reader raises with the file's name and the fault, where it would
    have handed on a NaN, a None, a table a row short or a default."""
    p = _garble(tmp_path, lib_file(TARGET, ISO), edit)
    with pytest.raises(liberty.LibertyError, match=re.escape(str(p)) + ".*(" + what + ")"):
        liberty.read_cell(p, ISO)


def test_garbled_driver_waveform_is_refused(tmp_path):
    """The chain's and the reference's input edges: a NaN time in the
    normalized_driver_waveform is an error, not a PWL with 'nan' in it."""
    p = _garble(tmp_path, lib_file(TARGET, ISO), _sub1(
        r'(normalized_driver_waveform \(.*?values \( \\\n\s*"[^,]*, )[^,]*', r"\1nan"))
    with pytest.raises(liberty.LibertyError, match=re.escape(str(p)) + ".*not a finite number"):
        liberty.read_drive(p, ISO)


# -- the gates whose last step is in a test: their own functions, garbled inputs ----

def _lib_at(module, monkeypatch, path: Path, only: str | None = None):
    """The test module's lib_file pointed at `path`, whatever corner and cell
    (or for the cell `only`, every other cell's committed file kept)."""
    def at(corner, cell, *root):
        return path if only in (None, cell) else lib_file(corner, cell, *root)
    monkeypatch.setattr(module, "lib_file", at)


def test_file_size_check_fails_on_a_removed_or_cut_file(kit, tmp_path, monkeypatch):
    """FILE_SIZE: the size check reads the file itself.  Removed, empty or
    cut in half, the check that holds it fails (it passes on the copy whole)."""
    import test_liberty
    src = lib_file(TARGET, ISO)
    whole = tmp_path / "whole.lib"
    whole.write_text(src.read_text())
    _lib_at(test_liberty, monkeypatch, whole)
    test_liberty.test_file_is_small_and_self_describing(kit, TARGET, ISO)
    _lib_at(test_liberty, monkeypatch, tmp_path / "removed.lib")
    with pytest.raises(FileNotFoundError):
        test_liberty.test_file_is_small_and_self_describing(kit, TARGET, ISO)
    for name, text in (("empty.lib", ""), ("cut.lib", src.read_text()[:len(src.read_text()) // 2])):
        p = tmp_path / name
        p.write_text(text)
        _lib_at(test_liberty, monkeypatch, p)
        with pytest.raises(Exception) as e:
            test_liberty.test_file_is_small_and_self_describing(kit, TARGET, ISO)
        assert not isinstance(e.value, gates.GateFailure), e.value   # it fails at the parse


def test_max_capacitance_check_fails_on_a_lost_or_garbled_limit(tmp_path, monkeypatch):
    """MAX_CAP_MEASURED: the written limit removed or garbled, or the
    measured one lost (None), undecided (NaN) or missing: the check fails."""
    import test_limits
    cell = SAMPLE[0]

    def written(c):
        return liberty.read_cell(lib_file(TARGET, c), c).pins[arcs.cell(c).output].max_capacitance
    ok = {c: written(c) for c in SAMPLE}        # stand-in measurement: the written values
    check = lambda m: test_limits.test_max_capacitance_is_measured(  # noqa: E731
        {"driver": m}, "driver", {})
    check(ok)
    for edit in (_sub1(r"\n\s*max_capacitance : [^;]*;", ""),
                 _sub1(r"\b(max_capacitance : )[^;]*", r"\1nan")):
        _lib_at(test_limits, monkeypatch, _garble(tmp_path, lib_file(TARGET, cell), edit))
        with pytest.raises(liberty.LibertyError, match="max_capacitance"):
            check(ok)
    monkeypatch.undo()
    with pytest.raises(AssertionError, match="past max_capacitance_measured"):
        check({**ok, cell: NAN})
    with pytest.raises(TypeError):
        check({**ok, cell: None})
    with pytest.raises((KeyError, limits.LimitError)):       # a cell not measured
        check({c: v for c, v in ok.items() if c != cell})


def test_cap_ref_check_fails_on_a_lost_or_garbled_capacitance(tmp_path, monkeypatch):
    """CAP_REF: our pin capacitance removed or NaN, or the reference's NaN."""
    import test_independent
    cell, pin = ISO, "A"
    p = liberty.read_cell(lib_file(TARGET, cell), cell).pins[pin]
    key = (cell, pin, TARGET)
    ok = {key: (p.rise_capacitance, p.fall_capacitance)}
    test_independent.test_pin_capacitance_against_reference(ok, cell, pin, TARGET, {})
    for edge in ("rise", "fall"):
        ref = {key: (NAN, p.fall_capacitance) if edge == "rise" else (p.rise_capacitance, NAN)}
        with pytest.raises(gates.GateFailure, match=f"{edge}_capacitance"):
            test_independent.test_pin_capacitance_against_reference(ref, cell, pin, TARGET, {})
    _lib_at(test_independent, monkeypatch, _garble(
        tmp_path, lib_file(TARGET, cell), _sub1(r"\n\s*rise_capacitance : [^;]*;", "")))
    with pytest.raises(liberty.LibertyError, match="no rise_capacitance"):
        test_independent.test_pin_capacitance_against_reference(ok, cell, pin, TARGET, {})


def test_dense_sweep_check_fails_on_a_lost_or_garbled_point(iso_arc, tmp_path, monkeypatch):
    """DENSE_SWEEP: a reference with a NaN at one point or one point short,
    or our table garbled: the sweep's check raises."""
    import test_independent
    key = (ISO, "A", TARGET)
    pts = _points(ISO)
    test_independent.test_dense_sweep({key: _exact_ref(iso_arc, pts)}, *key, {})
    ref = _exact_ref(iso_arc, pts)
    ref.cell_rise[2] = NAN
    with pytest.raises(gates.GateFailure, match="dense_sweep"):
        test_independent.test_dense_sweep({key: ref}, *key, {})
    ref = _exact_ref(iso_arc, pts)
    ref.points = ref.points[:-1]
    with pytest.raises(ValueError, match="reference values for 4 points"):
        test_independent.test_dense_sweep({key: ref}, *key, {})
    _lib_at(test_independent, monkeypatch, _garble(tmp_path, lib_file(TARGET, ISO), _sub1(
        r'(cell_rise \("del_1_11_11"\) \{.*?values \( \\\n)\s*"[^"]*", \\\n', r"\1")))
    with pytest.raises(liberty.LibertyError, match="cell_rise: values 10x11"):
        test_independent.test_dense_sweep({key: _exact_ref(iso_arc, pts)}, *key, {})


# -- the kit's Liberty, garbled ----------------------------------------------------

@pytest.fixture(scope="module")
def kit_text():
    return Kit().liberty(VALIDATION).read_text()


class _KitText(Kit):
    """The kit with its Liberty text replaced by a garbled copy (every corner
    reads the same text; only VALIDATION is asked for here)."""
    def __init__(self, text: str):
        super().__init__("sky130A")
        self._text = text

    def _liberty_text(self, corner: str) -> str:
        return self._text


def _kit_cell_edit(text: str, cell: str, pat: str, repl) -> _KitText:
    s, e = cell_span(text, cell)
    new, n = re.subn(pat, repl, text[s:e], count=1, flags=re.S)
    assert n == 1, pat
    return _KitText(text[:s] + new + text[e:])


def test_pin_cap_kit_check_fails_on_a_lost_or_garbled_kit_value(kit, kit_text):
    """PIN_CAP_KIT: the kit's pin capacitance removed or NaN, or our
    whole-edge charge NaN or lost for a pin: the check fails."""
    import test_against_kit
    from agwire.char.kit import kit_pin_caps
    good = {(c, p): kit_pin_caps(kit, c, VALIDATION, p) for c in CELLS
            for p in arcs.cell(c).inputs}          # stand-in charge: the kit's own values
    test_against_kit.test_pin_capacitance_against_kit(kit, good, {})
    removed = _kit_cell_edit(kit_text, ISO, r'(pin \("A"\) \{.*?)\n\s*rise_capacitance : [^;]*;',
                             r"\1")
    with pytest.raises(TypeError):              # float(None): no value to compare
        test_against_kit.test_pin_capacitance_against_kit(removed, good, {})
    nan = _kit_cell_edit(kit_text, ISO, r'(pin \("A"\) \{.*?\brise_capacitance : )[^;]*', r"\1nan")
    with pytest.raises(AssertionError, match="past pin_cap_kit"):
        test_against_kit.test_pin_capacitance_against_kit(nan, good, {})
    with pytest.raises(AssertionError, match="past pin_cap_kit"):
        test_against_kit.test_pin_capacitance_against_kit(
            kit, {**good, (ISO, "SLEEP"): (NAN, good[(ISO, "SLEEP")][1])}, {})
    with pytest.raises(KeyError):
        test_against_kit.test_pin_capacitance_against_kit(
            kit, {k: v for k, v in good.items() if k != (ISO, "A")}, {})


def test_leak_kit_check_fails_on_a_lost_or_garbled_leakage(kit, kit_text, tmp_path, monkeypatch):
    """LEAK_KIT: the kit's cell_leakage_power removed or NaN, a state of
    the kit's removed, or our cell_leakage_power removed: the check fails."""
    import test_against_kit
    for pat, repl, err, msg in (
            (r"\n\s*cell_leakage_power : [^;]*;", "", TypeError, None),
            (r"\b(cell_leakage_power : )[^;]*", r"\1nan", AssertionError, "past leakage_kit"),
            (r"\n\s*leakage_power \(\) \{[^}]*\}", "", AssertionError, None)):
        with pytest.raises(err, match=msg):
            test_against_kit.test_leakage_against_kit(_kit_cell_edit(kit_text, ISO, pat, repl), {})
    _lib_at(test_against_kit, monkeypatch, _garble(
        tmp_path, lib_file(VALIDATION, ISO), _sub1(r"\n\s*cell_leakage_power : [^;]*;", "")),
        only=ISO)
    with pytest.raises(liberty.LibertyError, match="no cell_leakage_power"):
        test_against_kit.test_leakage_against_kit(kit, {})


# -- the reference deck's ngspice .meas log ------------------------------------------

# ngspice's own print of one point's measurements (ref_point.sp on clkinvkapwr_2,
# A->Y, tt_085C_1v60, 0.1 ns, 2 fF), the form _results reads
MEAS_LOG = """\
p0_v_start          =  1.600000e+00
p0_v_mid            =  2.553311e-08
p0_v_end            =  1.600000e+00
p0_a_dr             =  5.962892e-11 targ=  2.609192e-10 trig=  2.012903e-10
p0_a_sr             =  -3.431697e-11 targ=  2.427057e-10 trig=  2.770226e-10
p0_q_a              =  -4.18058e-15 from=  1.00000e-10 to=  2.01290e-10
p0_qe_a             =  -8.89480e-15 from=  1.00000e-10 to=  5.10534e-10
p0_qe_b             =  8.89385e-15 from=  8.72364e-10 to=  1.26201e-09
p0_ea_kapwr         =  3.16587e-15 from=  1.00000e-10 to=  8.72364e-10
"""
MEAS_WANT = re.findall(r"^(\w+)", MEAS_LOG, re.M)


def _results(log: str):
    return reference._results(log, MEAS_WANT, Path("ref_tran.sp"), lambda k: f"point of {k}")


MEAS_GARBLES = [
    ("line_removed", lambda t: re.sub(r"^p0_qe_a .*\n", "", t, flags=re.M),
     "p0_qe_a missing from the log"),
    ("empty_log", lambda t: "", "missing from the log"),
    ("value_nan", lambda t: t.replace("-8.89480e-15", "nan"), "p0_qe_a reads 'nan'"),
    ("value_garbage_suffix", lambda t: t.replace("8.89385e-15", "8.89385e-15#"),
     "p0_qe_b reads '8.89385e-15#'"),
    ("value_garbage", lambda t: t.replace("5.962892e-11", "1.2.3"), "p0_a_dr reads '1.2.3'"),
    ("value_inf", lambda t: t.replace("3.16587e-15", "inf"), "p0_ea_kapwr reads 'inf'"),
    ("printed_twice", lambda t: t + "p0_v_mid = 1.0e-3\n", "p0_v_mid printed twice"),
]


def test_meas_log_as_printed_reads():
    got = _results(MEAS_LOG)
    assert got["p0_qe_a"] == -8.89480e-15 and got["p0_a_dr"] == 5.962892e-11


@pytest.mark.parametrize("edit,what", [g[1:] for g in MEAS_GARBLES],
                         ids=[g[0] for g in MEAS_GARBLES])
def test_garbled_meas_log_is_refused(edit, what):
    """The reference's every number (HELD_OUT, DENSE_SWEEP, CAP_REF,
    PIN_CAP_KIT, LEAK_REF, POWER_HELD_OUT): a measurement missing, not a
    number, or read by its first digits only, is an error naming it."""
    with pytest.raises(reference.ReferenceError, match=re.escape(what)):
        _results(edit(MEAS_LOG))


# -- ngspice raw files and runs -------------------------------------------------------

def _write_raw(path: Path, vecs: dict[str, np.ndarray]) -> Path:
    """An ngspice ascii raw file of the given vectors (the first is the scale)."""
    names = list(vecs)
    n = len(vecs[names[0]])
    lines = ["Title: synthetic", "Date: none", "Plotname: synthetic", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    lines += [f"\t{i}\t{k}\t{'time' if i == 0 else 'voltage'}" for i, k in enumerate(names)]
    lines.append("Values:")
    for j in range(n):
        lines.append(f" {j}\t" + "\n\t".join(repr(float(vecs[k][j])) for k in names))
    path.write_text("\n".join(lines) + "\n")
    return path


RAW_GARBLES = [
    ("empty", lambda t: "", "empty raw file"),
    ("cut", lambda t: t[:len(t) // 2], "not a whole ngspice raw file|truncated"),
    ("no_point_count", lambda t: re.sub(r"No. Points: .*\n", "", t), "no variable or point count"),
    ("value_nan", lambda t: t.replace("\t1.6\n", "\tnan\n", 1), "non-finite"),
    ("value_garbage", lambda t: t.replace("\t1.6\n", "\t1.6x\n", 1),
     "not a whole ngspice raw file"),
]


@pytest.mark.parametrize("edit,what", [g[1:] for g in RAW_GARBLES], ids=[g[0] for g in RAW_GARBLES])
def test_garbled_raw_file_is_refused(tmp_path, edit, what):
    """Every waveform and operating point (TRUTH, the chain's figures, the
    wire playback) comes through spice.read_raw."""
    good = _write_raw(tmp_path / "good.raw", {"time": np.array([0.0, 1e-12, 2e-12]),
                                              "v(y)": np.array([0.0, 1.6, 1.6])})
    assert spice.read_raw(good)["v(y)"][1] == 1.6
    bad = tmp_path / "bad.raw"
    bad.write_text(edit(good.read_text()))
    with pytest.raises(spice.SpiceError, match=re.escape(str(bad)) + ".*(" + what + ")"):
        spice.read_raw(bad)


def test_a_missing_tool_fails_the_run(tmp_path, monkeypatch):
    """ngspice or OpenSTA not there: the run raises, naming the tool."""
    monkeypatch.setattr(spice, "NGSPICE", str(tmp_path / "no-ngspice"))
    deck = tmp_path / "x.sp"
    deck.write_text("* nothing\n.end\n")
    with pytest.raises(spice.SpiceError, match="no-ngspice.*not on PATH"):
        spice.run(deck, tmp_path / "run")
    monkeypatch.setattr(sta, "STA", str(tmp_path / "no-sta"))
    with pytest.raises(sta.StaError, match="no-sta.*not on PATH"):
        sta.run(tmp_path / "x.tcl", tmp_path / "run")


def _fake_tool(tmp_path: Path, name: str, body: str) -> str:
    p = tmp_path / name
    p.write_text("#!/bin/sh\n" + body + "\n")
    p.chmod(p.stat().st_mode | stat.S_IXUSR)
    return str(p)


@pytest.mark.parametrize("body,what", [
    ('echo "agwire-path-rise"', "did not reach its end"),
    ('echo "agwire-sta-done"; exit 3', "exit code 3"),
    ('echo "Warning: x.lib line 1, default used"; echo "agwire-sta-done"', "warning/error"),
    ("", "did not reach its end"),
], ids=["no_sentinel", "exit_code", "warning", "no_output"])
def test_opensta_run_that_does_not_finish_cleanly_fails(tmp_path, monkeypatch, body, what):
    monkeypatch.setattr(sta, "STA", _fake_tool(tmp_path, "sta", body))
    script = tmp_path / "x.tcl"
    script.write_text("puts agwire-sta-done\n")
    with pytest.raises(sta.StaError, match=what):
        sta.run(script, tmp_path / "run")


@pytest.mark.parametrize("log,code,what", [
    ("Error on line 3 : r1 a b nan", 0, "Error on line 3"),
    ("doAnalyses: TRAN:  Timestep too small", 0, "Timestep too small"),
    ("", 1, "exit code 1"),
], ids=["error_line", "timestep", "exit_code"])
def test_ngspice_run_with_a_fault_fails(tmp_path, log, code, what):
    (tmp_path / "w.raw").write_text("partial")
    with pytest.raises(spice.SpiceError, match=what):
        spice.judge(log, code, Path("deck.sp"), tmp_path, ["w.raw"])
    assert not (tmp_path / "w.raw").exists()      # no partial raw left to be read
    with pytest.raises(spice.SpiceError, match="left no raw file"):
        spice.judge("", 0, Path("deck.sp"), tmp_path, ["w.raw"])


# -- TRUTH: the DC operating points ---------------------------------------------------

def _op_raw(path: Path, cell: arcs.Cell, out: float, drop: str | None = None) -> Path:
    vecs = {f"v({cell.output.lower()})": np.array([out])}
    vecs.update({f"i(v{p.lower()})": np.array([-1e-12]) for p in cell.power})
    vecs.pop(drop, None)
    return _write_raw(path, vecs)


def test_truth_table_fails_on_a_lost_or_garbled_operating_point(tmp_path):
    """TRUTH: a state's raw file without the output's vector, without a
    supply's, or missing; the DC output NaN; a state lost: the check raises."""
    import test_independent
    cell = arcs.cell(ISO)
    st = arcs.states(cell.inputs)[0]
    vdd = 1.6
    rail = vdd if cell.value(st) else 0.0
    good = dc.state(_op_raw(tmp_path / "s0.raw", cell, rail), st, cell, vdd, "iso at tt")
    assert good.output == rail and good.leakage > 0
    for drop in (f"v({cell.output.lower()})", f"i(v{cell.power[0].lower()})"):
        raw = _op_raw(tmp_path / "s1.raw", cell, rail, drop)
        with pytest.raises(spice.SpiceError, match="iso at tt, input state .*" + re.escape(drop)
                           + ".*" + re.escape(raw.name)):
            dc.state(raw, st, cell, vdd, "iso at tt")
    with pytest.raises(FileNotFoundError):
        dc.state(tmp_path / "gone.raw", st, cell, vdd, "iso at tt")
    states = [dc.State(s, vdd if cell.value(s) else 0.0, 1e-12) for s in arcs.states(cell.inputs)]
    ok = dc.States(cell, TARGET, vdd, states)
    dc.check_function(cell, ok)
    test_independent.test_truth_table({ISO: ok}, ISO)
    k = len(states) // 2
    bad = dc.States(cell, TARGET, vdd, [*states[:k], dc.State(states[k].inputs, NAN, 1e-12),
                                        *states[k + 1:]])
    with pytest.raises(arcs.FunctionError, match="gives nan V"):
        dc.check_function(cell, bad)
    with pytest.raises(arcs.FunctionError, match="gives nan V"):
        test_independent.test_truth_table({ISO: bad}, ISO)
    with pytest.raises(AssertionError):                     # a state lost
        test_independent.test_truth_table({ISO: dc.States(cell, TARGET, vdd, states[1:])}, ISO)


# -- the chain: OpenSTA report and ngspice run ----------------------------------------

@pytest.fixture(scope="module")
def chain_log(merged, tmp_path_factory):
    """One real OpenSTA report of the chain on the committed library."""
    d = tmp_path_factory.mktemp("chain_sta")
    chain.sta_paths(merged[chain.CORNER], d)
    return (d / "chain.log").read_text()


def _row(pin: str) -> str:
    return rf"^.*[\^v] {re.escape(pin)} \(.*\n"


STA_GARBLES = [
    ("empty_report", lambda t: "", "no section 'agwire-path-rise'"),
    ("section_removed", lambda t: t.replace("agwire-path-fall\n", ""),
     "no section 'agwire-path-fall'"),
    ("no_path", lambda t: re.sub(r"(agwire-path-rise\n)(?s:.*?)(agwire-path-fall)",
                                 r"\1No paths found.\n\2", t), "no path under 'agwire-path-rise'"),
    ("pin_row_removed", lambda t: re.sub(_row("X2/Y"), "", t, count=1, flags=re.M),
     "lacks pins ['X2/Y']"),
    ("value_nan", lambda t: re.sub(r"^(.*?)[0-9.]+(\s+[\^v] X3/Y \()", r"\1nan\2", t, count=1,
                                   flags=re.M), "lacks pins ['X3/Y']"),
    ("value_garbage", lambda t: re.sub(r"^(.*?)[0-9.]+(\s+[\^v] X1/Y \()", r"\g<1>1.2.3\2", t,
                                       count=1, flags=re.M), "row not read"),
]


def test_chain_report_as_printed_reads(chain_log):
    got = chain._paths(chain_log, Path("chain.tcl"))
    assert set(got["rise"].arrival) == set(chain.PATH)


@pytest.mark.parametrize("edit,what", [g[1:] for g in STA_GARBLES], ids=[g[0] for g in STA_GARBLES])
def test_garbled_chain_report_is_refused(chain_log, edit, what):
    """CHAIN_PATH, CHAIN_STAGE_DELAY, CHAIN_STAGE_SLEW: OpenSTA's side,
    each pin's arrival and slew, read from its report."""
    bad = edit(chain_log)
    assert bad != chain_log
    with pytest.raises(sta.StaError, match=re.escape(what)):
        chain._paths(bad, Path("chain.tcl"))


@pytest.fixture(scope="module")
def chain_nodes():
    return chain.pin_nodes(chain.read_nets(chain.SPEF))


def _chain_waves(nodes: dict[str, str], vdd: float) -> dict[str, np.ndarray]:
    """A clean synthetic chain run: each pin of the path a 40 ps linear edge,
    20 ps after the one before it, inverted at each cell's output."""
    t = np.arange(0.0, chain.TD + 2 * chain.HALF + 1e-12, 1e-12)
    path = [p for p in chain.PATH if p in nodes]
    w = {"time": t}
    for k, pin in enumerate(path):
        inv = sum(1 for p in path[:k + 1] if p.endswith("/Y")) % 2
        up = np.clip((t - chain.TD - 20e-12 * k) / 40e-12, 0, 1)
        down = np.clip((t - chain.TD - chain.HALF - 20e-12 * k) / 40e-12, 0, 1)
        v = vdd * (up - down)
        w[f"v({nodes[pin]})"] = vdd - v if inv else v
    return w


CHAIN_GARBLES = [
    ("output_vector_removed", lambda w, n: w.pop(f"v({n['X2/Y']})"), chain.ChainError,
     "holds no v("),
    ("input_vector_removed", lambda w, n: w.pop(f"v({n['in']})"), chain.ChainError,
     "holds no v("),
    ("time_removed", lambda w, n: w.pop("time"), chain.ChainError, "holds no time"),
    ("pin_never_switches", lambda w, n: w[f"v({n['X3/Y']})"].fill(0.0), MeasureError,
     "X3/Y"),
    ("pin_stuck_midway", lambda w, n: w.__setitem__(f"v({n['out']})",
                                                    np.minimum(w[f"v({n['out']})"], 1.0)),
     MeasureError, "out"),
    ("pin_nan", lambda w, n: w[f"v({n['X1/Y']})"].fill(NAN), MeasureError, "X1/Y"),
]


@pytest.mark.parametrize("edit,err,what", [g[1:] for g in CHAIN_GARBLES],
                         ids=[g[0] for g in CHAIN_GARBLES])
def test_garbled_chain_run_is_refused(kit, chain_nodes, tmp_path, edit, err, what):
    """The chain's ngspice side (CHAIN_PATH, CHAIN_STAGE_DELAY,
    CHAIN_STAGE_SLEW, CHAIN_CONVERGED, INPUT_SLEW): a pin's vector lost, a pin
    that never switches or does not settle, through a raw file as the run
    writes it."""
    vdd, hdr = 1.6, kit.header()
    w = _chain_waves(chain_nodes, vdd)
    raw = _write_raw(tmp_path / "chain.raw", w)
    good = chain.run_edges(spice.read_raw(raw), chain_nodes, hdr, vdd, "synthetic")
    assert good["rise"].slew["in"] > 0 and good["fall"].delay > 0
    edit(w, chain_nodes)
    # through a raw file where one can hold it (read_raw itself refuses a NaN)
    bad = (spice.read_raw(_write_raw(tmp_path / "bad.raw", w))
           if "time" in w and all(np.all(np.isfinite(v)) for v in w.values()) else w)
    with pytest.raises(err, match=re.escape(what)):
        chain.run_edges(bad, chain_nodes, hdr, vdd, "synthetic")


def test_chain_figures_that_are_not_numbers_fail(kit, chain_nodes):
    """What the chain's gates compare: a NaN arrival or slew fails them, a
    pin lost raises, through the chain tests' own functions."""
    import test_chain
    good = chain.run_edges(_chain_waves(chain_nodes, 1.6), chain_nodes, kit.header(), 1.6,
                           "synthetic")
    test_chain.test_ngspice_reference_is_converged(good, good)
    test_chain.test_path_stage_delays_and_slews(good, good)

    def spoilt(edit):
        bad = {k: chain.Edge(e.input_rising, dict(e.arrival), dict(e.slew)) for k, e in good.items()}
        edit(bad["rise"])
        return bad

    for name, edit in (("cell X2", lambda e: e.arrival.__setitem__("X2/Y", NAN)),
                       ("path", lambda e: e.arrival.__setitem__("out", NAN)),
                       ("slew X3/Y", lambda e: e.slew.__setitem__("X3/Y", NAN))):
        with pytest.raises(AssertionError, match=f"{name}.*past chain_reference_converged"):
            test_chain.test_ngspice_reference_is_converged(good, spoilt(edit))
        with pytest.raises(AssertionError, match=f"{name}.*past chain_"):
            test_chain.test_path_stage_delays_and_slews(spoilt(edit), good)
    with pytest.raises(gates.GateFailure, match="chain_input_slew.*not a finite number"):
        test_chain.test_input_slew_is_the_sta_input_transition(
            "rise", spoilt(lambda e: e.slew.__setitem__("in", NAN)))
    with pytest.raises(KeyError):                       # a pin lost
        test_chain.test_path_stage_delays_and_slews(
            good, spoilt(lambda e: e.arrival.pop("X2/Y")))


# -- the wire checks: SPEF and waveform ------------------------------------------------

SPEF_GARBLES = [
    ("resistor_nan", lambda t: re.sub(r"(\*RES\n1 \S+ \S+ )\S+", r"\1nan", t, count=1)),
    ("capacitor_garbage", lambda t: re.sub(r"(\*CAP\n1 \S+ )\S+", r"\1one", t, count=1)),
    ("net_removed", lambda t: t[:t.index("*D_NET")]),
    ("empty", lambda t: ""),
]


@pytest.mark.parametrize("edit", [g[1] for g in SPEF_GARBLES], ids=[g[0] for g in SPEF_GARBLES])
@pytest.mark.parametrize("case", ["stiff", "stage"])
def test_garbled_spef_fails_the_wire_checks(tmp_path, case, edit):
    """TWOPOLE_ROOT (the stiff tree) and PLAYBACK (the stage net): their
    SPEF garbled, the check raises before any simulation."""
    src, run = ((CASES / "stiff10.spef", wire_checks.stiff_check) if case == "stiff"
                else (CASES / "stage_net.spef", wire_checks.stage_check))
    bad = _garble(tmp_path, src, edit, name="garbled.spef")
    with pytest.raises((spef.SpefError, KeyError, IndexError)):
        run(tmp_path / "run", bad)
    assert not (tmp_path / "run").exists()          # nothing was simulated
    with pytest.raises(spef.SpefError, match="removed.spef"):
        run(tmp_path / "run", tmp_path / "removed.spef")


@pytest.mark.parametrize("wave", ["flat", "nan", "never_reaches"])
def test_a_wire_waveform_without_its_crossing_fails(wave):
    """PLAYBACK's and the wire checks' crossings: a waveform that does not
    reach the level is an error, not the run's first or last time."""
    t = np.linspace(0, 1e-9, 101)
    v = {"flat": np.zeros_like(t), "nan": np.full_like(t, NAN),
         "never_reaches": 0.45 * t / t[-1]}[wave]
    with pytest.raises(ValueError, match="does not cross"):
        sim.crossing(t, v, 0.5)


# -- a design SPEF case without its netlist -------------------------------------------

def test_a_spef_case_without_its_netlist_fails(tmp_path, monkeypatch):
    import test_sta
    (tmp_path / "design.spef").write_text("*SPEF\n")
    (tmp_path / "bad_thing.spef").write_text("*SPEF\n")     # an input-fault fixture
    monkeypatch.setattr(test_sta, "CASES", tmp_path)
    with pytest.raises(AssertionError, match=r"without their netlist.*design\.v"):
        test_sta._spef_cases()
    (tmp_path / "design.v").write_text("module design; endmodule\n")
    assert [s.name for s, _ in test_sta._spef_cases()] == ["design.spef"]
