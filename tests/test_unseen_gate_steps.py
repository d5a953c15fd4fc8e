"""The main job's unseen step (main_job.step_unseen) without ngspice: its two gates a
flavour (the fixed-seed points and the sample's edge intervals), and the cells each
leaves out.  The runner is a stand-in that answers every point with a known surface,
one value planted off it; the models are the spline through that surface on the
flavour's own sample, so every other value is the interpolant's own (tiny) error.

For each gate: one planted value just past the bound on each side (too high, too low)
and for each term of the bound (5% where it is larger, 2 ps where that is larger) fails
that gate alone and leaves that cell alone out; one just inside passes."""
from __future__ import annotations

import functools
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from elasticdelay import config, main_job
from elasticdelay.characterise import sample_points
from elasticdelay.fit.vt_spline import build_model
from elasticdelay.liberty.tables import TABLES
from elasticdelay.pipeline import RunState
from elasticdelay.unseen import draw_unseen, edge_points

FLAVOUR = "hvt"


def surface(table: str, vdd: float, temp: float, slew: float, load: float, scale: float) -> float:
    """A smooth positive surface (ns), different for every table and arc; large where the
    relative term binds (scale 1) or tiny where the 2 ps floor does (scale 1e-3)."""
    k = TABLES.index(table) + 1
    return scale * (0.05 * k + 0.3 * slew + 8.0 * load) * (1.0 + 0.001 * temp) * (1.4 / vdd)


@functools.lru_cache(maxsize=None)
def model_of(cell: str, arc, fam, scale: float):
    pts = sample_points(fam.fit_vdd, fam.fit_temp, fam.sim_slews, fam.sim_loads)
    shape = (len(fam.fit_vdd), len(fam.fit_temp), len(fam.sim_slews), len(fam.sim_loads))
    vals = {n: np.array([surface(n, p.vdd, p.temp, p.slew, p.load, scale) for p in pts]).reshape(shape)
            for n in TABLES}
    caps = {n: np.full(shape[:2], 0.002) for n in ("rise_capacitance", "fall_capacitance")}
    return build_model(cell, FLAVOUR, arc.related_pin, arc.pin, arc.sense, fam.fit_vdd,
                       fam.fit_temp, fam.sim_slews, fam.sim_loads, vals, caps,
                       index_1=fam.slew_index, index_2=fam.load_index, v0=fam.spline_v0)


class FakeRunner:
    """Answers each point with the surface; the planted (cell, arc label, point) gets
    its table multiplied by `factor` (or `add` ns added)."""

    def __init__(self, scales, plant=None):
        self.scales, self.plant = scales, plant
        self.work = Path("/nonexistent")

    def run(self, bench, pts):
        out = []
        for p in pts:
            scale = self.scales[bench.cell]
            r = {n: surface(n, p.vdd, p.temp, p.slew, p.load, scale) for n in TABLES}
            if self.plant and (bench.cell, bench.arc_label, p) == self.plant["where"]:
                n = self.plant["table"]
                r[n] = r[n] * self.plant.get("factor", 1.0) + self.plant.get("add", 0.0)
            out.append(r)
        return out


@pytest.fixture()
def stubbed(monkeypatch):
    monkeypatch.setattr(main_job, "drivers_for", lambda state, vts, flavour="std": {})
    monkeypatch.setattr(main_job, "make_bench", lambda kind, cell, arc, *a, **k:
                        SimpleNamespace(cell=cell.name, arc_label=arc.label))


def run_step(plant=None, scales=None):
    from elasticdelay.cells import get_cell
    fam = config.family_of(FLAVOUR)
    scales = scales or {"INV_X1": 1.0, "NAND2_X1": 1.0}
    models = {c: [model_of(c, a, fam, scales[c]) for a in get_cell(c).arcs] for c in scales}
    state = RunState(out=Path("/nonexistent"), kit=None, header=None,
                     runner=FakeRunner(scales, plant), models={FLAVOUR: models})
    main_job.step_unseen(state)
    gates = {("edge" if "edge intervals" in v.gate else "seeded"): v for v in state.verdicts}
    return state, gates


def model_value(cell, label, p, table, scale):
    from elasticdelay.cells import get_cell
    from elasticdelay.unseen import model_values
    fam = config.family_of(FLAVOUR)
    arc = next(a for a in get_cell(cell).arcs if a.label == label)
    return model_values(model_of(cell, arc, fam, scale), p)[table]


def the_points():
    fam = config.family_of(FLAVOUR)
    seeded = draw_unseen(v_levels=fam.fit_vdd, t_levels=fam.fit_temp, slews=fam.slew_index,
                         loads=fam.load_index, v_range=fam.v_range, t_range=fam.t_range,
                         sim_slews=fam.sim_slews, sim_loads=fam.sim_loads)
    edge = [p for _n, p in edge_points(fam.fit_vdd, fam.fit_temp, fam.sim_slews, fam.sim_loads)]
    return seeded, edge


def test_with_nothing_planted_both_gates_pass_and_every_cell_stays(stubbed):
    state, gates = run_step()
    assert set(gates) == {"seeded", "edge"}
    assert all(v.passed for v in gates.values()), [v.summary for v in gates.values()]
    assert state.left_out_cells == {}
    fig = state.figures["unseen"][FLAVOUR]
    _seeded, edge = the_points()
    assert fig["edge"]["points"] == len(edge) == 4 * 8 * 6
    assert [r["arc"] for r in fig["edge"]["per_arc"]] == [
        "INV_X1/hvt A->Y", "NAND2_X1/hvt A->Y [B=1]", "NAND2_X1/hvt B->Y [A=1]"]
    assert fig["edge"]["values"] == 3 * 4 * len(edge)


@pytest.mark.parametrize("which", ["edge", "seeded"])
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("term", ["relative", "absolute"])
@pytest.mark.parametrize("past", [True, False])
def test_one_value_just_past_the_bound_fails_its_gate_and_leaves_its_cell_out(stubbed, which, side,
                                                                           term, past):
    seeded, edge = the_points()
    p = (edge if which == "edge" else seeded)[5]
    table = "fall_transition"
    label = "B->Y [A=1]"
    scale = 1.0 if term == "relative" else 1e-3
    scales = {"INV_X1": 1.0, "NAND2_X1": scale}
    m = model_value("NAND2_X1", label, p, table, scale)
    limit = max(config.UNSEEN_REL * abs(m), config.UNSEEN_ABS_NS) if term == "absolute" else None
    # the simulated value the planted point reports: just past (or just inside) the bound
    k = 1.02 if past else 0.98
    if term == "relative":
        # error relative to ngspice's value: |m - s| / s = 5% * k
        sim = m / (1.0 - side * config.UNSEEN_REL * k)
        assert config.UNSEEN_REL * abs(sim) > config.UNSEEN_ABS_NS
    else:
        sim = m - side * config.UNSEEN_ABS_NS * k
        assert config.UNSEEN_REL * abs(sim) < config.UNSEEN_ABS_NS and limit is not None
    base = surface(table, p.vdd, p.temp, p.slew, p.load, scale)
    plant = {"where": ("NAND2_X1", label, p), "table": table, "add": sim - base}
    state, gates = run_step(plant, scales)
    other = "seeded" if which == "edge" else "edge"
    assert gates[other].passed, gates[other].summary
    if past:
        assert not gates[which].passed
        assert list(state.left_out_cells) == [(FLAVOUR, "NAND2_X1")]
        assert ("edge intervals" in state.left_out_cells[(FLAVOUR, "NAND2_X1")]) == (which == "edge")
    else:
        assert gates[which].passed, gates[which].summary
        assert state.left_out_cells == {}


def test_a_missing_value_at_an_edge_point_fails_the_edge_gate(stubbed, monkeypatch):
    _seeded, edge = the_points()

    class Dropping(FakeRunner):
        def run(self, bench, pts):
            out = super().run(bench, pts)
            if bench.cell == "INV_X1":
                out[-1] = {k: v for k, v in out[-1].items() if k != "cell_rise"}
            return out

    from elasticdelay.cells import get_cell
    fam = config.family_of(FLAVOUR)
    scales = {"INV_X1": 1.0, "NAND2_X1": 1.0}
    models = {c: [model_of(c, a, fam, 1.0) for a in get_cell(c).arcs] for c in scales}
    state = RunState(out=Path("/nonexistent"), kit=None, header=None,
                     runner=Dropping(scales), models={FLAVOUR: models})
    main_job.step_unseen(state)
    gates = {("edge" if "edge intervals" in v.gate else "seeded"): v for v in state.verdicts}
    assert gates["seeded"].passed and not gates["edge"].passed
    assert list(state.left_out_cells) == [(FLAVOUR, "INV_X1")]
