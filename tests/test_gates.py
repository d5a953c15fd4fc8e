"""The pure verdicts: just past each limit on each side, one item failing among
passing ones, worst values on unequal inputs in both orders, nothing to judge."""
import itertools
import math

import pytest

from elasticdelay import config
from elasticdelay.gates import (Item, abs_error_item, judge_worst, reported_worst,
                                worst_error_item, worst_item)

REL, ABS = config.UNSEEN_REL, config.UNSEEN_ABS_NS


@pytest.mark.parametrize("ref", [0.2, 1.0, 3.0])          # where the relative part rules
def test_relative_side_just_inside_and_just_past(ref):
    assert worst_error_item("x", ref * (1 + REL * 0.999), ref).ok
    assert worst_error_item("x", ref * (1 - REL * 0.999), ref).ok
    assert not worst_error_item("x", ref * (1 + REL * 1.001), ref).ok
    assert not worst_error_item("x", ref * (1 - REL * 1.001), ref).ok


@pytest.mark.parametrize("ref", [0.005, 0.02, -0.01])     # where the 2 ps part rules
def test_absolute_side_just_inside_and_just_past(ref):
    assert worst_error_item("x", ref + ABS * 0.999, ref).ok
    assert worst_error_item("x", ref - ABS * 0.999, ref).ok
    assert not worst_error_item("x", ref + ABS * 1.001, ref).ok
    assert not worst_error_item("x", ref - ABS * 1.001, ref).ok


def test_the_boundary_between_the_two_parts():
    ref = ABS / REL                 # 40 ps: both parts allow 2 ps
    assert worst_error_item("x", ref + ABS * 0.999, ref).ok
    assert not worst_error_item("x", ref + ABS * 1.001, ref).ok


def test_non_finite_values_fail():
    assert not worst_error_item("x", math.nan, 1.0).ok
    assert not worst_error_item("x", 1.0, math.inf).ok


def _items(bad_at):
    vals = [1.0, 1.01, 0.99, 1.02]
    items = [worst_error_item(f"p{i}", v, 1.0) for i, v in enumerate(vals)]
    items.insert(bad_at, worst_error_item("bad", 1.0 + REL * 1.001, 1.0))
    return items


@pytest.mark.parametrize("bad_at", [0, 2, 4])
def test_one_item_failing_among_passing_ones_fails_and_is_named(bad_at):
    v = judge_worst("g", _items(bad_at))
    assert not v.passed
    assert [i.name for i in v.failures()] == ["bad"]
    assert "bad" in v.summary


def test_worst_is_reported_in_both_orders():
    a = worst_error_item("small", 1.01, 1.0)
    b = worst_error_item("large", 1.04, 1.0)
    for items in ([a, b], [b, a]):
        v = judge_worst("g", items)
        assert v.passed and "worst large" in v.summary


def test_nothing_to_judge_fails():
    assert not judge_worst("g", []).passed


def test_absolute_gate_just_inside_and_just_past_on_both_sides():
    """The calculator-vs-OpenSTA gate: |difference| <= config.CALC_STA_ABS_NS."""
    from elasticdelay.gates import abs_error_item
    lim = config.CALC_STA_ABS_NS
    for ref in (0.0, 0.3, 2.5):
        assert abs_error_item("x", ref + lim * 0.99, ref, lim).ok
        assert abs_error_item("x", ref - lim * 0.99, ref, lim).ok
        assert not abs_error_item("x", ref + lim * 1.01, ref, lim).ok
        assert not abs_error_item("x", ref - lim * 1.01, ref, lim).ok
    assert not abs_error_item("x", 0.3, None, lim).ok          # OpenSTA gave no value
    assert not abs_error_item("x", math.nan, 0.3, lim).ok
    items = [abs_error_item(f"p{k}", 0.1 * k, 0.1 * k, lim) for k in range(4)]
    items.insert(2, abs_error_item("bad", 0.5 + lim * 1.01, 0.5, lim))
    v = judge_worst("g", items)
    assert not v.passed and [i.name for i in v.failures()] == ["bad"]


def _item(name, error, limit):
    return Item(name, 0.0, 0.0, error, limit, error <= limit)


@pytest.mark.parametrize("a,b", [
    # (larger raw error, smaller error / limit), (smaller raw error, larger error / limit)
    (("A", 0.04, 0.05), ("B", 0.03, 0.02)),       # B misses its limit, A is inside
    (("A", 0.04, 0.05), ("B", 0.009, 0.01)),      # both inside: 0.8 and 0.9 of the limit
])
def test_worst_is_by_error_over_limit_in_every_order(a, b):
    """The worst item is the one furthest past (or nearest to) its own limit, not the
    one with the largest raw error, nor the least."""
    a, b, least = _item(*a), _item(*b), _item("least", 0.001, 0.05)
    for items in itertools.permutations([a, b, least]):
        assert worst_item(items) is b
        v = judge_worst("g", list(items))
        assert "worst B: error" in v.summary
        assert reported_worst(v) == ("B", b.error, b.limit)
        assert reported_worst(v).ratio == pytest.approx(b.error / b.limit)


def test_a_missing_value_is_the_worst_in_both_orders():
    ok = worst_error_item("near", 1.049, 1.0)
    for missing in (worst_error_item("gone", math.nan, 1.0), abs_error_item("none", 0.3, None, 1e-5),
                    Item("edge", math.nan, math.nan, math.inf, 0.0, False)):
        for items in ([ok, missing], [missing, ok]):
            assert worst_item(items) is missing
            v = judge_worst("g", items)
            assert not v.passed and f"worst {missing.name}:" in v.summary
            w = reported_worst(v)
            assert w.name == missing.name and w.error == math.inf and w.ratio == math.inf


def test_an_exact_match_with_a_zero_limit_is_not_the_worst():
    exact = Item("exact", 0.2, 0.2, 0.0, 0.0, True)
    near = _item("near", 0.04, 0.05)
    for items in ([exact, near], [near, exact]):
        assert worst_item(items) is near


def test_no_items_have_no_worst():
    assert worst_item([]) is None
    w = reported_worst(judge_worst("g", []))
    assert w.name is None and math.isnan(w.error) and math.isnan(w.limit)
