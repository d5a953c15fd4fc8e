"""The unseen points of the box's edge intervals (unseen.edge_cells, edge_points), without
ngspice: where they lie, on a sample whose levels all differ; and that the unseen gate
judging them finds the region of the hvt box where the main job's shipped model misses,
on that model (tests/cases/INV_X1_hvt_0ba461e.model.json.gz, the model file of the main
job at commit 0ba461e) against direct ngspice at the same points
(tests/cases/edge_points_hvt_inv_x1.json, written by studies/edge_intervals.py)."""
from __future__ import annotations

import json
import math
from pathlib import Path

import pytest

from elasticdelay import config
from elasticdelay.decks import Point
from elasticdelay.fit.model_file import load_model
from elasticdelay.liberty.tables import TABLES
from elasticdelay.unseen import edge_cells, edge_points, judge_unseen, model_values

CASES = Path(__file__).parent / "cases"
V = (0.9, 0.97, 1.1, 1.3, 1.55, 1.8)
T = (-30.0, -10.0, 25.0, 70.0, 120.0)
S = (0.01, 0.04, 0.2, 1.5)
L = (0.0005, 0.003, 0.02, 0.17)


def test_the_four_edge_cells_are_the_first_and_last_interval_of_each_axis():
    cells = edge_cells(V, T)
    assert [c[1:] for c in cells] == [((0.9, 0.97), (-30.0, -10.0)), ((0.9, 0.97), (70.0, 120.0)),
                                      ((1.55, 1.8), (-30.0, -10.0)), ((1.55, 1.8), (70.0, 120.0))]
    assert [c[0] for c in cells] == [
        "lowest supply x lowest temperature interval", "lowest supply x highest temperature interval",
        "highest supply x lowest temperature interval", "highest supply x highest temperature interval"]
    with pytest.raises(ValueError):
        edge_cells((0.9,), T)


def test_edge_points_sit_at_the_centre_of_each_cell_and_of_every_slew_load_interval():
    pts = edge_points(V, T, S, L)
    assert len(pts) == 4 * 3 * 3
    by_cell = {}
    for name, p in pts:
        by_cell.setdefault(name, []).append(p)
    assert {(ps[0].vdd, ps[0].temp) for ps in by_cell.values()} == {
        (0.935, -20.0), (0.935, 95.0), (1.675, -20.0), (1.675, 95.0)}
    for ps in by_cell.values():
        assert len({(p.vdd, p.temp) for p in ps}) == 1
        # the geometric centre of every slew interval and every load interval, the last
        # interval of each included
        assert sorted({p.slew for p in ps}) == pytest.approx([0.02, math.sqrt(0.04 * 0.2),
                                                              math.sqrt(0.2 * 1.5)], rel=1e-4)
        assert sorted({p.load for p in ps}) == pytest.approx([math.sqrt(0.0005 * 0.003),
                                                              math.sqrt(0.003 * 0.02),
                                                              math.sqrt(0.02 * 0.17)], rel=1e-4)
        for p in ps:      # never on a level or a node
            assert p.vdd not in V and p.temp not in T and p.slew not in S and p.load not in L
    # the same sample gives the same points (no random draw)
    assert edge_points(V, T, S, L) == pts


def test_the_1v8_family_gets_192_edge_points_an_arc_state():
    fam = config.family_of("hvt")
    pts = edge_points(fam.fit_vdd, fam.fit_temp, fam.sim_slews, fam.sim_loads)
    assert len(pts) == 4 * (len(fam.sim_slews) - 1) * (len(fam.sim_loads) - 1) == 192


def _case():
    doc = json.loads((CASES / "edge_points_hvt_inv_x1.json").read_text())
    pts = [Point(r["vdd"], r["temp"], r["slew"], r["load"]) for r in doc["points"]]
    sim = [{k: r[f"{k}_ngspice"] for k in TABLES} for r in doc["points"]]
    return doc, pts, sim


def test_the_edge_points_find_where_todays_hvt_model_misses():
    """The main job's hvt INV X1 model (commit 0ba461e), read and looked up by today's
    code at the edge points, against direct ngspice there: the gate fails; every value
    outside the bound lies in the lowest supply interval, and the worst of them is a
    fall_transition in the lowest supply x lowest temperature interval (the region
    studies/hvt_edge_region.py measured: 7.21% at 0.925 V, -23.75 C, slew 0.313 ns,
    0.81 fF; the rise_transition at 0.925 V, 101.25 C misses too, 5.17%).  The model's
    values the case file recorded are the ones the code gives now."""
    doc, pts, sim = _case()
    m = load_model(CASES / "INV_X1_hvt_0ba461e.model.json.gz")
    # that model's own sample (six temperatures, the shipped sample at 0ba461e)
    named = edge_points(m.v_levels, m.t_levels, m.slews, m.loads)
    assert [(n, p) for n, p in named] == [(r["cell"], p) for r, p in zip(doc["points"], pts)]
    mv = [model_values(m, p) for p in pts]
    for r, v in zip(doc["points"], mv):
        for k in TABLES:
            assert v[k] == pytest.approx(r[f"{k}_model"], rel=1e-9)
    verdict = judge_unseen("INV_X1/hvt A->Y", pts, mv, sim)
    bad = verdict.failures()
    assert not verdict.passed and bad
    where = {f"at {p.label()}": n for n, p in named}
    cell_of = {i.name: next(n for at, n in where.items() if i.name.endswith(at)) for i in bad}
    assert all(c.startswith("lowest supply") for c in cell_of.values()), cell_of
    assert all(math.isfinite(i.error) and i.error > i.limit for i in bad)
    worst = max(bad, key=lambda i: i.error / i.limit)
    assert "fall_transition" in worst.name
    assert cell_of[worst.name] == "lowest supply x lowest temperature interval"
    assert worst.error == pytest.approx(0.07212, abs=5e-5)
    print(f"\n{verdict.summary}")


def test_a_passing_copy_of_the_case_passes_and_one_value_past_the_limit_fails():
    """The same points with the ngspice values replaced by the model's own (so every
    value is within the bound), then one value moved just past its limit on each side:
    that value alone fails."""
    doc, pts, sim = _case()
    own = [{k: r[f"{k}_model"] for k in TABLES} for r in doc["points"]]
    assert judge_unseen("x", pts, own, [dict(o) for o in own]).passed
    k = next(j for j, o in enumerate(own) if o["cell_rise"] > 0.1)   # above the 2 ps floor
    x = own[k]["cell_rise"]
    for side in (+1, -1):
        for share, fails in ((1.01, True), (0.99, False)):
            moved = [dict(o) for o in own]
            # the reference such that |model - reference| = share x 5% of the reference
            moved[k]["cell_rise"] = x / (1 + side * config.UNSEEN_REL * share)
            v = judge_unseen("x", pts, own, moved)
            assert v.passed is not fails and len(v.failures()) == int(fails), v.text()


def test_a_case_with_a_point_removed_fails():
    _doc, pts, sim = _case()
    m = load_model(CASES / "INV_X1_hvt_0ba461e.model.json.gz")
    mv = [model_values(m, p) for p in pts]
    assert not judge_unseen("x", pts, mv, sim[:-1]).passed
