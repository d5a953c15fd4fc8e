"""The main job's eq. 2 step (main_job.step_eq2) without ngspice: what it reports, arc-
state by arc-state, against figures computed here from the same values.

The runner is a stand-in that answers every point with eq. 2 itself (known P and Q a
table), two values planted off it; the eq. 2 "fit" is that formula (so its error is
the planted values' alone), the shipped model the spline through the same formula on
the flavour's sample.  The worst and the median each step reports are checked against
|model - ngspice| / |ngspice| computed here, with the two planted errors unequal and
given in both orders."""
from __future__ import annotations

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from elasticdelay import config, main_job
from elasticdelay.cells import get_cell
from elasticdelay.characterise import eq2_box, sample_points
from elasticdelay.fit.eq2 import EQ2_POINTS, Eq2Model, eq2_value
from elasticdelay.fit.vt_spline import build_model
from elasticdelay.liberty.tables import TABLES
from elasticdelay.pipeline import RunState
from elasticdelay.unseen import draw_unseen, model_values

FLAVOUR = "std"
CELLS = ("INV_X1", "NAND2_X1")


def coefs(arc_no: int, table: str) -> dict:
    """P, Q of a table: a positive value over the box, different for every table and arc."""
    k = TABLES.index(table) + 1 + 4 * arc_no
    return {"P": [0.02 * k, 1e-4 * k, 0.25, 6.0 + k], "Q": [0.01, 2e-6 * k, 0.05, 3.0]}


def truth(arc_no: int, table: str, p) -> float:
    c = coefs(arc_no, table)
    return float(eq2_value(c["P"], c["Q"], [p.vdd, p.temp, p.slew, p.load]))


def arcs():
    out = []
    for c in CELLS:
        out += [(c, a) for a in get_cell(c).arcs]
    return out


def arc_no(cell: str, label: str) -> int:
    return [(c, a.label) for c, a in arcs()].index((cell, label))


def eq2_model(cell, a, fam):
    n = arc_no(cell, a.label)
    box = eq2_box(fam)
    return Eq2Model(cell, FLAVOUR, a.related_pin, a.pin, a.sense, list(box["v"]), list(box["t"]),
                    list(box["slew"]), list(box["load"]), list(fam.slew_index), list(fam.load_index),
                    {t: coefs(n, t) for t in TABLES},
                    {c: {"P": [0.001, 0.0], "Q": [0.0, 0.0]} for c in ("rise_capacitance",
                                                                       "fall_capacitance")})


def spline_model(cell, a, fam):
    n = arc_no(cell, a.label)
    pts = sample_points(fam.fit_vdd, fam.fit_temp, fam.sim_slews, fam.sim_loads)
    shape = (len(fam.fit_vdd), len(fam.fit_temp), len(fam.sim_slews), len(fam.sim_loads))
    vals = {t: np.array([truth(n, t, p) for p in pts]).reshape(shape) for t in TABLES}
    caps = {c: np.full(shape[:2], 0.002) for c in ("rise_capacitance", "fall_capacitance")}
    return build_model(cell, FLAVOUR, a.related_pin, a.pin, a.sense, fam.fit_vdd, fam.fit_temp,
                       fam.sim_slews, fam.sim_loads, vals, caps, index_1=fam.slew_index,
                       index_2=fam.load_index, v0=fam.spline_v0)


class FakeRunner:
    def __init__(self, plants):
        self.plants = plants      # {(cell, label, point index, table): factor}
        self.work = Path("/nonexistent")

    def run(self, bench, pts):
        out = []
        for j, p in enumerate(pts):
            n = arc_no(bench.cell, bench.arc_label)
            r = {t: truth(n, t, p) for t in TABLES}
            for t in TABLES:
                r[t] *= self.plants.get((bench.cell, bench.arc_label, j, t), 1.0)
            out.append(r)
        return out


def run_step(monkeypatch, plants):
    fam = config.family_of(FLAVOUR)
    monkeypatch.setattr(main_job, "drivers_for", lambda state, vts, flavour="std": {})
    monkeypatch.setattr(main_job, "make_bench", lambda kind, cell, arc, *a, **k:
                        SimpleNamespace(cell=cell.name, arc_label=arc.label))
    asked = []

    def fake_characterise(state, name, flavour, form="spline", family=None):
        asked.append((name, flavour, form, family))
        return [eq2_model(name, a, fam) for a in get_cell(name).arcs]
    monkeypatch.setattr(main_job, "characterise", fake_characterise)
    models = {c: [spline_model(c, a, fam) for a in get_cell(c).arcs] for c in CELLS}
    state = RunState(out=Path("/nonexistent"), kit=None, header=None,
                     runner=FakeRunner(plants), models={FLAVOUR: models})
    main_job.step_eq2(state)
    return state, asked, models


def points():
    fam = config.family_of(FLAVOUR)
    return draw_unseen(v_levels=fam.fit_vdd, t_levels=fam.fit_temp, slews=fam.slew_index,
                       loads=fam.load_index, v_range=fam.v_range, t_range=fam.t_range,
                       sim_slews=fam.sim_slews, sim_loads=fam.sim_loads)


@pytest.mark.parametrize("order", [(1.3, 1.1), (1.1, 1.3)])
def test_eq2_worst_and_median_are_the_values_own_in_both_orders(monkeypatch, order):
    """Two values of NAND2 B->Y planted 30% and 10% off (in either order over two points):
    eq. 2's worst is the larger, wherever it sits; its median and the shipped form's are
    the medians of |model - ngspice| / |ngspice| over every value, computed here."""
    label = "B->Y [A=1]"
    plants = {("NAND2_X1", label, 3, "cell_fall"): order[0],
              ("NAND2_X1", label, 11, "cell_fall"): order[1]}
    state, asked, models = run_step(monkeypatch, plants)
    fam = config.family_of(FLAVOUR)
    assert [(a[0], a[2], a[3]) for a in asked] == [(c, "eq2", fam) for c in CELLS]
    fig = state.figures["eq2"][FLAVOUR]
    pts = points()
    assert fig["points"] == len(pts) == config.N_UNSEEN
    assert fig["points_per_arc"] == {"arc": EQ2_POINTS, "pin_cap": 0,
                                     "driver": EQ2_POINTS, "total": 2 * EQ2_POINTS}
    rows = {r["arc"]: r for r in fig["per_arc"]}
    assert list(rows) == [f"{c}/{FLAVOUR} {a.label}" for c, a in arcs()]
    runner = FakeRunner(plants)
    for c, a in arcs():
        sim = runner.run(SimpleNamespace(cell=c, arc_label=a.label), pts)
        k = [x.label for x in get_cell(c).arcs].index(a.label)
        for key, model in (("eq2", eq2_model(c, a, fam)), ("shipped", models[c][k])):
            errs = np.array([abs(model_values(model, p)[t] - s[t]) / abs(s[t])
                             for p, s in zip(pts, sim) for t in TABLES])
            got = rows[f"{c}/{FLAVOUR} {a.label}"][key]
            assert got["values"] == 4 * len(pts)
            assert got["median"] == pytest.approx(float(np.median(errs)), rel=1e-9, abs=1e-15)
            assert got["worst"] == pytest.approx(float(errs.max()), rel=1e-9, abs=1e-15)
    planted = rows[f"NAND2_X1/{FLAVOUR} {label}"]["eq2"]
    # |m - 1.3 m| / (1.3 m) = 0.3 / 1.3, the larger of the two planted errors (to the
    # bilinear look-up's own small error in the written table)
    assert planted["worst"] == pytest.approx(0.3 / 1.3, rel=1e-2)
    j = 3 if order[0] > order[1] else 11
    assert f"at {pts[j].label()}" in planted["worst_item"] and "cell_fall" in planted["worst_item"]
    assert planted["outside"] == 2
    # every other arc-state's eq. 2 is the formula itself: only the look-up's error
    for name, r in rows.items():
        if name != f"NAND2_X1/{FLAVOUR} {label}":
            assert r["eq2"]["worst"] < 0.01 and r["eq2"]["outside"] == 0


def test_a_missing_value_is_a_value_outside_never_a_pass(monkeypatch):
    class Dropping(FakeRunner):
        def run(self, bench, pts):
            out = super().run(bench, pts)
            if bench.cell == "INV_X1":
                out[0] = {k: v for k, v in out[0].items() if k != "fall_transition"}
            return out
    monkeypatch.setattr(main_job, "drivers_for", lambda state, vts, flavour="std": {})
    monkeypatch.setattr(main_job, "make_bench", lambda kind, cell, arc, *a, **k:
                        SimpleNamespace(cell=cell.name, arc_label=arc.label))
    fam = config.family_of(FLAVOUR)
    monkeypatch.setattr(main_job, "characterise", lambda state, name, flavour, form="spline",
                        family=None: [eq2_model(name, a, fam) for a in get_cell(name).arcs])
    models = {c: [spline_model(c, a, fam) for a in get_cell(c).arcs] for c in CELLS}
    state = RunState(out=Path("/nonexistent"), kit=None, header=None, runner=Dropping({}),
                     models={FLAVOUR: models})
    main_job.step_eq2(state)
    row = state.figures["eq2"][FLAVOUR]["per_arc"][0]
    assert row["eq2"]["outside"] == 1 and not np.isfinite(row["eq2"]["worst"]) or \
        row["eq2"]["worst"] == float("inf")


def test_the_report_gives_eq2_beside_the_shipped_form(monkeypatch, tmp_path):
    from elasticdelay.report import write_report
    label = "B->Y [A=1]"
    state, _asked, _m = run_step(monkeypatch, {("NAND2_X1", label, 3, "cell_fall"): 1.3})
    state.out = tmp_path
    text = write_report(state).read_text()
    section = text.split("## Eq. 2")[1].split("\n## ")[0]
    rows = [ln for ln in section.splitlines() if ln.startswith(f"| NAND2_X1/{FLAVOUR} {label}")]
    assert len(rows) == 1
    r = state.figures["eq2"][FLAVOUR]["per_arc"][2]
    cells = [c.strip() for c in rows[0].strip("|").split("|")]
    assert cells[1] == f"{r['eq2']['worst']:.4g}" and cells[2] == f"{r['eq2']['median']:.4g}"
    # the planted value is off both forms
    assert cells[3] == "1 of 96" and cells[6] == "1 of 96"
    assert "1000 arc, 0 pin-capacitance (its pin's capacitance fitted to the shipped" in section


def test_a_sample_that_leaves_eq2_out_says_why_in_its_section(tmp_path):
    from elasticdelay.report import write_report
    state = RunState(out=tmp_path, kit=None, header=None)
    state.sample_left_out = [("eq2", "left to the main job: because")]
    text = write_report(state).read_text()
    section = text.split("## Eq. 2")[1].split("\n## ")[0]
    assert "not run on this sample: left to the main job: because" in section
