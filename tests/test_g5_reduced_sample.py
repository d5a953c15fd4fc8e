"""The g5v0d10v5 inverter in CI: characterised afresh at a reduced fixed sample
(config.G5_CI_SAMPLE: 3 supplies x 3 temperatures x 3 slews x 3 loads, each a node of
the main job's sample) and compared, value by value, with what the main job measured
at the same points (tests/cases/g5_reduced_sample.json, written by
studies/g5_ci_values.py from the main job's model file; its "run" field names that
run).  The committed g5v0d10v5 library itself is checked against the independent
reference by CI's main-job run (tests/test_pipeline.py).

Without ngspice: the case file holds the reduced sample config gives, every point of
it and finite values; gates.judge_rerun fails a value just past its relative limit
and just past its absolute floor (above and below), one point failing while the rest
pass in both orders, a missing, extra, doubled or garbled point, and a missing value.
"""
from __future__ import annotations

import copy
import itertools
import json
import math
from pathlib import Path

import pytest

from elasticdelay import config
from elasticdelay import family_5v0 as fam
from elasticdelay.gates import judge_rerun
from elasticdelay.liberty.tables import TABLES

CASE = Path(__file__).parent / "cases" / "g5_reduced_sample.json"
KEYS = ("vdd", "temp", "slew", "load")
CAP_KEYS = ("vdd", "temp")
CAPS = ("rise_capacitance", "fall_capacitance")
ARC_VALUES = {n: config.G5_CI_ABS_NS for n in TABLES}
CAP_VALUES = {n: config.G5_CI_ABS_PF for n in CAPS}


def committed() -> dict:
    return json.loads(CASE.read_text())


def judge_points(old: list, new: list):
    return judge_rerun("g5 re-run", old, new, KEYS, ARC_VALUES, config.G5_CI_REL)


# ------------------------------------------------------------------ without ngspice

def test_case_file_holds_the_reduced_sample():
    doc = committed()
    s = config.G5_CI_SAMPLE
    assert doc["sample"] == {k: list(v) for k, v in s.items()}
    assert doc["run"].strip() and "elasticdelay" in doc["run"]
    want = set(itertools.product(s["v_levels"], s["t_levels"], s["slews"], s["loads"]))
    got = [tuple(p[k] for k in KEYS) for p in doc["points"]]
    assert len(got) == len(want) == 81 and set(got) == want
    assert {(c["vdd"], c["temp"]) for c in doc["pin_cap"]} == set(
        itertools.product(s["v_levels"], s["t_levels"]))
    for p in doc["points"]:
        for n in TABLES:
            # a delay may be below zero (a slow input into a small load: the output
            # crosses 50% before the input does); a transition may not
            assert math.isfinite(p[n]) and p[n] != 0, (p, n)
            assert "transition" not in n or p[n] > 0, (p, n)
    for c in doc["pin_cap"]:
        for n in CAPS:
            assert math.isfinite(c[n]) and c[n] > 0, (c, n)


def test_reduced_sample_is_nodes_of_the_full_sample():
    s = config.G5_CI_SAMPLE
    for key, full in (("v_levels", fam.FIT_VDD), ("t_levels", fam.FIT_TEMP),
                      ("slews", fam.SIM_SLEWS), ("loads", fam.SIM_LOADS)):
        assert set(s[key]) <= set(full), key
        assert s[key][0] == full[0] and s[key][-1] == full[-1], key
        assert len(s[key]) == 3


def _rows():
    return [{"vdd": 2.5, "temp": -30.0, "slew": 0.1, "load": 0.01, "cell_rise": 0.2,
             "cell_fall": 0.15, "rise_transition": 0.3, "fall_transition": 0.25},
            {"vdd": 5.0, "temp": 120.0, "slew": 0.1, "load": 0.01, "cell_rise": 0.05,
             "cell_fall": 0.04, "rise_transition": 0.06, "fall_transition": 0.0005}]


def test_identical_values_pass():
    v = judge_points(_rows(), _rows())
    assert v.passed, v.text()
    assert len(v.items) == 8


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("factor,ok", [(1.01, False), (0.99, True)], ids=["past", "inside"])
def test_relative_limit_each_side(sign, factor, ok):
    """cell_rise 0.2 ns: the limit is 0.1% (0.0002 ns > the 1e-4 ns floor)."""
    new = _rows()
    new[0]["cell_rise"] = 0.2 * (1 + sign * config.G5_CI_REL * factor)
    v = judge_points(_rows(), new)
    assert v.passed is ok, v.text()
    assert [i.name for i in v.items if not i.ok] == ([] if ok else
                                                     ["vdd=2.5, temp=-30, slew=0.1, load=0.01 cell_rise"])


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("factor,ok", [(1.01, False), (0.99, True)], ids=["past", "inside"])
def test_absolute_floor_each_side(sign, factor, ok):
    """fall_transition 0.0005 ns: 0.1% of it is 5e-7 ns, the floor 1e-4 ns governs."""
    new = _rows()
    new[1]["fall_transition"] = 0.0005 + sign * config.G5_CI_ABS_NS * factor
    v = judge_points(_rows(), new)
    assert v.passed is ok, v.text()


@pytest.mark.parametrize("first", [0, 1])
def test_one_point_failing_while_the_rest_pass_in_both_orders(first):
    old, new = _rows(), _rows()
    new[first]["cell_fall"] *= 1.01
    order = [first, 1 - first]
    v = judge_points([old[i] for i in order], [new[i] for i in order])
    assert not v.passed
    bad = [i.name for i in v.items if not i.ok]
    assert len(bad) == 1 and bad[0].endswith("cell_fall")
    assert (f"vdd={old[first]['vdd']:g}," in bad[0])


def test_missing_extra_doubled_garbled_points_and_values_fail():
    old = _rows()
    # a committed point not run afresh
    assert not judge_points(old, old[:1]).passed
    # a fresh point the committed run does not hold
    extra = _rows() + [dict(_rows()[0], vdd=3.3)]
    assert not judge_points(old, extra).passed
    # a point given twice
    assert not judge_points(old, _rows() + _rows()[:1]).passed
    assert not judge_points(_rows() + _rows()[:1], old).passed
    # a garbled point (a key not a number) and a missing key
    g = _rows()
    g[0]["vdd"] = "2.5V"
    assert not judge_points(old, g).passed
    g = _rows()
    del g[1]["load"]
    assert not judge_points(old, g).passed
    # a missing value, a nan, an inf, in either file
    for bad in (None, float("nan"), float("inf")):
        for which in ("old", "new"):
            a, b = _rows(), _rows()
            (a if which == "old" else b)[0]["rise_transition"] = bad
            v = judge_points(a, b)
            assert not v.passed, (bad, which)
    # nothing at all
    assert not judge_points([], []).passed


def test_garbled_case_file_fails(tmp_path):
    """The case file without its points or with a value removed: the comparison fails."""
    doc = committed()
    broken = copy.deepcopy(doc)
    del broken["points"][5]["cell_fall"]
    v = judge_points(broken["points"], doc["points"])
    assert not v.passed
    v = judge_points(doc["points"][:-1], doc["points"])
    assert not v.passed


# ------------------------------------------------------------------ with ngspice

@pytest.mark.ngspice
def test_g5_reduced_sample_afresh_matches_the_main_job(tmp_path, kit, header):
    from elasticdelay.cells import get_cell
    from elasticdelay.characterise import characterise_arc, drivers_at
    from elasticdelay.runner import SessionRunner
    s = config.G5_CI_SAMPLE
    cell = get_cell(fam.CELL_NAME)
    (arc,) = cell.arcs
    runner = SessionRunner(kit, work=tmp_path / "work")
    v_levels, t_levels = list(s["v_levels"]), list(s["t_levels"])
    driver = drivers_at(runner, kit, header, [(v, t) for v in v_levels for t in t_levels],
                        fam.FLAVOUR)
    samples, caps = characterise_arc(runner, cell, arc, fam.FLAVOUR, kit, header, v_levels,
                                     t_levels, list(s["slews"]), list(s["loads"]), driver=driver)
    fresh, fresh_caps = [], []
    for a, v in enumerate(v_levels):
        for b, t in enumerate(t_levels):
            fresh_caps.append({"vdd": v, "temp": t, **{n: float(caps[n][a, b]) for n in CAPS}})
            for c, sl in enumerate(s["slews"]):
                for d, ld in enumerate(s["loads"]):
                    fresh.append({"vdd": v, "temp": t, "slew": sl, "load": ld,
                                  **{n: float(samples[n][a, b, c, d]) for n in TABLES}})
    doc = committed()
    va = judge_points(doc["points"], fresh)
    vc = judge_rerun("g5 re-run, pin capacitance", doc["pin_cap"], fresh_caps, CAP_KEYS,
                     CAP_VALUES, config.G5_CI_REL)
    print(va.text())
    print(vc.text())
    assert va.passed and len(va.items) == 81 * 4, va.text()
    assert vc.passed and len(vc.items) == 9 * 2, vc.text()
