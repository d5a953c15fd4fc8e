"""The ring-period and whole-path gates (the specification's 10%) on the main job's
measured figures (tests/cases/gates_path_ring_measured.json, taken from the main
job's report of an earlier run; its "source" names the run): the measured values pass; a value just past the limit on
either side fails and just inside passes; one ring corner of five failing is the one
named; a missing or garbled bench result fails; an edge mismatch fails."""
import copy
import json
import math

import pytest

from conftest import CASES
from elasticdelay.gates import (judge_ring_periods, judge_whole_paths, reported_worst,
                                worst_error_item)

#: the specification's limit for ring periods and whole timed paths ("10% over whole
#: timed paths", "ring period must be within 10% of an ngspice transient");
#: tests/test_spec_values.py reads both from the specification and compares
#: config.PATH_REL with them.  Written here as a number so that the cases below are
#: placed by the specification's limit, not by the one in config.
SPEC_PATH_REL = 0.10

MEASURED = json.loads((CASES / "gates_path_ring_measured.json").read_text())
RING = MEASURED["ring"]
PATHS = MEASURED["whole_paths"]
CORNERS = [r["corner"] for r in RING["rows"]]


def ring_rows():
    return copy.deepcopy(RING["rows"])


def path_rows():
    return [{k: r[k] for k in ("path", "input", "calculator_ns", "ngspice_ns", "edges_match")}
            for r in PATHS["rows"]]


def ring_name(corner):
    return f"ring of {RING['stages']} {RING['cell']} at {corner} period"


def path_name(row):
    return f"{row['path']} whole path, input {row['input']}"


JUST_PAST = [1 + SPEC_PATH_REL * 1.001, 1 - SPEC_PATH_REL * 1.001]
JUST_INSIDE = [1 + SPEC_PATH_REL * 0.999, 1 - SPEC_PATH_REL * 0.999]


# ------------------------------------------------------------------ ring periods
def test_ring_measured_values_pass_with_the_reports_gate_and_summary():
    v = judge_ring_periods(ring_rows())
    assert v.passed and len(v.items) == 5
    assert v.gate == RING["report_gate"]
    # the report's row, within the rounding of the 6-digit figures held in the case
    w = reported_worst(v)
    assert w.name == RING["report_worst"]["item"]
    assert w.error == pytest.approx(RING["report_worst"]["error"], abs=2e-5)
    assert w.limit == pytest.approx(RING["report_worst"]["limit"], rel=1e-12)
    assert RING["report_worst"]["limit"] == SPEC_PATH_REL
    assert v.summary.startswith(RING["report_summary"].split(": error")[0] + ": error 0.0")
    # the same items main_job built inline: the 10% limit, no absolute floor
    for item, r in zip(v.items, RING["rows"]):
        assert item == worst_error_item(ring_name(r["corner"]), r["predicted_ns"],
                                        r["ngspice_ns"], SPEC_PATH_REL, 0.0)


@pytest.mark.parametrize("factor", JUST_INSIDE)
def test_ring_every_corner_just_inside_the_limit_passes(factor):
    rows = ring_rows()
    for r in rows:
        r["predicted_ns"] = r["ngspice_ns"] * factor
    v = judge_ring_periods(rows)
    assert v.passed, v.text()


@pytest.mark.parametrize("factor", JUST_PAST)
def test_ring_every_corner_just_past_the_limit_fails(factor):
    rows = ring_rows()
    for r in rows:
        r["predicted_ns"] = r["ngspice_ns"] * factor
    v = judge_ring_periods(rows)
    assert not v.passed
    assert [i.name for i in v.failures()] == [ring_name(c) for c in CORNERS]


@pytest.mark.parametrize("factor", JUST_PAST)
@pytest.mark.parametrize("k", range(5))
def test_ring_one_corner_of_five_just_past_fails_and_is_named(k, factor):
    rows = ring_rows()
    rows[k]["predicted_ns"] = rows[k]["ngspice_ns"] * factor
    v = judge_ring_periods(rows)
    assert not v.passed
    assert [i.name for i in v.failures()] == [ring_name(CORNERS[k])]
    assert f"worst {ring_name(CORNERS[k])}:" in v.summary
    assert reported_worst(v).name == ring_name(CORNERS[k])
    assert reported_worst(v).error == pytest.approx(SPEC_PATH_REL * 1.001, rel=1e-9)


@pytest.mark.parametrize("factor", JUST_INSIDE)
@pytest.mark.parametrize("k", range(5))
def test_ring_one_corner_just_inside_passes_and_is_the_worst(k, factor):
    rows = ring_rows()
    rows[k]["predicted_ns"] = rows[k]["ngspice_ns"] * factor
    v = judge_ring_periods(rows)
    assert v.passed, v.text()
    assert reported_worst(v).name == ring_name(CORNERS[k])


GARBLED = [
    ("missing", None), ("none", None), ("nan", math.nan), ("inf", math.inf),
    ("text", "abc"), ("numeric text", "0.5"), ("bool", True), ("zero", 0.0), ("negative", None),
]


def _garble(row, key, how, value):
    if how == "missing":
        del row[key]
    elif how == "negative":
        row[key] = -abs(row[key])
    else:
        row[key] = value


@pytest.mark.parametrize("how,value", GARBLED, ids=[g[0] for g in GARBLED])
@pytest.mark.parametrize("key", ["predicted_ns", "ngspice_ns"])
def test_ring_a_missing_or_garbled_period_fails_and_is_named(key, how, value):
    rows = ring_rows()
    _garble(rows[3], key, how, value)
    v = judge_ring_periods(rows)
    assert not v.passed
    assert [i.name for i in v.failures()] == [ring_name(CORNERS[3])]
    bad = v.failures()[0]
    assert bad.error == math.inf and key in bad.note
    assert reported_worst(v).name == ring_name(CORNERS[3])
    assert v.text()                       # a garbled value still prints


def test_ring_both_periods_negative_and_equal_fail():
    rows = ring_rows()
    rows[0]["predicted_ns"] = rows[0]["ngspice_ns"] = -0.5
    assert not judge_ring_periods(rows).passed


@pytest.mark.parametrize("rows", [[], None, "abc", {"corner": "tt_055C_1v20"}])
def test_ring_no_rows_fails(rows):
    v = judge_ring_periods(rows)
    assert not v.passed and not v.items


@pytest.mark.parametrize("bad", [None, "abc", 0.5, ["tt_055C_1v20", 0.54, 0.53]])
def test_ring_a_row_that_is_not_a_row_fails(bad):
    rows = ring_rows()
    rows.insert(2, bad)
    v = judge_ring_periods(rows)
    assert not v.passed and len(v.failures()) == 1


@pytest.mark.parametrize("corner", ["__missing__", None, "", 7])
def test_ring_a_row_without_a_corner_name_fails(corner):
    rows = ring_rows()
    if corner == "__missing__":
        del rows[1]["corner"]
    else:
        rows[1]["corner"] = corner
    v = judge_ring_periods(rows)
    assert not v.passed and len(v.failures()) == 1
    assert "corner" in v.failures()[0].note


@pytest.mark.parametrize("factor", JUST_PAST)
def test_ring_has_no_absolute_floor(factor):
    """The same relative miss on periods a thousand times shorter (0.26-1.9 ps, where a
    2 ps floor would let it pass) still fails."""
    rows = ring_rows()
    for r in rows:
        r["ngspice_ns"] /= 1000
        r["predicted_ns"] = r["ngspice_ns"] * factor
    v = judge_ring_periods(rows)
    assert not v.passed and len(v.failures()) == 5


def test_ring_limit_is_a_parameter():
    """The limit passed in is the limit judged (the default is config.PATH_REL)."""
    rows = ring_rows()
    rows[2]["predicted_ns"] = rows[2]["ngspice_ns"] * 1.06
    assert judge_ring_periods(rows, rel=SPEC_PATH_REL).passed
    assert not judge_ring_periods(rows, rel=0.05).passed
    assert judge_ring_periods(rows).passed


# ------------------------------------------------------------------ whole paths
def test_paths_measured_values_pass_with_the_reports_gate_and_summary():
    v = judge_whole_paths(path_rows())
    assert v.passed and len(v.items) == 2
    assert v.gate == PATHS["report_gate"]
    # the report's row, within the rounding of the 6-digit figures held in the case
    w = reported_worst(v)
    assert w.name == PATHS["report_worst"]["item"]
    assert w.error == pytest.approx(PATHS["report_worst"]["error"], abs=2e-5)
    assert w.limit == pytest.approx(PATHS["report_worst"]["limit"], rel=1e-12)
    assert PATHS["report_worst"]["limit"] == SPEC_PATH_REL
    assert v.summary.startswith(PATHS["report_summary"].split(": error")[0] + ": error 0.0")
    for item, r in zip(v.items, PATHS["rows"]):
        assert item == worst_error_item(path_name(r), r["calculator_ns"], r["ngspice_ns"],
                                        SPEC_PATH_REL, 0.0)


@pytest.mark.parametrize("k", [0, 1])
@pytest.mark.parametrize("factor", JUST_INSIDE)
def test_path_just_inside_the_limit_passes(k, factor):
    rows = path_rows()
    rows[k]["calculator_ns"] = rows[k]["ngspice_ns"] * factor
    v = judge_whole_paths(rows)
    assert v.passed, v.text()
    assert reported_worst(v).name == path_name(rows[k])


@pytest.mark.parametrize("k", [0, 1])
@pytest.mark.parametrize("factor", JUST_PAST)
def test_path_just_past_the_limit_fails_and_is_named(k, factor):
    rows = path_rows()
    rows[k]["calculator_ns"] = rows[k]["ngspice_ns"] * factor
    v = judge_whole_paths(rows)
    assert not v.passed
    assert [i.name for i in v.failures()] == [path_name(rows[k])]
    assert f"worst {path_name(rows[k])}:" in v.summary


@pytest.mark.parametrize("factor", JUST_PAST)
def test_path_has_no_absolute_floor(factor):
    rows = path_rows()
    for r in rows:
        r["ngspice_ns"] /= 1000
        r["calculator_ns"] = r["ngspice_ns"] * factor
    v = judge_whole_paths(rows)
    assert not v.passed and len(v.failures()) == 2


@pytest.mark.parametrize("how,value", GARBLED, ids=[g[0] for g in GARBLED])
@pytest.mark.parametrize("key", ["calculator_ns", "ngspice_ns"])
def test_path_a_missing_or_garbled_arrival_fails_and_is_named(key, how, value):
    rows = path_rows()
    _garble(rows[1], key, how, value)
    v = judge_whole_paths(rows)
    assert not v.passed
    assert [i.name for i in v.failures()] == [path_name(rows[1])]
    assert v.failures()[0].error == math.inf and key in v.failures()[0].note
    assert reported_worst(v).name == path_name(rows[1])
    assert v.text()


@pytest.mark.parametrize("k", [0, 1])
def test_path_an_edge_mismatch_fails_although_the_arrivals_agree(k):
    rows = path_rows()
    for r in rows:
        r["calculator_ns"] = r["ngspice_ns"]          # exact agreement
    rows[k]["edges_match"] = False
    rows[k]["edges"] = "stage 3: calculator fall, ngspice rise"
    v = judge_whole_paths(rows)
    assert not v.passed
    names = [i.name for i in v.failures()]
    assert names == [f"chain5 edges along the path (input {rows[k]['input']})"]
    assert "stage 3" in v.failures()[0].note
    assert reported_worst(v).name == names[0]


@pytest.mark.parametrize("match", ["__missing__", None, "yes", 1, 0])
def test_path_a_missing_or_garbled_edge_flag_fails(match):
    rows = path_rows()
    if match == "__missing__":
        del rows[0]["edges_match"]
    else:
        rows[0]["edges_match"] = match
    v = judge_whole_paths(rows)
    assert not v.passed
    assert [i.name for i in v.failures()] == ["chain5 edges along the path (input rise)"]
    assert "edges_match" in v.failures()[0].note


@pytest.mark.parametrize("field,value", [("input", "sideways"), ("input", None),
                                         ("path", ""), ("path", None)])
def test_path_a_garbled_name_or_input_fails(field, value):
    rows = path_rows()
    rows[0][field] = value
    v = judge_whole_paths(rows)
    assert not v.passed and len(v.failures()) == 1
    assert field in v.failures()[0].note


@pytest.mark.parametrize("rows", [[], None, "abc", {"path": "chain5"}])
def test_paths_no_rows_fails(rows):
    v = judge_whole_paths(rows)
    assert not v.passed and not v.items


def test_paths_a_row_that_is_not_a_row_fails():
    rows = path_rows() + [None]
    v = judge_whole_paths(rows)
    assert not v.passed and len(v.failures()) == 1
