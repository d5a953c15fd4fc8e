"""The MUX2 in CI: MUX2_X1 characterised afresh in the flavours of
config.MUX2_CI_FLAVOURS (std: config gives why) at a reduced fixed sample (config.MUX2_CI_SAMPLE: 2
supplies x 2 temperatures x 2 slews x 2 loads, the ends of each axis of the main job's
sample),
every arc-state, and compared value by value with what the main job measured at the
same points (tests/cases/mux2_reduced_sample.json, written by
studies/mux2_ci_values.py from the main job's model files; its "run" field names that
run), within the re-run limits (config.G5_CI_REL, G5_CI_ABS_NS, G5_CI_ABS_PF, the
same as the g5v0d10v5 inverter's re-run: the same decks on the same ngspice give the
same values to solver noise).  The committed libraries holding the MUX2 are checked
against the independent reference by CI's main-job run (tests/test_pipeline.py).

Without ngspice: the case file holds the reduced sample config gives, every point of
every arc-state and flavour, with finite values; the comparison (gates.judge_rerun,
keyed by flavour, arc-state and point) fails one point of one arc-state just past the
limit while the rest pass, in both orders, and a case file with a point removed.
"""
from __future__ import annotations

import copy
import itertools
import json
import math
from pathlib import Path

import pytest

from elasticdelay import config
from elasticdelay.cells import get_cell
from elasticdelay.gates import judge_rerun
from elasticdelay.liberty.tables import TABLES

CASE = Path(__file__).parent / "cases" / "mux2_reduced_sample.json"
CELL = "MUX2_X1"
KEYS = ("flavour", "arc", "vdd", "temp", "slew", "load")
CAP_KEYS = ("flavour", "arc", "vdd", "temp")
CAPS = ("rise_capacitance", "fall_capacitance")
ARC_VALUES = {n: config.G5_CI_ABS_NS for n in TABLES}
CAP_VALUES = {n: config.G5_CI_ABS_PF for n in CAPS}


def committed() -> dict:
    return json.loads(CASE.read_text())


def judge_points(old: list, new: list):
    return judge_rerun("MUX2 re-run", old, new, KEYS, ARC_VALUES, config.G5_CI_REL)


# ------------------------------------------------------------------ without ngspice

def test_case_file_holds_the_reduced_sample():
    doc = committed()
    s = config.MUX2_CI_SAMPLE
    assert doc["sample"] == {k: list(v) for k, v in s.items()}
    assert doc["flavours"] == list(config.MUX2_CI_FLAVOURS) == ["std"]
    assert doc["run"].strip() and "elasticdelay" in doc["run"]
    labels = [a.label for a in get_cell(CELL).arcs]
    assert len(labels) == 6
    want = set(itertools.product(config.MUX2_CI_FLAVOURS, labels, s["v_levels"], s["t_levels"],
                                 s["slews"], s["loads"]))
    got = [tuple(p[k] for k in KEYS) for p in doc["points"]]
    assert len(got) == len(want) == 6 * 16 and set(got) == want
    assert {tuple(c[k] for k in CAP_KEYS) for c in doc["pin_cap"]} == set(
        itertools.product(config.MUX2_CI_FLAVOURS, labels, s["v_levels"], s["t_levels"]))
    for p in doc["points"]:
        for n in TABLES:
            # a delay may be below zero (a slow input into a small load); a transition may not
            assert math.isfinite(p[n]) and (p[n] > 0 or n.startswith("cell_")), (p, n)
    for c in doc["pin_cap"]:
        assert all(math.isfinite(c[n]) and c[n] > 0 for n in CAPS), c


def test_the_committed_values_pass_against_themselves():
    doc = committed()
    v = judge_points(doc["points"], copy.deepcopy(doc["points"]))
    assert v.passed and len(v.items) == len(doc["points"]) * 4


@pytest.mark.parametrize("side", [+1, -1])
def test_one_value_of_one_arc_state_just_past_the_limit_fails_in_both_orders(side):
    """One value of the S arc's negative-unate state moved just past its limit (above
    and below), every other value as committed: that item alone fails; the rows in
    the reverse order give the same verdict."""
    doc = committed()
    old = doc["points"]
    new = copy.deepcopy(old)
    k = next(i for i, p in enumerate(new) if p["arc"] == "S->Y [A0=1 A1=0]"
             and p["flavour"] == "std" and abs(p["cell_fall"]) > 1.0)
    x = new[k]["cell_fall"]
    lim = max(config.G5_CI_REL * abs(x), config.G5_CI_ABS_NS)
    for order in (1, -1):
        new[k]["cell_fall"] = x + side * lim * 1.01
        v = judge_points(old[::order], new[::order])
        bad = [i for i in v.items if not i.ok]
        assert not v.passed and len(bad) == 1 and "cell_fall" in bad[0].name, v.text()
        new[k]["cell_fall"] = x + side * lim * 0.99
        assert judge_points(old[::order], new[::order]).passed


def test_a_missing_or_garbled_point_fails():
    doc = committed()
    assert not judge_points(doc["points"], doc["points"][:-1]).passed
    broken = copy.deepcopy(doc["points"])
    del broken[7]["rise_transition"]
    assert not judge_points(broken, doc["points"]).passed
    broken = copy.deepcopy(doc["points"])
    broken[3]["arc"] = "S->Y"          # the state dropped from the key
    assert not judge_points(doc["points"], broken).passed


# ------------------------------------------------------------------ with ngspice

@pytest.mark.ngspice
@pytest.mark.parametrize("flavour", config.MUX2_CI_FLAVOURS)
def test_mux2_reduced_sample_afresh_matches_the_main_job(flavour, tmp_path, kit, header,
                                                          ci_runner):
    from elasticdelay.characterise import characterise_arc, drivers_at
    s = config.MUX2_CI_SAMPLE
    cell = get_cell(CELL)
    runner = ci_runner
    v_levels, t_levels = list(s["v_levels"]), list(s["t_levels"])
    driver = drivers_at(runner, kit, header, [(v, t) for v in v_levels for t in t_levels], flavour)
    fresh, fresh_caps = [], []
    for arc in cell.arcs:
        samples, caps = characterise_arc(runner, cell, arc, flavour, kit, header, v_levels,
                                         t_levels, list(s["slews"]), list(s["loads"]),
                                         driver=driver)
        for a, v in enumerate(v_levels):
            for b, t in enumerate(t_levels):
                fresh_caps.append({"flavour": flavour, "arc": arc.label, "vdd": v, "temp": t,
                                   **{n: float(caps[n][a, b]) for n in CAPS}})
                for c, sl in enumerate(s["slews"]):
                    for d, ld in enumerate(s["loads"]):
                        fresh.append({"flavour": flavour, "arc": arc.label, "vdd": v, "temp": t,
                                      "slew": sl, "load": ld,
                                      **{n: float(samples[n][a, b, c, d]) for n in TABLES}})
    doc = committed()
    old = [p for p in doc["points"] if p["flavour"] == flavour]
    old_caps = [c for c in doc["pin_cap"] if c["flavour"] == flavour]
    va = judge_points(old, fresh)
    vc = judge_rerun("MUX2 re-run, pin capacitance", old_caps, fresh_caps, CAP_KEYS,
                     CAP_VALUES, config.G5_CI_REL)
    print(va.summary)
    print(vc.summary)
    s = config.MUX2_CI_SAMPLE
    nodes = len(s["v_levels"]) * len(s["t_levels"]) * len(s["slews"]) * len(s["loads"])
    assert va.passed and len(va.items) == 6 * nodes * 4, va.text()
    assert vc.passed and len(vc.items) == 6 * len(s["v_levels"]) * len(s["t_levels"]) * 2, vc.text()
