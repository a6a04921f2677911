"""Measurements on waveforms: threshold crossings, delay, transition, charge.

Thresholds are fractions of the supply taken from the kit's Liberty header.
A crossing that is not there is an error, never a default.
"""
from __future__ import annotations

import numpy as np


class MeasureError(RuntimeError):
    pass


class WindowError(MeasureError):
    """A waveform not where it must be by the end of its window: the window
    is too short for the edge (a slow corner), or the cell does not switch."""


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool,
             after: float = 0.0, what: str = "") -> float:
    """First time after `after` at which v crosses `level` in one direction.

    Linear interpolation between the two samples either side.
    """
    # Start at the sample interval that holds `after`: a crossing inside it,
    # past `after`, counts (two thresholds can fall in one interval).
    i0 = max(int(np.searchsorted(t, after, side="right")) - 1, 0)
    tt, vv = t[i0:], v[i0:]
    if len(tt) < 2:
        raise MeasureError(f"{what}: no samples after t={after:g}")
    d = vv - level
    if rising:
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    for k in idx:
        tc = float(tt[k] + (level - vv[k]) * (tt[k + 1] - tt[k]) / (vv[k + 1] - vv[k]))
        if tc >= after:
            return tc
    raise MeasureError(f"{what}: no {'rising' if rising else 'falling'} crossing of "
                       f"{level:g} after t={after:g}")


def edge(t, vin, vout, vdd, in_rising: bool, out_rising: bool, hdr, after: float,
         what: str = "") -> tuple[float, float]:
    """(delay, transition) of one arc edge at the header's thresholds.

    Delay: input at input_threshold to output at output_threshold.
    Transition: the time between the slew thresholds over
    slew_derate_from_library: Liberty's values times the derate are the
    times between the thresholds (the reference manual's definition).
    """
    in_pct = hdr.input_threshold_pct_rise if in_rising else hdr.input_threshold_pct_fall
    out_pct = hdr.output_threshold_pct_rise if out_rising else hdr.output_threshold_pct_fall
    lo_pct = hdr.slew_lower_threshold_pct_rise if out_rising else hdr.slew_lower_threshold_pct_fall
    hi_pct = hdr.slew_upper_threshold_pct_rise if out_rising else hdr.slew_upper_threshold_pct_fall
    t_in = crossing(t, vin, vdd * in_pct / 100, in_rising, after, what + " input")
    t_out = crossing(t, vout, vdd * out_pct / 100, out_rising, after, what + " output")
    # The transition's first threshold is the one the output reaches first.
    first, second = (lo_pct, hi_pct) if out_rising else (hi_pct, lo_pct)
    t_a = crossing(t, vout, vdd * first / 100, out_rising, after, what + " output slew")
    t_b = crossing(t, vout, vdd * second / 100, out_rising, t_a, what + " output slew")
    return t_out - t_in, (t_b - t_a) / hdr.slew_derate_from_library


def ramp_time(slew: float, hdr, rising: bool) -> float:
    """0-100 % time of a linear ramp whose Liberty transition is `slew`."""
    lo = hdr.slew_lower_threshold_pct_rise if rising else hdr.slew_lower_threshold_pct_fall
    hi = hdr.slew_upper_threshold_pct_rise if rising else hdr.slew_upper_threshold_pct_fall
    return slew * hdr.slew_derate_from_library / ((hi - lo) / 100)


def charge(t: np.ndarray, i: np.ndarray, t0: float, t1: float) -> float:
    """Integral of i over [t0, t1] (trapezoid on the simulator's own points)."""
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    return float(np.trapezoid(np.interp(grid, t, i), grid))


def settled(v: np.ndarray, t: np.ndarray, t_end: float, target: float, vdd: float,
            frac: float, what: str) -> None:
    """The waveform must sit within frac*vdd of its rail at t_end."""
    val = float(np.interp(t_end, t, v))
    if not abs(val - target) <= frac * vdd:     # a NaN is not settled either
        raise WindowError(f"{what}: output at {val:.4g} V, not within {frac:.0%} of "
                           f"{target:g} V at t={t_end:g}; the window is too short")
