"""Eq. 2's pin capacitance (characterise.build_eq2_models, eq2_pin_caps): the shipped
form's own pin-capacitance points, once per pin, the larger over the pin's arc-states.

The shipped form measures a pin's capacitance on each arc-state's own pin-capacitance
bench at the family's (V, T) sample (characterise_arc, arc_work: the arc-state's side
inputs held, the driver measured at the sample's (V, T)), and its Liberty writes, for a
pin with several arc-states, the larger of each edge over them (cell_tables).  Eq. 2
runs no pin-capacitance point of its own: it asks for those very points, for each edge
takes the larger over the pin's arc-states at each (V, T), and fits its (Vdd, T) form
to that; every arc-state of a pin holds the same fit.

Without ngspice (a stand-in runner that renders each pin_cap point's deck with the real
bench and keys it as the run cache does, runner.cache.point_key):
(a) eq. 2's pin_cap points are the sample's (V, T) at the pin-capacitance condition,
    the same decks (the same keys) as the shipped form's for each arc-state, so after
    build_models has characterised the cell, build_eq2_models runs no new one; two
    arc-states of one pin render different decks (their side inputs);
(b) a build_eq2_models call asks for each pin's arc-states once (together, in one
    run_many call when the runner has run_many), not once per arc-state; a later call
    for another arc-state of the pin runs no point;
(c) every arc-state of a pin holds the same cap fit, eq. 2's form fitted at the
    sample's (V, T) to the larger over the pin's arc-states point by point, with the
    larger planted on the pin's first arc-state, on its last, and changing inside the
    box.

With ngspice (tiny): eq2_pin_caps on AOI21_X1 B1 (three arc-states) at two (V, T),
after the shipped form's pin_cap work there: no point runs.

The measurement of the shipped form's pin-capacitance model against direct ngspice at
eq. 2's operating points is studies/eq2_pin_cap.py (docs/model.md, "Eq. 2's pin
capacitance").
"""
from __future__ import annotations

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from elasticdelay import characterise as ch
from elasticdelay import config
from elasticdelay.cells import get_cell
from elasticdelay.config import Corner
from elasticdelay.decks import DriverShape, render_point
from elasticdelay.decks.shapes import DRIVER_LEVELS, vt_key
from elasticdelay.fit import eq2 as eq2_mod
from elasticdelay.fit.eq2 import CAPS, eq2_value, fit_eq2
from elasticdelay.liberty.tables import TABLES
from elasticdelay.runner.cache import point_key

FLAVOUR = "std"
FAM = config.family_of(FLAVOUR)
#: the family's (V, T) sample, in sample_points' order: where the shipped form measures
#: a pin's capacitance
GRID = [(float(v), float(t)) for v in FAM.fit_vdd for t in FAM.fit_temp]
CELLS = ["MUX2_X1", "AOI21_X1"]


def shape_at(vdd: float, temp: float) -> DriverShape:
    """A made-up driver edge that differs with (V, T), so a deck rendered with another
    (V, T)'s shape would have another key."""
    k = 1.0 + 0.01 * vdd + 1e-4 * temp
    tau = tuple(k * (lv - 0.2) / 0.6 for lv in DRIVER_LEVELS)
    return DriverShape(DRIVER_LEVELS, tau, tau, source=f"made up at {vdd:g} V, {temp:g} C")


def fake_drivers(runner, kit_, header_, vts, flavour="std", family=None):
    return {vt_key(v, t): shape_at(float(v), float(t)) for v, t in vts}


def states_of(cell) -> dict:
    """related pin -> the indices of its arc-states in cell.arcs."""
    out: dict = {}
    for i, a in enumerate(cell.arcs):
        out.setdefault(a.related_pin, []).append(i)
    return out


def planted(order: str):
    """A made-up pin capacitance (pF) of the arc-state at position `pos` of its pin's
    `n` arc-states: order "first": the pin's first arc-state the larger for the rise
    capacitance and its last for the fall; "last": the other way round; "crossing":
    the even positions the larger below 1.35 V, the odd ones above it (which is larger
    changes inside the box)."""
    def value(pos: int, n: int, which: str, vdd: float, temp: float) -> float:
        base = 0.0015 + (3e-5 if which == "fall_capacitance" else 0.0) + 2e-6 * temp \
            + 2e-4 * vdd * vdd
        if order == "crossing":
            return base + (vdd - 1.35) * (1e-4 if pos % 2 else -1e-4) + 1e-5 * (pos // 2)
        lead = 0 if (order == "first") == (which == "rise_capacitance") else n - 1
        return base + (2e-4 if pos == lead else 1e-5 * pos)
    return value


def table_truth(name: str, p) -> float:
    k = TABLES.index(name) + 1
    return float(eq2_value([0.02 * k, 1e-4, 0.25, 6.0 + k], [0.01, 2e-6, 0.05, 3.0],
                           [p.vdd, p.temp, p.slew, p.load]))


class KeyRunner:
    """Stands in for SessionRunner: renders every pin_cap point's deck with the real
    bench (decks.render_point) and keys it as the run cache does; a key seen before is
    served, a new one counted as run.  Each run_many call is recorded as one request
    (run() is run_many with one bench).  Values: pin_cap points from `cap` (planted),
    comb_arc points from a formula."""

    def __init__(self, work: Path, cell, cap=planted("crossing")):
        self.work = work
        self.cell = cell
        self.cap = cap
        self.pins = states_of(cell)
        self.seen: set = set()
        self.calls: list = []       # each call: [(kind, arc label, [point], [key] | None)]
        self.cap_points_run = 0

    def cap_value(self, arc, which: str, vdd: float, temp: float) -> float:
        idx = self.pins[arc.related_pin]
        return self.cap(idx.index(self.cell.arcs.index(arc)), len(idx), which, vdd, temp)

    def _one(self, bench, pts):
        if bench.kind == "pin_cap":
            netlist = Path(bench.netlist_file).read_text()
            keys = []
            for p in pts:
                head, block0, _meta = render_point(bench, p, 0)
                keys.append(point_key(head, block0, netlist, "models", "ngspice-test"))
            self.cap_points_run += len(set(keys) - self.seen)
            self.seen.update(keys)
            return (("pin_cap", bench.arc.label, list(pts), keys),
                    [{c: self.cap_value(bench.arc, c, p.vdd, p.temp) for c in CAPS} for p in pts])
        return ((bench.kind, bench.arc.label, list(pts), None),
                [{t: table_truth(t, p) for t in TABLES} for p in pts])

    def run_many(self, work):
        call, out = [], []
        for bench, pts in work:
            asked, res = self._one(bench, pts)
            call.append(asked)
            out.append(res)
        self.calls.append(call)
        return out

    def run(self, bench, pts):
        (res,) = self.run_many([(bench, pts)])
        return res

    def caps_asked(self) -> list:
        """(arc label, points, keys) of every pin_cap bench asked, in order."""
        return [(lab, pts, keys) for call in self.calls for kind, lab, pts, keys in call
                if kind == "pin_cap"]


class PlainKeyRunner(KeyRunner):
    """The same without run_many: characterise.run_benches runs each bench by run()."""

    run_many = None

    def run(self, bench, pts):
        asked, res = self._one(bench, pts)
        self.calls.append([asked])
        return res


# ---------------------------------------------------------------- (a) the shipped form's points
@pytest.fixture(scope="module", params=CELLS)
def shipped_then_eq2(request, kit, header, tmp_path_factory):
    """The cell characterised by the shipped form (build_models), then by eq. 2 over
    the same KeyRunner: the pin_cap points each asked, and the new ones eq. 2 ran."""
    mp = pytest.MonkeyPatch()
    mp.setattr(ch, "drivers_at", fake_drivers)
    try:
        cell = get_cell(request.param)
        runner = KeyRunner(tmp_path_factory.mktemp("eq2_work"), cell)
        ch.build_models(runner, cell, FLAVOUR, kit, header, family=FAM)
        shipped = runner.caps_asked()
        run_before = runner.cap_points_run
        n_calls = len(runner.calls)
        models = ch.build_models(runner, cell, FLAVOUR, kit, header, form="eq2", family=FAM)
        eq2 = [(lab, pts, keys) for call in runner.calls[n_calls:]
               for kind, lab, pts, keys in call if kind == "pin_cap"]
    finally:
        mp.undo()
    return SimpleNamespace(cell=cell, runner=runner, models=models, shipped=shipped, eq2=eq2,
                           run_by_shipped=run_before,
                           run_by_eq2=runner.cap_points_run - run_before)


def test_eq2_asks_the_shipped_forms_pin_cap_points_and_runs_none_after_it(shipped_then_eq2):
    """The shipped form's pin_cap points: each arc-state's, at the family's (V, T)
    sample at its pin-capacitance condition.  Eq. 2 asks for the same points of every
    arc-state, rendered to the same decks (the same cache keys), and after the shipped
    form has characterised the cell it runs none."""
    b = shipped_then_eq2
    labels = sorted(a.label for a in b.cell.arcs)
    assert sorted(lab for lab, _p, _k in b.shipped) == labels
    assert sorted(lab for lab, _p, _k in b.eq2) == labels
    shipped = {lab: (pts, keys) for lab, pts, keys in b.shipped}
    for lab, pts, keys in b.eq2:
        assert [(p.vdd, p.temp) for p in pts] == GRID, lab
        assert {(p.slew, p.load) for p in pts} == {(FAM.pin_cap_slew, FAM.pin_cap_load)}, lab
        assert pts == shipped[lab][0], lab
        assert keys == shipped[lab][1], lab
    assert b.run_by_shipped == len(b.cell.arcs) * len(GRID)
    assert b.run_by_eq2 == 0
    for m in b.models:
        assert m.meta["pin_cap_bench"] == {"slew": FAM.pin_cap_slew, "load": FAM.pin_cap_load}


def test_two_arc_states_of_one_pin_render_different_pin_cap_decks(shipped_then_eq2):
    """The pin_cap deck holds the arc-state's side inputs: no deck of one arc-state of a
    pin is another's, so a pin's capacitance over its arc-states needs each one's
    points."""
    keys = {lab: set(k) for lab, _p, k in shipped_then_eq2.eq2}
    cell = shipped_then_eq2.cell
    multi = {p: i for p, i in states_of(cell).items() if len(i) > 1}
    assert multi
    for pin, idx in multi.items():
        labels = [cell.arcs[i].label for i in idx]
        for a in labels:
            assert len(keys[a]) == len(GRID)
            for b in labels:
                assert a == b or not keys[a] & keys[b], (pin, a, b)


# ---------------------------------------------------------------- (b) once per pin
@pytest.mark.parametrize("runner_cls", [KeyRunner, PlainKeyRunner], ids=["run_many", "run"])
@pytest.mark.parametrize("cell_name", CELLS)
def test_each_pins_arc_states_are_asked_once_a_call(kit, header, tmp_path, monkeypatch, cell_name,
                                                    runner_cls):
    """A whole cell built by eq. 2: each arc-state's pin_cap points asked once (not once
    per arc-state of its pin), a pin's arc-states together (one run_many call holding
    all of them and nothing else; by run(), one after another); each point run once."""
    monkeypatch.setattr(ch, "drivers_at", fake_drivers)
    cell = get_cell(cell_name)
    runner = runner_cls(tmp_path, cell)
    ch.build_models(runner, cell, FLAVOUR, kit, header, form="eq2", family=FAM)
    asked = runner.caps_asked()
    assert sorted(lab for lab, _p, _k in asked) == sorted(a.label for a in cell.arcs)
    assert runner.cap_points_run == len(cell.arcs) * len(GRID)
    pin_of = {a.label: a.related_pin for a in cell.arcs}
    pins = states_of(cell)
    order = [pin_of[lab] for lab, _p, _k in asked]
    # each pin's arc-states asked one after another, the pin once
    runs = [p for k, p in enumerate(order) if k == 0 or order[k - 1] != p]
    assert sorted(runs) == sorted(pins)
    if runner_cls is KeyRunner:
        cap_calls = [[lab for kind, lab, _p, _k in call if kind == "pin_cap"]
                     for call in runner.calls]
        cap_calls = [c for c in cap_calls if c]
        assert sorted(cap_calls) == sorted([cell.arcs[i].label for i in idx]
                                           for idx in pins.values())


@pytest.mark.parametrize("cell_name,pin", [("MUX2_X1", "A1"), ("AOI21_X1", "B1")])
def test_a_later_arc_state_of_a_pin_runs_no_new_pin_cap_points(kit, header, tmp_path, monkeypatch,
                                                               cell_name, pin):
    """Arc-states built one call at a time: each call asks for every arc-state of the
    pin once; the first runs them, each later one runs none (the cache serves them)
    and holds the same coefficients."""
    monkeypatch.setattr(ch, "drivers_at", fake_drivers)
    cell = get_cell(cell_name)
    runner = KeyRunner(tmp_path, cell)
    idx = states_of(cell)[pin]
    labels = sorted(cell.arcs[i].label for i in idx)
    assert len(idx) >= 2
    first = None
    for k, i in enumerate(idx):
        before, n_asked = runner.cap_points_run, len(runner.caps_asked())
        (m,) = ch.build_models(runner, cell, FLAVOUR, kit, header, form="eq2", family=FAM,
                               arcs=[cell.arcs[i]])
        assert sorted(lab for lab, _p, _k in runner.caps_asked()[n_asked:]) == labels
        ran = runner.cap_points_run - before
        if k == 0:
            assert ran == len(idx) * len(GRID)
            first = m
        else:
            assert ran == 0, cell.arcs[i].label
            assert m.cap_coefs == first.cap_coefs


# ---------------------------------------------------------------- (c) the larger, fitted
@pytest.mark.parametrize("order", ["first", "last", "crossing"])
@pytest.mark.parametrize("cell_name", CELLS)
def test_every_arc_state_of_a_pin_holds_the_fit_of_the_larger_over_its_arc_states(
        kit, header, tmp_path, monkeypatch, cell_name, order):
    """Values planted unequal over a pin's arc-states (the larger on the first, on the
    last, or changing inside the box; the rise and fall capacitance the other way round
    for "first" and "last"): each arc-state's fit is given, at the sample's (V, T), for
    each edge the point-by-point largest over the pin's arc-states; the arc-states of a
    pin hold the same coefficients, eq. 2's form fitted to those values; the Liberty's
    pin capacitance (cell_tables) is that fit."""
    given = []
    real = eq2_mod.build_eq2

    def recording(*a, **k):
        given.append((np.array(a[8]), {c: np.array(a[9][c]) for c in CAPS}))
        return real(*a, **k)
    monkeypatch.setattr(ch, "drivers_at", fake_drivers)
    monkeypatch.setattr(eq2_mod, "build_eq2", recording)
    cell = get_cell(cell_name)
    runner = KeyRunner(tmp_path, cell, cap=planted(order))
    models = ch.build_models(runner, cell, FLAVOUR, kit, header, form="eq2", family=FAM)
    assert len(given) == len(models) == len(cell.arcs)
    for pin, idx in states_of(cell).items():
        for c in CAPS:
            each = np.array([[runner.cap_value(cell.arcs[j], c, v, t) for v, t in GRID]
                             for j in idx])
            want = each.max(axis=0)
            if len(idx) > 1:
                # the planted values tell the larger from the smaller and from any one
                # arc-state's own values
                assert not np.array_equal(want, each.min(axis=0))
                if order == "crossing":
                    assert not any(np.array_equal(want, row) for row in each), (pin, c)
            P, Q = fit_eq2(GRID, want, abs_floor=0.0)
            for i in idx:
                theta, caps = given[i]
                assert np.array_equal(theta, GRID), (pin, i)
                assert np.array_equal(caps[c], want), (pin, i, c)
                assert models[i].cap_coefs[c]["P"] == pytest.approx(P.tolist(), rel=1e-9)
                assert models[i].cap_coefs[c]["Q"] == pytest.approx(Q.tolist(), rel=1e-9)
        for i in idx:
            assert models[i].cap_coefs == models[idx[0]].cap_coefs
            assert models[i].meta["pin_cap_states"] == [cell.arcs[j].label for j in idx]
    for corner in (Corner(1.2, 55.0), Corner(0.93, -12.0), Corner(1.77, 118.0)):
        caps = ch.cell_tables(cell, models, corner).input_caps
        for pin, idx in states_of(cell).items():
            m = models[idx[0]]
            for c, got in (("rise_capacitance", caps[pin].rise), ("fall_capacitance", caps[pin].fall)):
                assert got == m.pin_cap(c, corner.vdd, corner.temp)


# ---------------------------------------------------------------- with ngspice (tiny)
@pytest.mark.ngspice
def test_eq2_pin_caps_of_aoi21_b1_at_two_points(kit, header, ci_runner):
    """AOI21_X1 B1 (three arc-states) at two (V, T): the shipped form's pin_cap work
    (arc_work) run first; eq2_pin_caps then runs no point, and gives for each edge at
    each (V, T) the larger over the three arc-states' values."""
    cell = get_cell("AOI21_X1")
    fam = FAM
    v_levels, t_levels = [1.12, 1.63], [31.0]
    driver = ch.drivers_at(ci_runner, kit, header,
                           [(v, t) for v in v_levels for t in t_levels], FLAVOUR, family=fam)
    states = [a for a in cell.arcs if a.related_pin == "B1"]
    assert len(states) == 3
    slews, loads = list(fam.sim_slews[:1]), list(fam.sim_loads[:1])
    per = ch.run_benches(ci_runner, [ch.arc_work(ci_runner, cell, a, FLAVOUR, kit, header, v_levels,
                                                 t_levels, slews, loads, driver, fam)[1]
                                     for a in states])
    before = ci_runner.points_run
    caps, vts, labels = ch.eq2_pin_caps(ci_runner, cell, "B1", FLAVOUR, kit, header, v_levels,
                                        t_levels, driver, fam)
    assert ci_runner.points_run == before
    assert labels == [a.label for a in states]
    assert vts.tolist() == [[v, t] for v in v_levels for t in t_levels]
    for c in CAPS:
        vals = np.array([[r[c] for r in res] for res in per])
        assert np.all(np.isfinite(vals)) and np.all(vals > 0)
        assert np.array_equal(caps[c], vals.max(axis=0))
        print(f"\n  AOI21_X1 B1 {c} (pF) by arc-state at {vts.tolist()}: {vals.tolist()}")
