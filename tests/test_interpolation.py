"""Every table and waveform interpolation, read off the grid in both axes, in
the first, a middle and the last interval and past both ends, against the
closed form on the interval the point lies in (stated with each point, not
searched for).  The tables are not globally bilinear (linear in 1-D): every
other interval's formula gives another value at each point, so a lookup in
the wrong interval, on swapped axes, or clamped where it extrapolates (or
the reverse) misses.  Each such fault is planted in a copy of the product
file (tests/planted.py) and the same check must report it.

A function that has no answer past its ends by design (the sweep's log-log
interpolation, a sampled waveform read outside its record) must raise there.
"""
from __future__ import annotations

from itertools import product

import numpy as np
import pytest

from agwire import checks
from agwire.char import driver, reference, tables
from agwire.liberty import reader
from planted import Sub, import_patched

# Closed form and lookup order their few double operations differently: they
# agree to a few roundings of a double (1e-16 each).  A wrong interval, axis
# or clamp moves these tables' values by more than APART of their size
# (test_each_point_tells_its_interval_from_every_other), eight orders above.
REL = 1e-12
APART = 1e-4

# -- the tables -----------------------------------------------------------------
# Non-uniform axes in SI units, as the reader returns them: slews [s], loads [F].
XS = np.array([0.01, 0.04, 0.1, 0.3, 0.9]) * 1e-9
YS = np.array([0.5, 2.0, 5.0, 13.0, 30.0, 80.0]) * 1e-15

# (point, index of the interval it is read on): off the grid, in each place.
X_AT = {"slew below first": (0.004e-9, 0), "slew in first": (0.025e-9, 0),
        "slew in middle": (0.17e-9, 2), "slew in last": (0.62e-9, 3),
        "slew above last": (1.4e-9, 3)}
Y_AT = {"load below first": (0.2e-15, 0), "load in first": (1.3e-15, 0),
        "load in middle": (8.0e-15, 2), "load in last": (47e-15, 4),
        "load above last": (130e-15, 4)}


def _bilinear_f(x, y):
    """A bilinear function with four distinct terms: the lookup is exact on it
    everywhere, past the edges too (it extrapolates along the end cell)."""
    return 15e-12 + 0.35 * x + 3.1e3 * y + 2.0e11 * x * y


def _curved_f(x, y):
    """Not bilinear (square roots of each axis, in units of its last point):
    the cell read decides the value."""
    u, w = x / XS[-1], y / YS[-1]
    return _bilinear_f(x, y) + 40e-12 * np.sqrt(u) + 25e-12 * np.sqrt(w) + 30e-12 * np.sqrt(u * w)


VB = _bilinear_f(XS[:, None], YS[None, :])
VC = _curved_f(XS[:, None], YS[None, :])


def _cell(v, i, j, x, y):
    """The bilinear formula on cell (i, j)'s four corners, by areas."""
    x0, x1, y0, y1 = XS[i], XS[i + 1], YS[j], YS[j + 1]
    return (v[i, j] * (x1 - x) * (y1 - y) + v[i + 1, j] * (x - x0) * (y1 - y)
            + v[i, j + 1] * (x1 - x) * (y - y0) + v[i + 1, j + 1] * (x - x0) * (y - y0)
            ) / ((x1 - x0) * (y1 - y0))


def _line(xs, v, i, q):
    """The linear formula on interval i of a 1-D table (v may hold rows)."""
    x0, x1 = xs[i], xs[i + 1]
    return (v[i] * (x1 - q) + v[i + 1] * (q - x0)) / (x1 - x0)


def _close(got, want) -> bool:
    got, want = np.asarray(got, dtype=float), np.asarray(want, dtype=float)
    return got.shape == want.shape and bool(
        np.all(np.abs(got - want) <= REL * np.max(np.abs(want))))


def _call(fn, *a):
    """fn's answer, or the exception it raised (a miss unless one is wanted)."""
    try:
        return fn(*a)
    except Exception as e:        # noqa: BLE001: a crash is a miss, reported as one
        return e


def _plant(module: str, path: str, old: str, new: str, why: str, tmp_path):
    return import_patched(module, Sub(path, old, new, f"deliberate test bug: {why}"), tmp_path)


def _missed_where(misses: list[str], where: str) -> None:
    """The planted copy fails the check, at a point of the kind the fault touches."""
    assert misses, "the planted fault passed the check"
    assert any(where in m for m in misses), f"no miss at '{where}': {misses}"


# -- liberty.reader.lookup (bilinear, extrapolating as OpenSTA) -----------------

def _lookup_misses(lookup) -> list[str]:
    out = []
    for (xl, (x, i)), (yl, (y, j)) in product(X_AT.items(), Y_AT.items()):
        for name, v, want in (("bilinear table", VB, _bilinear_f(x, y)),
                              ("curved table", VC, _cell(VC, i, j, x, y))):
            got = _call(lookup, (XS, YS, v), x, y)
            if isinstance(got, Exception) or not _close(got, want):
                out.append(f"{name}, {xl}, {yl}: {got!r} against {want!r}")
    return out


def test_lookup_is_the_bilinear_formula_of_its_cell_and_extrapolates():
    assert len(set(VB.ravel())) == VB.size and len(set(VC.ravel())) == VC.size
    assert _lookup_misses(reader.lookup) == []


READER = "agwire/liberty/reader.py"
LOOKUP_FAULTS = {
    "axes swapped": ("    i, fx = seg(x, slew)\n    j, fy = seg(y, load)\n",
                     "    i, fx = seg(x, load)\n    j, fy = seg(y, slew)\n",
                     "the slew read on the load index and the load on the slew index",
                     "slew in middle"),
    "interval off by one": ("i = int(np.clip(np.searchsorted(axis, q) - 1, 0, len(axis) - 2))",
                            "i = int(np.clip(np.searchsorted(axis, q), 0, len(axis) - 2))",
                            "each point read on the cell after its own", "slew in middle"),
    "last interval lost": ("i = int(np.clip(np.searchsorted(axis, q) - 1, 0, len(axis) - 2))",
                           "i = int(np.clip(np.searchsorted(axis, q) - 1, 0, len(axis) - 3))",
                           "the last cell of each axis read on the one before",
                           "load in last"),
    "clamped": ("return i, (q - axis[i]) / (axis[i + 1] - axis[i])",
                "return i, min(max((q - axis[i]) / (axis[i + 1] - axis[i]), 0.0), 1.0)",
                "past an edge the edge value held, not extrapolated", "slew above last"),
}


@pytest.mark.parametrize("fault", LOOKUP_FAULTS)
def test_lookup_check_catches(fault, tmp_path):
    old, new, why, where = LOOKUP_FAULTS[fault]
    bad = _plant("agwire.liberty.reader", READER, old, new, f"lookup: {why}", tmp_path)
    _missed_where(_lookup_misses(bad.lookup), where)


# -- liberty.reader.lookup_1d ----------------------------------------------------

def _line_f(x):
    return 2e-15 + 3.7e-6 * x


def _curve_f(x):
    """Concave everywhere (a square root): no two intervals' lines meet near a point."""
    return 2e-15 + 3.7e-6 * x + 1.1e-10 * np.sqrt(x)


V1L, V1C = _line_f(XS), _curve_f(XS)


def _lookup_1d_misses(lookup_1d) -> list[str]:
    out = []
    for (xl, (x, i)) in X_AT.items():
        for name, v, want in (("line", V1L, _line_f(x)), ("curve", V1C, _line(XS, V1C, i, x))):
            got = _call(lookup_1d, (XS, v), x)
            if isinstance(got, Exception) or not _close(got, want):
                out.append(f"{name}, {xl}: {got!r} against {want!r}")
    return out


def test_lookup_1d_is_the_line_of_its_interval_and_extrapolates():
    assert _lookup_1d_misses(reader.lookup_1d) == []


LOOKUP_1D_FAULTS = {
    "interval off by one": ("i = int(np.clip(np.searchsorted(x, slew) - 1, 0, len(x) - 2))",
                            "i = int(np.clip(np.searchsorted(x, slew), 0, len(x) - 2))",
                            "each point read on the interval after its own", "slew in middle"),
    "last interval lost": ("i = int(np.clip(np.searchsorted(x, slew) - 1, 0, len(x) - 2))",
                           "i = int(np.clip(np.searchsorted(x, slew) - 1, 0, len(x) - 3))",
                           "the last interval read on the one before", "slew in last"),
    # np.interp holds the end values: what checks.py used before lookup_1d
    "clamped": ("return float((1 - f) * v[i] + f * v[i + 1])",
                "return float(np.interp(slew, x, v))",
                "past an end the end value held (np.interp), not extrapolated",
                "slew above last"),
}


def _plant_1d(fault, tmp_path):
    old, new, why, _ = LOOKUP_1D_FAULTS[fault]
    return _plant("agwire.liberty.reader", READER, old, new, f"lookup_1d: {why}", tmp_path)


@pytest.mark.parametrize("fault", LOOKUP_1D_FAULTS)
def test_lookup_1d_check_catches(fault, tmp_path):
    _missed_where(_lookup_1d_misses(_plant_1d(fault, tmp_path).lookup_1d),
                  LOOKUP_1D_FAULTS[fault][3])


# -- liberty.reader.load_slope (ro/wire_check's R_drv) ---------------------------

def _slope(v, i, j, x):
    """d/d load of cell (i, j)'s bilinear formula at slew x (linear in load)."""
    x0, x1, y0, y1 = XS[i], XS[i + 1], YS[j], YS[j + 1]
    return ((x1 - x) * (v[i, j + 1] - v[i, j]) + (x - x0) * (v[i + 1, j + 1] - v[i + 1, j])
            ) / ((x1 - x0) * (y1 - y0))


def _slope_misses(load_slope) -> list[str]:
    out = []
    for (xl, (x, i)), (yl, (y, j)) in product(X_AT.items(), Y_AT.items()):
        want = _slope(VC, i, j, x)
        got = _call(load_slope, (XS, YS, VC), x, y)
        if isinstance(got, Exception) or not _close(got, want):
            out.append(f"{xl}, {yl}: {got!r} against {want!r}")
    return out


def test_load_slope_is_the_slope_of_the_cell_the_load_lies_in():
    # the difference of two lookups a load interval apart: a few more
    # roundings than one lookup, well inside REL here
    assert _slope_misses(reader.load_slope) == []


SLOPE_FAULTS = {
    "axes swapped": ("    y = table[1]\n    j = int(", "    y = table[0]\n    j = int(",
                     "the load's interval searched on the slew index", "load in middle"),
    "interval off by one": ("j = int(np.clip(np.searchsorted(y, load) - 1, 0, len(y) - 2))",
                            "j = int(np.clip(np.searchsorted(y, load), 0, len(y) - 2))",
                            "the slope of the load interval after the load's", "load in middle"),
    "last interval lost": ("j = int(np.clip(np.searchsorted(y, load) - 1, 0, len(y) - 2))",
                           "j = int(np.clip(np.searchsorted(y, load) - 1, 0, len(y) - 3))",
                           "the last load interval's slope taken from the one before",
                           "load in last"),
}


@pytest.mark.parametrize("fault", SLOPE_FAULTS)
def test_load_slope_check_catches(fault, tmp_path):
    old, new, why, where = SLOPE_FAULTS[fault]
    bad = _plant("agwire.liberty.reader", READER, old, new, f"load_slope: {why}", tmp_path)
    _missed_where(_slope_misses(bad.load_slope), where)


# -- the driver waveform's rows: driver.Waveform.row and reference._edge ---------
# Square (5 slews x 5 fractions), so that a lookup along the wrong axis
# returns numbers rather than a shape error.  Each row has its own shape and
# an offset: no row is a scaled copy of another, and times are not linear in
# slew.

FRACTIONS = np.array([0.0, 0.2, 0.5, 0.8, 1.0])
TIMES = np.array([(1.25 + 0.07 * k * k) * s * FRACTIONS ** (1 + 0.15 * k)
                  + 4e-12 * np.sqrt(k + 1.0) * FRACTIONS ** 2
                  for k, s in enumerate(XS)])
# (slew, what the table gives there): the row of its interval; past an end,
# the end row stretched in proportion to the slew (a shape, not a trend).
ROW_AT = dict({k: (x, _line(XS, TIMES, i, x)) for k, (x, i) in X_AT.items()
               if "below" not in k and "above" not in k},
              **{"slew below first": (X_AT["slew below first"][0],
                                      TIMES[0] * X_AT["slew below first"][0] / XS[0]),
                 "slew above last": (X_AT["slew above last"][0],
                                     TIMES[-1] * X_AT["slew above last"][0] / XS[-1]),
                 "slew on last point": (XS[-1], TIMES[-1])})


def _row_misses(row) -> list[str]:
    out = []
    for label, (x, want) in ROW_AT.items():
        got = _call(row, x)
        if isinstance(got, Exception) or not _close(got, want):
            out.append(f"{label}: {got!r} against {want!r}")
    return out


def _wave(mod):
    return mod.Waveform("w", XS.copy(), FRACTIONS.copy(), TIMES.copy())


def test_waveform_row_interpolates_in_slew_and_stretches_past_the_ends():
    assert np.all(np.diff(TIMES, axis=1) > 0) and len(set(TIMES[:, 1:].ravel())) == 20
    assert _row_misses(_wave(driver).row) == []


DRIVER = "agwire/char/driver.py"
ROW_FAULTS = {
    "axes swapped": ("return (1 - f) * self.times[i] + f * self.times[i + 1]",
                     "return (1 - f) * self.times[:, i] + f * self.times[:, i + 1]",
                     "columns (fractions) read as the slew rows", "slew in middle"),
    "interval off by one": ("i = int(np.searchsorted(s, slew)) - 1",
                            "i = int(np.searchsorted(s, slew))",
                            "each slew read on the interval after its own", "slew in middle"),
    "last interval stretched": ("if slew >= s[-1]:", "if slew >= s[-2]:",
                                "the last interval given the stretched end row",
                                "slew in last"),
    "clamped above": ("return self.times[-1] * (slew / s[-1])", "return self.times[-1]",
                      "past the last slew the last row held, not stretched",
                      "slew above last"),
    "extrapolated below": ("return self.times[0] * (slew / s[0])",
                           "return self.times[0] + (slew - s[0]) / (s[1] - s[0]) "
                           "* (self.times[1] - self.times[0])",
                           "below the first slew the first interval's trend, not the "
                           "first row stretched", "slew below first"),
}


@pytest.mark.parametrize("fault", ROW_FAULTS)
def test_waveform_row_check_catches(fault, tmp_path):
    old, new, why, where = ROW_FAULTS[fault]
    bad = _plant("agwire.char.driver", DRIVER, old, new, f"Waveform.row: {why}", tmp_path)
    _missed_where(_row_misses(_wave(bad).row), where)


def test_reference_edge_is_the_same_lookup_on_more_than_two_rows():
    w = _wave(driver)
    assert _row_misses(lambda x: reference._edge(w, x)) == []


REFERENCE = "agwire/char/reference.py"
EDGE_FAULTS = {
    "axes swapped": ("for col in rows.T])", "for col in rows])",
                     "rows (slews) read as the fraction columns", "slew in middle"),
    "interval off by one": ("np.interp(slew, s, col)", "np.interp(slew, s[1:], col[:-1])",
                            "each column's times paired with the next slew",
                            "slew in middle"),
    "last interval lost": ("np.interp(slew, s, col)", "np.interp(slew, s[:-1], col[:-1])",
                           "the last interval dropped (np.interp holds the row before)",
                           "slew in last"),
    "clamped above": ("return rows[-1] * (slew / s[-1])", "return rows[-1]",
                      "past the last slew the last row held, not stretched",
                      "slew above last"),
    "clamped below": ("return rows[0] * (slew / s[0])", "return rows[0]",
                      "below the first slew the first row held, not stretched",
                      "slew below first"),
}


@pytest.mark.parametrize("fault", EDGE_FAULTS)
def test_reference_edge_check_catches(fault, tmp_path):
    old, new, why, where = EDGE_FAULTS[fault]
    bad = _plant("agwire.char.reference", REFERENCE, old, new, f"_edge: {why}", tmp_path)
    w = _wave(driver)
    _missed_where(_row_misses(lambda x: bad._edge(w, x)), where)


# -- driver._log_log: the sweep's load for an index slew -------------------------
# Slews [s] growing with loads [F] on the driver sweep; the log-log slope
# differs in every interval, so each interval's power law is its own.
SW_S = np.array([12.0, 15.0, 22.0, 60.0, 110.0, 330.0]) * 1e-12
SW_C = np.array([0.1, 0.35, 1.0, 4.0, 9.0, 30.0]) * 1e-15
SW_AT = {"in first": (13.1e-12, 0), "in middle": (41e-12, 2), "in last": (250e-12, 4),
         "on first point": (SW_S[0], 0), "on last point": (SW_S[-1], 4)}
SW_OUT = {"below first": 9e-12, "above last": 400e-12}


def _power_law(i, x):
    """The power law through sweep points i and i + 1."""
    p = np.log(SW_C[i + 1] / SW_C[i]) / np.log(SW_S[i + 1] / SW_S[i])
    return SW_C[i] * (x / SW_S[i]) ** p


def _log_log_misses(mod) -> list[str]:
    out = []
    pure_c = 2.0e-6 * SW_S ** 1.37      # one power law: exact on every interval
    for label, (x, i) in SW_AT.items():
        for name, c, want in (("power law", pure_c, 2.0e-6 * x ** 1.37),
                              ("sweep", SW_C, _power_law(i, x))):
            got = _call(mod._log_log, x, SW_S, c)
            if isinstance(got, Exception) or not _close(got, want):
                out.append(f"{name}, {label}: {got!r} against {want!r}")
    for label, x in SW_OUT.items():      # no answer outside the sweep
        got = _call(mod._log_log, x, SW_S, SW_C)
        if not (isinstance(got, mod.DriverError) and "outside the sweep" in str(got)):
            out.append(f"{label}: {got!r}, not an error")
    return out


def test_log_log_is_the_power_law_of_its_interval_and_has_no_answer_outside():
    assert _log_log_misses(driver) == []


LOG_LOG_FAULTS = {
    "axes swapped": ("np.interp(np.log(x), np.log(xs), np.log(ys))",
                     "np.interp(np.log(x), np.log(ys), np.log(xs))",
                     "the slew looked up on the load axis", "in middle"),
    "interval off by one": ("np.interp(np.log(x), np.log(xs), np.log(ys))",
                            "np.interp(np.log(x), np.log(xs[1:]), np.log(ys[:-1]))",
                            "each sweep slew paired with the load before its own",
                            "in middle"),
    "clamped": ("if not xs[0] <= x <= xs[-1]:", "if False:",
                "outside the sweep np.interp's end value, not an error", "above last"),
    "linear, not log-log": ("float(np.exp(np.interp(np.log(x), np.log(xs), np.log(ys))))",
                            "float(np.interp(x, xs, ys))",
                            "linear in slew and load instead of in their logs",
                            "in middle"),
}


@pytest.mark.parametrize("fault", LOG_LOG_FAULTS)
def test_log_log_check_catches(fault, tmp_path):
    old, new, why, where = LOG_LOG_FAULTS[fault]
    bad = _plant("agwire.char.driver", DRIVER, old, new, f"_log_log: {why}", tmp_path)
    _missed_where(_log_log_misses(bad), where)


# -- tables._sample: a sampled waveform's value at a time -------------------------

WT = np.array([0.0, 3.0, 7.0, 20.0, 26.0, 50.0]) * 1e-12
WV = np.array([0.02, 0.11, 0.5, 1.2, 1.45, 1.58])
WAVE_AT = {"in first": (1.2e-12, 0), "in middle": (12e-12, 2), "in last": (41e-12, 4),
           "on first sample": (0.0, 0), "on last sample": (50e-12, 4)}
WAVE_OUT = {"before the record": -1e-12, "after the record": 51e-12}


def _sample_misses(mod) -> list[str]:
    out = []
    for label, (at, i) in WAVE_AT.items():
        want = _line(WT, WV, i, at)
        got = _call(mod._sample, WT, WV, at, "w")
        if isinstance(got, Exception) or not _close(got, want):
            out.append(f"{label}: {got!r} against {want!r}")
    for label, at in WAVE_OUT.items():
        got = _call(mod._sample, WT, WV, at, "w")
        if not (isinstance(got, mod.measure.MeasureError) and "outside the record" in str(got)):
            out.append(f"{label}: {got!r}, not an error")
    return out


def test_sample_is_the_line_between_its_samples_and_has_no_answer_outside():
    assert _sample_misses(tables) == []


TABLES = "agwire/char/tables.py"
SAMPLE_FAULTS = {
    "axes swapped": ("return float(np.interp(at, t, v))", "return float(np.interp(at, v, t))",
                     "the time looked up among the voltages", "in middle"),
    "interval off by one": ("return float(np.interp(at, t, v))",
                            "return float(np.interp(at, t[1:], v[:-1]))",
                            "each time paired with the sample before its own", "in middle"),
    "last interval lost": ("return float(np.interp(at, t, v))",
                           "return float(np.interp(at, t[:-1], v[:-1]))",
                           "the last interval dropped (the sample before held)", "in last"),
    "clamped": ("if not t[0] <= at <= t[-1]:", "if False:",
                "outside the record the end sample, not an error", "after the record"),
}


@pytest.mark.parametrize("fault", SAMPLE_FAULTS)
def test_sample_check_catches(fault, tmp_path):
    old, new, why, where = SAMPLE_FAULTS[fault]
    bad = _plant("agwire.char.tables", TABLES, old, new, f"_sample: {why}", tmp_path)
    _missed_where(_sample_misses(bad), where)


# -- checks: the kit's input-pin energy and its add-back, read by lookup_1d -------
# Both read a 1-D table as a timing tool does, through reader.lookup_1d; each
# planted lookup_1d fault is put in the path the checks take.

PIN_X = XS
PIN_V = {"rise_power": _curve_f(XS), "fall_power": 0.6 * _curve_f(XS) + 3e-16 * np.arange(5)}
# The kit's slews: the ends just past ours by less than checks.RANGE_SLACK
# (read by extrapolation), one in the first, a middle and the last interval,
# and one far past our range (not compared).
EDGE_SLACK = 0.5 * checks.RANGE_SLACK
KIT_PIN_AT = [(XS[0] * (1 - EDGE_SLACK), 0), (0.025e-9, 0), (0.17e-9, 2), (0.62e-9, 3),
              (XS[-1] * (1 + EDGE_SLACK), 3)]
KIT_PIN_X = np.array([x for x, _ in KIT_PIN_AT] + [1.4e-9])
KIT_PIN_V = {n: np.linspace(1.1, 1.9, 6) * 1e-15 * (1 + 0.3 * k)
             for k, n in enumerate(checks.POWER)}


def _pin_power_misses() -> list[str]:
    ours = {n: (PIN_X, PIN_V[n]) for n in checks.POWER}
    kit = {n: (KIT_PIN_X, KIT_PIN_V[n]) for n in checks.POWER}
    got = _call(checks.pin_power_against_kit, ours, kit)
    if isinstance(got, Exception):
        return [f"pin_power_against_kit: {got!r}"]
    out = []
    labels = ("below first", "in first", "in middle", "in last", "above last")
    for n in checks.POWER:
        want = [_line(PIN_X, PIN_V[n], i, x) / KIT_PIN_V[n][k] - 1
                for k, (x, i) in enumerate(KIT_PIN_AT)]
        g = got.per_table[n]
        if len(g) != len(want):
            out.append(f"{n}: {len(g)} points compared, not {len(want)}")
            continue
        # an error's size is ~0.1-1: REL of 1 is below a rounding of either side
        out += [f"{n} {labels[k]}: {a!r} against {b!r}" for k, (a, b) in enumerate(zip(g, want))
                if abs(a - b) > REL]
    return out


# The kit's output tables (2-D) and its input-pin tables to add back, on a
# slew index that covers less than the output table's: the add-back is
# read past both ends of the pin's table.
OUT_F = {"rise_power": lambda x, y: 1.5e-15 + 2e-6 * x + 0.9 * y + 4e9 * x * y,
         "fall_power": lambda x, y: 0.7e-15 + 1e-6 * x + 1.2 * y + 1e9 * x * y}
KIT_X = np.array([0.02, 0.06, 0.2, 0.42, 0.62]) * 1e-9
KIT_Y = np.array([1.3, 8.0, 47.0]) * 1e-15
ADD_X = np.array([0.04, 0.1, 0.3, 0.5]) * 1e-9
ADD_AT = [0, 0, 1, 2, 2]        # interval of ADD_X each KIT_X is read on
ADD_LABEL = ("below first", "in first", "in middle", "in last", "above last")
ADD_V = {"rise_power": np.array([0.31, 0.52, 0.47, 0.95]) * 1e-15,
         "fall_power": np.array([0.12, 0.44, 0.61, 0.58]) * 1e-15}
VDD = 1.6


def _kit_out(name):
    return 0.8 * OUT_F[name](KIT_X[:, None], KIT_Y[None, :]) + 1e-16 * np.arange(15).reshape(5, 3)


def _power_misses() -> list[str]:
    ours = {n: (XS, YS, OUT_F[n](XS[:, None], YS[None, :])) for n in checks.POWER}
    kit = {n: (KIT_X, KIT_Y, _kit_out(n)) for n in checks.POWER}
    pin = {n: (ADD_X, ADD_V[n]) for n in checks.POWER}
    out = []
    for inverting in (False, True):
        got = _call(checks.power_against_kit, ours, kit, VDD, pin, inverting)
        if isinstance(got, Exception):
            out.append(f"power_against_kit: {got!r}")
            continue
        for n in checks.POWER:
            # an inverting arc's output edge is made by the input's other edge
            e = n if not inverting else ("fall_power" if n == "rise_power" else "rise_power")
            kv = _kit_out(n)
            want = {}
            for (i, x), (j, y) in product(enumerate(KIT_X), enumerate(KIT_Y)):
                k = kv[i, j] + _line(ADD_X, ADD_V[e], ADD_AT[i], x)
                want[ADD_LABEL[i], j] = (OUT_F[n](x, y) - k) / max(abs(k), 0.5 * y * VDD ** 2)
            g = got.per_table[n]
            if len(g) != len(want):
                out.append(f"{n}: {len(g)} points compared, not {len(want)}")
                continue
            out += [f"{n} inverting={inverting} slew {lab} load {j}: {a!r} against {b!r}"
                    for a, ((lab, j), b) in zip(g, want.items()) if abs(a - b) > REL]
    return out


def test_pin_power_against_kit_reads_ours_by_lookup_1d():
    assert _pin_power_misses() == []


def test_power_against_kit_adds_back_the_pin_energy_extrapolated():
    assert _power_misses() == []


@pytest.mark.parametrize("fault", LOOKUP_1D_FAULTS)
def test_checks_through_lookup_1d_catch(fault, tmp_path, monkeypatch):
    bad = _plant_1d(fault, tmp_path)
    # the checks import lookup_1d from agwire.liberty.reader when they run:
    # the planted copy's function takes its place there for this test only
    monkeypatch.setattr(reader, "lookup_1d", bad.lookup_1d)
    where = {"interval off by one": "in middle", "last interval lost": "in last",
             "clamped": "above last"}[fault]
    _missed_where(_power_misses(), where)
    _missed_where(_pin_power_misses(), where)


# -- the tables tell each interval from every other ------------------------------

def test_each_point_tells_its_interval_from_every_other():
    """At every point, every other interval's (cell's) formula, and the end
    value a clamp would hold, lie more than APART from the right one: the
    checks above can see a wrong interval or a clamp."""
    def apart(a, b):
        return np.max(np.abs(np.asarray(a) - b)) > APART * np.max(np.abs(b))

    for (xl, (x, i)), (yl, (y, j)) in product(X_AT.items(), Y_AT.items()):
        want = _cell(VC, i, j, x, y)
        for a, b in product(range(len(XS) - 1), range(len(YS) - 1)):
            assert (a, b) == (i, j) or apart(_cell(VC, a, b, x, y), want), (xl, yl, a, b)
            assert (a, b) == (i, j) or apart(_slope(VC, a, b, x), _slope(VC, i, j, x)) \
                or b == j, (xl, yl, a, b)
    for xl, (x, i) in X_AT.items():
        for tab in (V1C, TIMES):
            want = _line(XS, tab, i, x)
            assert all(a == i or apart(_line(XS, tab, a, x), want) for a in range(len(XS) - 1))
        if "below" in xl or "above" in xl:
            end = 0 if "below" in xl else -1
            assert apart(V1C[end], _line(XS, V1C, i, x))
            assert apart(TIMES[end], ROW_AT[xl][1])
    for label, (at, i) in WAVE_AT.items():
        if "on" not in label:
            assert all(a == i or apart(_line(WT, WV, a, at), _line(WT, WV, i, at))
                       for a in range(len(WT) - 1)), label
    for label, (x, i) in SW_AT.items():
        if "on" not in label:
            assert all(a == i or apart(_power_law(a, x), _power_law(i, x))
                       for a in range(len(SW_S) - 1)), label
