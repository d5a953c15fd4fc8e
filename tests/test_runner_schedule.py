"""Sessions cut by estimated cost and handed out longest first, and several benches
sharing the workers (SessionRunner.run_many).  No test reads a clock: the order of
hand-out is recorded, the balance is of estimated costs."""
from __future__ import annotations

import threading
from dataclasses import dataclass
from types import SimpleNamespace

import pytest

from elasticdelay import config
from elasticdelay.cells import INV_X1
from elasticdelay.decks import Point
from elasticdelay.runner import SessionRunner, SimulationError, make_bench
from elasticdelay.runner import schedule
from elasticdelay.runner import session as sm
from elasticdelay.runner.cost import (SESSION_LOAD, VERTEX_STEPS, bench_devices, point_cost,
                                      pwl_vertices, step_weight)


@dataclass
class Item:
    name: int
    cost: float


def costs_of(sessions):
    return [sum(x.cost for x in s) for s in sessions]


# ------------------------------------------------------------------ the estimate
def test_point_cost_is_the_decks_expected_steps_else_steps_plus_a_term_per_vertex():
    meta = {"tstop": 2e-9, "tmax": 1e-12}
    assert point_cost(meta) == pytest.approx(2000.0)
    assert point_cost(meta, 87) == pytest.approx(2000.0 + 87 * VERTEX_STEPS)
    # a deck that states its expected steps (decks.expected_steps) is taken at its word
    assert point_cost({**meta, "expected_steps": 859.5}, 87) == 859.5
    with pytest.raises(ValueError):
        point_cost({"tstop": 1e-9, "tmax": 0.0})


def test_pwl_vertices_and_devices_are_read_from_the_deck_text():
    block = "alter vin pwl = [ 0 0 1e-12 0 2e-12 1.8 3e-12 1.8 ]\n"
    assert pwl_vertices(block) == 4
    assert pwl_vertices("VIN in 0 pwl(0 0 1e-12 1.8)\n") == 2
    assert pwl_vertices("no waveform here") == 0
    net = ("* a comment line: XMN is not counted here\n.subckt INV A Y VPWR VGND VPB VNB\n"
           "XMN Y A VGND VNB nfet w=1 l=1\nXMP Y A VPWR VPB pfet w=1 l=1\n.ends INV\n")
    assert bench_devices("XDUT in out vdd vss vdd vss INV\n", net, "INV") == 2
    head4 = "".join(f"X{k} a b vdd vss vdd vss INV\n" for k in range(1, 5))
    assert bench_devices(head4, net, "INV") == 8
    assert step_weight(2) == pytest.approx(1.0)
    assert step_weight(12) == pytest.approx(6.0)


# ------------------------------------------------------------------ cutting
@pytest.mark.parametrize("order", ["ascending", "descending", "shuffled"])
def test_split_by_cost_gives_balanced_sessions_on_unequal_costs(order):
    """Costs from 1 to 2 (a slow point twice a fast one), rising, falling or in
    a fixed shuffle, over 4 workers: 8 sessions (the count rule's), each a consecutive
    run of the points, each within one point's largest cost of the mean; a cut by
    count alone would be off by far more on the rising and falling costs."""
    n = 1000
    costs = [1.0 + k / (n - 1) for k in range(n)]
    if order == "descending":
        costs.reverse()
    elif order == "shuffled":
        costs = [costs[(k * 389) % n] for k in range(n)]
    items = [Item(k, c) for k, c in enumerate(costs)]
    s = sm.split_sessions(items, 200, 4)
    assert len(s) == 8                                     # 5 of 200 at most, 2 rounds of 4
    assert [x.name for sess in s for x in sess] == list(range(n))
    assert all(config.MIN_POINTS_PER_SESSION <= len(x) <= 200 for x in s)
    c = costs_of(s)
    mean = sum(costs) / len(s)
    assert max(abs(x - mean) for x in c) <= max(costs)
    by_count = [sum(costs[k * 125:(k + 1) * 125]) for k in range(8)]
    if order != "shuffled":
        assert max(abs(x - mean) for x in by_count) > 10 * max(costs)


def test_the_bounds_of_a_session_hold_against_the_costs():
    """Costs too uneven for consecutive runs of equal cost within the bounds: every
    session still holds between MIN_POINTS_PER_SESSION and pps points."""
    items = [Item(k, 100.0 if k < 10 else 1.0) for k in range(400)]
    s = sm.split_sessions(items, 160, 4)
    assert [x.name for sess in s for x in sess] == list(range(400))
    assert len(s) == 4 and all(32 <= len(x) <= 160 for x in s)


def test_split_by_cost_keeps_the_count_rule_and_the_fewest_points():
    """The count of sessions is the count rule's (whole rounds of workers, none below
    MIN_POINTS_PER_SESSION where the points allow it), whatever the costs."""
    m = config.MIN_POINTS_PER_SESSION
    for n, jobs, want in ((2646, 8, 24), (255, 8, 7), (63, 8, 1), (16, 8, 1)):
        items = [Item(k, 1.0 + (k % 7)) for k in range(n)]
        s = sm.split_sessions(items, 160, jobs)
        assert len(s) == want, (n, jobs, len(s))
        sizes = [len(x) for x in s]
        assert max(sizes) <= 160 and (min(sizes) >= m or len(s) == 1)
        assert [x.name for sess in s for x in sess] == list(range(n))
    items = [Item(k, 1.0 + (k % 5)) for k in range(16)]
    assert [len(x) for x in sm.split_sessions(items, 160, 8, 4)] == [4] * 4


def test_equal_costs_cut_as_before():
    s = sm.split_sessions([Item(k, 5.0) for k in range(2646)], 160, 8)
    assert [len(x) for x in s] == [111] * 6 + [110] * 18
    assert [x.name for sess in s for x in sess] == list(range(2646))


def test_longest_first_hands_out_bench_by_bench_the_longest_sessions_first():
    """The bench whose sessions cost most on the mean first; a bench's own sessions
    in their given order (a cut of about one cost: the order of its points), whatever
    their small differences; a plain list is a bench of its own."""
    def sess(group, *costs):
        return sm._Session([Item(k, c) for k, c in enumerate(costs)], None, group)
    a1, a2 = sess(0, 3.0, 3.0), sess(0, 3.0, 3.2)          # bench 0: mean 6.1
    b1, b2 = sess(1, 9.0), sess(1, 9.5)                    # bench 1: mean 9.25
    c1 = sess(2, 1.0)                                      # bench 2: mean 1
    plain = [Item(0, 7.0)]
    assert schedule.longest_first([a1, a2, c1, b1, plain, b2]) == [b1, b2, plain, a1, a2, c1]


# ------------------------------------------------------------------ several benches
def test_a_pool_of_benches_is_planned_to_end_together():
    """Three costly benches and a cheap one (costs as a MUX2 arc's points against an
    INV's, about 3.6 x 1.4 times), 640 points each, over 8 workers: each session holds
    one bench's points; the plan's longest-first hand-out ends no later than cutting
    each bench as if alone, and within 6% of the whole estimated work spread evenly."""
    heavy, light = 3.63 * 8700.0, 6200.0
    groups = [[Item(1000 * g + k, heavy if g < 3 else light) for k in range(640)] for g in range(4)]
    plan = sm.plan_sessions(groups, 160, 8)
    assert len(plan) == 4
    for g, sessions in enumerate(plan):
        assert sorted(x.name for s in sessions for x in s) == [1000 * g + k for k in range(640)]
        assert all(len(s) <= 160 for s in sessions)
        assert all(len(s) >= config.MIN_POINTS_PER_SESSION for s in sessions)

    def end(p):
        return schedule.lpt_makespan([sum(x.cost for x in s) + SESSION_LOAD
                                      for ss in p for s in ss], 8)
    alone = [sm.split_sessions(g, 160, 8) for g in groups]
    total = sum(x.cost for g in groups for x in g)
    n_sessions = sum(len(ss) for ss in plan)
    assert end(plan) <= end(alone)
    assert end(plan) <= 1.06 * (total + n_sessions * SESSION_LOAD) / 8


def test_one_worker_takes_the_fewest_sessions():
    groups = [[Item(k, 2.0) for k in range(400)], [Item(k, 1.0) for k in range(100)]]
    assert [len(ss) for ss in sm.plan_sessions(groups, 160, 1)] == [3, 1]


# ------------------------------------------------------------------ run_many, stubbed
class Stubbed(SessionRunner):
    """A runner whose sessions are recorded, not run: each point's raw block is made
    up from its position, and _judge reads it back (no ngspice, no files)."""

    def __init__(self, jobs, fail_bench=None):
        self.jobs, self.pps, self.progress_stream = jobs, 160, None
        self.cache = SimpleNamespace(get=lambda key: None)
        self.handed = []            # (bench label, session cost, first position), as taken
        self.fail_bench = fail_bench
        self._lock = threading.Lock()

    def _job(self, bench, pos, p, knobs, tries):
        return sm._Job(pos, p, knobs, tries, f"{bench.label}/{pos}/{tries}", "",
                       {"tmax": 1e-12}, bench.cost(p))

    def _run_session(self, bench, jobs):
        with self._lock:
            self.handed.append((bench.label, sum(j.cost for j in jobs), jobs[0].pos))
        if bench.label == self.fail_bench:
            raise SimulationError(f"{bench.label}: ngspice exited 1 at point {jobs[0].point}")
        return {i: {"complete": True, "v": (bench.label, j.pos)} for i, j in enumerate(jobs)}

    def _judge(self, bench, job, raw):
        return "ok", raw["v"]


def fake_bench(label, per_point):
    return SimpleNamespace(label=label, cost=lambda p: per_point * (1.0 + (p % 3)))


def test_run_many_hands_sessions_out_longest_first_and_answers_per_bench():
    """One worker takes the sessions in the order they are handed out: bench by
    bench, the bench of the dearest sessions first, each bench's sessions in the order
    of its points; each bench's values come back in its own order."""
    r = Stubbed(jobs=1)
    work = [(fake_bench("cheap", 1.0), list(range(200))), (fake_bench("dear", 5.0), list(range(90))),
            (fake_bench("mid", 2.0), list(range(70)))]
    out = r.run_many(work)
    assert [len(o) for o in out] == [200, 90, 70]
    for (b, pts), o in zip(work, out):
        assert o == [(b.label, k) for k in range(len(pts))]
    labels = [lab for lab, _c, _f in r.handed]
    assert labels == sorted(labels, key=["dear", "mid", "cheap"].index)
    for lab in ("dear", "mid", "cheap"):
        firsts = [f for la, _c, f in r.handed if la == lab]
        assert firsts == sorted(firsts) and firsts[0] == 0
    # a bench's sessions within two of its dearest points' cost of each other
    for lab in ("dear", "mid", "cheap"):
        c = [c for la, c, _f in r.handed if la == lab]
        top = {"dear": 15.0, "mid": 6.0, "cheap": 3.0}[lab]
        assert max(c) - min(c) <= 2 * top
    assert r.last_steps_by_bench[1] == [1e-12] * 90


def test_run_many_a_failed_session_stops_the_queue_and_names_its_bench():
    """One worker: the dearest bench's session is handed out first and fails; the
    queued sessions are cancelled (the worker may already have taken the next one,
    never more) and the error names that bench."""
    r = Stubbed(jobs=1, fail_bench="dear")
    work = [(fake_bench("cheap", 1.0), list(range(40))), (fake_bench("dear", 50.0), list(range(40))),
            (fake_bench("mid", 2.0), list(range(40)))]
    with pytest.raises(SimulationError, match="dear"):
        r.run_many(work)
    assert r.handed[0][0] == "dear" and len(r.handed) <= 2


def test_run_many_of_nothing_and_of_a_bench_with_no_points():
    r = Stubbed(jobs=2)
    assert r.run_many([]) == []
    assert r.run_many([(fake_bench("a", 1.0), []), (fake_bench("b", 1.0), [0, 1])]) == [
        [], [("b", 0), ("b", 1)]]


def test_run_many_runs_a_point_asked_for_twice_once():
    r = Stubbed(jobs=2)
    b = fake_bench("b", 1.0)
    r._job = lambda bench, pos, p, knobs, tries: sm._Job(pos, p, knobs, tries, f"{p}/{tries}", "",
                                                         {"tmax": 1e-12}, 1.0)
    out = r.run_many([(b, [0, 1, 2]), (b, [2, 1])])
    assert out == [[("b", 0), ("b", 1), ("b", 2)], [("b", 2), ("b", 1)]]
    assert len(r.handed) == 1 and r.handed[0][1] == 3.0      # one session of the 3 points


# ------------------------------------------------------------------ with ngspice
PTS = [Point(1.2, 55.0, 0.05, 0.005), Point(1.8, 25.0, 0.01, 0.001),
       Point(0.95, -5.0, 0.2, 0.02), Point(1.6, 95.0, 0.02, 0.06)]


@pytest.mark.ngspice
def test_run_many_gives_what_two_runs_give_and_the_cache_answers_again(tmp_path, kit, header):
    """INV_X1 std, its comb_arc and pin_cap benches, 4 points each (the kit's ramp
    input): run_many over both gives the values of two run() calls in another work
    folder; run_many again runs nothing (every point from the cache)."""
    many = SessionRunner(kit, work=tmp_path / "many", jobs=2)
    single = SessionRunner(kit, work=tmp_path / "single", jobs=2)
    arc = make_bench("comb_arc", INV_X1, INV_X1.arcs[0], "std", kit, header, tmp_path / "many")
    cap = make_bench("pin_cap", INV_X1, INV_X1.arcs[0], "std", kit, header, tmp_path / "many")
    caps = [Point(p.vdd, p.temp, 0.05, 0.005) for p in PTS]
    got = many.run_many([(arc, PTS), (cap, caps)])
    assert many.points_run >= 8
    arc1 = make_bench("comb_arc", INV_X1, INV_X1.arcs[0], "std", kit, header, tmp_path / "single")
    cap1 = make_bench("pin_cap", INV_X1, INV_X1.arcs[0], "std", kit, header, tmp_path / "single")
    want = [single.run(arc1, PTS), single.run(cap1, caps)]
    assert got == want
    assert all(v["cell_fall"] > 0 for v in got[0]) and all(v["rise_capacitance"] > 0 for v in got[1])
    n, sessions = many.points_run, many.sessions_run
    again = many.run_many([(arc, PTS), (cap, caps)])
    assert again == got
    assert (many.points_run, many.sessions_run) == (n, sessions)


def test_a_session_numbers_each_block_as_render_point_would():
    """The session deck reuses each job's block rendered at index 0 (session._numbered):
    for every deck kind, at several indices, the text equals render_point's at that
    index; a block without its one index line is refused."""
    from elasticdelay.cells import MUX2_X1
    from elasticdelay.decks import Bench, render_point
    from elasticdelay.kit import get_kit
    from elasticdelay.liberty.header import read_header
    header = read_header(get_kit().hd_liberty())
    p = Point(1.1, 40.0, 0.2, 0.01)
    for kind, cell, arc in (("comb_arc", MUX2_X1, MUX2_X1.arcs[4]),
                            ("pin_cap", MUX2_X1, MUX2_X1.arcs[4]),
                            ("driver", INV_X1, INV_X1.arcs[0])):
        b = Bench(kind=kind, cell=cell, arc=arc, flavour="std", header=header,
                  model_lib="(none)", process="tt", netlist_file="(none)")
        block0 = render_point(b, p, 0)[1]
        for i in (0, 1, 7, 10, 1999):
            assert sm._numbered(block0, i) == render_point(b, p, i)[1], (kind, i)
    with pytest.raises(ValueError, match="@@end 0"):
        sm._numbered("echo @@point 0\nno end\n", 3)
