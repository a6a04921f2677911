"""Pure math of the wire model: moments, Pade stability, two-pole explicit
delay, guards.  Section and equation numbers are those of "An Explicit
RC-Circuit Delay Approximation Based on the First Three Moments of the
Impulse Response" (Tutuianu, Dartu and Pileggi), the three-moment paper."""
from __future__ import annotations

import math

import numpy as np
import pytest

from agwire.wire import twopole as tp
from agwire.wire.exact import exact
from agwire.wire.moments import RCTree, TreeError
from agwire.wire.pade import pade2
from agwire.wire.trees import random_tree

ALPHAS = (0.1, 0.5, 0.9)


def _trees():
    rng = np.random.default_rng(11)
    return [random_tree(rng, int(rng.integers(3, 30)), rd, f"m{k}")
            for k, rd in enumerate((0.0, 0.0, 50.0, 300.0, 1000.0, 2000.0))]


def test_moments_match_eigen_poles_residues():
    worst = 0.0
    for t in _trees():
        m = t.moments()
        ex = exact(t)
        for n in ex.nodes:
            if n == t.driver and t.rdrv == 0.0:
                continue
            me = ex.moments(ex.index(n))
            worst = max(worst, float(np.max(np.abs((m[n] - me) / me))))
    print(f"moments vs eigen: worst relative difference {worst:.2e}")
    # Two exact routes in double precision; the eigen one sums residues of
    # both signs (a few decades of cancellation at most for these trees), so
    # agreement to 1e-9 leaves >= 4 decades of margin, while any real slip
    # (wrong shared path, sign, factor) is >= 1e-3.
    assert worst <= 1e-9


def test_elmore_equals_its_closed_form_sum():
    # src -rd- d -R1- a -R2- b, caps Cd, Ca, Cb
    rd, r1, r2, cd, ca, cb = 200.0, 50.0, 80.0, 1e-15, 3e-15, 7e-15
    t = RCTree("h", "d", [("d", "a", r1), ("a", "b", r2)], {"d": cd, "a": ca, "b": cb}, rd)
    el = t.elmore()
    want = rd * (cd + ca + cb) + r1 * (ca + cb) + r2 * cb
    # Section 2, eq. 1 written out for this tree: the same sum in another
    # order, so equal to a few ulps (1e-14 relative)
    assert abs(el["b"] - want) <= 1e-14 * want
    m = t.moments()["b"]
    assert m[0] == 1.0 and m[1] < 0 < m[2] and m[3] < 0  # eq. 6's signs (Section 3.1)


@pytest.mark.parametrize("res, caps, what", [
    ([("d", "a", 10.0), ("a", "b", 10.0), ("b", "d", 10.0)], {"a": 1e-15}, "loop"),
    ([("d", "a", 10.0), ("d", "a", 20.0)], {"a": 1e-15}, "loop"),
    ([("d", "a", 10.0), ("x", "y", 10.0)], {"a": 1e-15}, "floating"),
    ([("d", "a", 10.0)], {"a": 1e-15, "z": 2e-15}, "floating"),
    ([("d", "a", -10.0)], {"a": 1e-15}, "not finite"),
])
def test_non_trees_rejected(res, caps, what):
    with pytest.raises(TreeError, match=what):
        RCTree("bad", "d", res, caps, 0.0)


def test_pade_stability_flag():
    # A constructed unstable case: ratios m0/m1 = -1, m1/m2 = -0.5,
    # m2/m3 = -0.667 are not monotone, so d2 < 0 (Section 3.1, eq. 16): poles
    # of opposite sign.
    pd = pade2(1.0, -1.0, 2.0, -3.0)
    assert not pd.monotone and not pd.stable and pd.d2 < 0 and pd.poles is None
    # ... while Section 4's eqs. 26-28 still give two stable poles (the
    # three-moment paper's point).
    m = tp.two_pole(1.0, -1.0, 2.0, -3.0)
    assert m.p1 > 0 and m.p2 > 0
    # Moments of an exact two-pole system (poles 1 and 5 /s, residues from
    # m0 = 1): Pade must return those poles; 1e-12 relative is round-off on
    # the 2x2 solve of eq. 13 (Section 3.1) with O(1) condition.
    k1, k2, p1, p2 = 0.5, 2.5, 1.0, 5.0
    mom = [sum(k * (-1) ** j / p ** (j + 1) for k, p in ((k1, p1), (k2, p2))) for j in range(4)]
    pd = pade2(*mom)
    assert pd.stable and pd.monotone
    assert abs(pd.poles[0] + 1.0) <= 1e-12 and abs(pd.poles[1] + 5.0) <= 5e-12
    assert abs(pd.residues[0] - k1) <= 1e-12 and abs(pd.residues[1] - k2) <= 5e-12
    # Section 3.1, eq. 16: on real trees the monotone test and d2 > 0 coincide.
    for t in _trees():
        for n, m in t.moments().items():
            if m[1] != 0.0:
                pd = pade2(*m)
                assert pd.monotone == (pd.d2 > 0)


def test_explicit_vs_brentq_on_the_model():
    worst, used, total = 0.0, 0, 0
    for t in _trees():
        for n, m in t.moments().items():
            if m[1] == 0.0:
                continue
            d = tp.node_delay(m, ALPHAS)
            dr = tp.node_delay(m, ALPHAS, 30e-12)
            for dd, tt in ((d, None), (dr, 30e-12)):
                for a, c in zip(ALPHAS, dd.crossings):
                    total += 1
                    if c.fallback != "none":
                        continue
                    used += 1
                    ex = tp.exact_crossing(dd.model, a, tt)
                    worst = max(worst, abs(c.t - ex) / ex)
    print(f"explicit (t1 + one NR step) vs brentq on the two-pole model: worst {worst:.2e} "
          f"over {used} of {total} points where no fallback was taken")
    # The three-moment paper (Abstract): the explicit value is "consistently
    # within a fraction of 1 percent" of the exact model root.  1 % is that
    # claim's ceiling.
    assert worst <= 1e-2
    # and the explicit path must be the normal case, not the exception: at
    # least half of the points (the explicit method would be pointless if the
    # fallback carried most of them)
    assert used >= total / 2


def test_ramp_table_vs_direct_eq37():
    cs = np.concatenate([np.linspace(1e-6, 1 / math.e, 997),
                         1 / math.e - np.logspace(-12, -2, 50), np.logspace(-9, -3, 50)])
    err = max(abs(tp.eq37_table(c) - tp.eq37_direct(c)) for c in cs)
    print(f"eq. 37 table vs brentq: worst |u| difference {err:.2e}")
    # Linear interpolation over 2049 nodes in w on [0, 1] (h = 4.9e-4) of a
    # smooth u(w): error <= h^2/8 max|u''|, ~3e-8 |u''|; 1e-6 allows |u''| up
    # to 30.  In time it is 1e-6 / p1, below 1 fs for p1 >= 1e9 /s.
    assert err <= 1e-6
    # documented range: outside it the table answers None
    assert tp.eq37_table(0.0) is None and tp.eq37_table(1 / math.e + 1e-9) is None
    assert tp.eq37_table(-0.1) is None


def test_ramp_both_regions_against_brentq():
    m = tp.TwoPole(1e10, 8e10, 1.3e10, -2.4e10)    # k1/p1 + k2/p2 = 1.3 - 0.3 = 1
    seen = set()
    for tt in (5e-12, 50e-12, 500e-12):
        for a in ALPHAS:
            c = tp.explicit_crossing(m, a, tt)
            ex = tp.exact_crossing(m, a, tt)
            seen.add(c.t <= tt)
            if c.fallback == "none":
                # as in test_explicit_vs_brentq_on_the_model: the three-moment
                # paper's 1 % (Abstract)
                assert abs(c.t - ex) / ex <= 1e-2
            else:
                assert c.t == ex
    assert seen == {True, False}           # both regions of Section 5.2 (eqs. 37, 38) used


def test_guard_coincident_poles():
    # m1 = -1, m2 = 0.8, m3 = -0.8/1.5 gives ratio steps -0.25, -0.25: p2 = p1
    tau = 1e-11
    m = (1.0, -1.0 * tau, 0.8 * tau ** 2, -(0.8 / 1.5) * tau ** 3)
    with pytest.raises(tp.ModelError, match="coincident"):
        tp.two_pole(*m)
    d = tp.node_delay(m, ALPHAS)
    assert d.model is None
    assert [c.fallback for c in d.crossings] == ["coincident_poles->single_pole"] * 3
    # the single pole is the Elmore one: t50 = ln 2 * tau (to round-off)
    assert abs(d.crossings[1].t - math.log(2) * tau) <= 1e-9 * tau


def test_guard_negative_times_and_ranges():
    # t1 (Section 5.1, eq. 34) <= 0: k1 / ((1 - a) p1) = 1 at a = 0.5
    c = tp.explicit_crossing(tp.TwoPole(1.0, 10.0, 0.5, 5.0), 0.5)
    assert c.fallback == "t1_nonpositive->exact_twopole"
    assert c.t == tp.exact_crossing(tp.TwoPole(1.0, 10.0, 0.5, 5.0), 0.5)
    # Newton step lands at a negative time (ramp, Section 5.2, eq. 39)
    m = tp.TwoPole(1.0, 1.2, 0.3, 0.7 * 1.2)
    c = tp.explicit_crossing(m, 0.02, 0.1)
    assert c.fallback == "nr_negative->exact_twopole" and c.t > 0
    # Section 5.2, eq. 37: argument beyond the table (c > 1/e)
    m = tp.TwoPole(1.0, 1.2, 1.1, -0.1 * 1.2)
    c = tp.explicit_crossing(m, 0.02, 0.1)
    assert c.fallback == "ramp_table_out_of_range->exact_twopole"
    # dominant residue <= 0: Elmore single pole
    m = tp.TwoPole(1.0, 1.5, -0.5, 2.25)
    c = tp.explicit_crossing(m, 0.5)
    assert c.fallback == "k1_nonpositive->single_pole"
    # the RC-tree sign pattern is enforced on the public path
    with pytest.raises(tp.ModelError, match="alternate"):
        tp.node_delay((1.0, -1e-11, -1e-22, 1e-33))
    # a pin on the ideal source itself
    d = tp.node_delay((1.0, 0.0, 0.0, 0.0), ALPHAS, 40e-12)
    assert [c.fallback for c in d.crossings] == ["source_node"] * 3
    assert d.crossings[1].t == 20e-12
