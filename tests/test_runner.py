"""The session runner: reading ngspice's output, failures that must raise with the
cell, arc and point named, the cache, and the progress shown on a terminal."""
import dataclasses
import os
import re
import sys

import pytest

from elasticdelay import config
from elasticdelay.cells import INV_X1, Cell
from elasticdelay.decks import Point
from elasticdelay.kit import KitError
from elasticdelay.runner import (Progress, SessionRunner, SimulationError, make_bench, parse_blocks,
                                 progress_text)

from conftest import CASES

GOOD = """junk before
@@point 0
tend = 2.000000000000e-09
d_first = 1.500000000000e-11
 meas tran x failed!
@@end 0
@@point 1
tend = 2.000000000000e-09
d_first = 1.600000000000e-11
@@end 1
@@point 2
tend = 1.0e-09
"""


def test_parse_blocks_marks_errors_and_incomplete_points():
    b = parse_blocks(GOOD)
    assert b[0]["complete"] and b[0]["errors"] and b[0]["values"]["d_first"] == 1.5e-11
    assert b[1]["complete"] and not b[1]["errors"] and b[1]["values"]["d_first"] == 1.6e-11
    assert not b[2]["complete"]


def test_parse_blocks_error_words():
    for line in ("Error: no such vector d_first", "Warning from checkvalid: vector x is not available",
                 "tran simulation(s) aborted", "doAnalyses: TRAN:  Timestep too small"):
        b = parse_blocks(f"@@point 0\n{line}\n@@end 0\n")
        assert b[0]["errors"], line


POINT = Point(1.2, 55.0, 0.05, 0.005)


@pytest.mark.ngspice
def test_failed_meas_raises_naming_cell_arc_and_point(tmp_path, kit, header):
    # thresholds the output can never cross: .meas fails, and nothing gets a default
    bad = dataclasses.replace(header, output_threshold_pct_fall=150.0)
    r = SessionRunner(kit, work=tmp_path, jobs=1)
    b = make_bench("comb_arc", INV_X1, INV_X1.arcs[0], "std", kit, bad, tmp_path)
    with pytest.raises(SimulationError) as e:
        r.run(b, [POINT])
    msg = str(e.value)
    assert "INV_X1" in msg and "A->Y" in msg and "V=1.2" in msg and "slew=0.05" in msg


@pytest.mark.ngspice
def test_broken_netlist_raises(tmp_path, kit, header):
    cell = dataclasses.replace(INV_X1, netlist=str(CASES / "inv_x1_broken.spice"), templated=False)
    r = SessionRunner(kit, work=tmp_path, jobs=1)
    b = make_bench("comb_arc", cell, cell.arcs[0], "std", kit, header, tmp_path)
    with pytest.raises(SimulationError, match="INV_X1"):
        r.run(b, [POINT])


@pytest.mark.ngspice
def test_a_deck_made_to_creep_reaches_its_count_limit_and_fails_named(tmp_path, kit, header):
    """An INV X1 with a 10 THz ripple on its output (tests/cases/inv_x1_creeping.spice)
    makes ngspice take steps far below the deck's largest step: the transient reaches
    the deck's count limit (ngspice's `stop after`), and the point fails naming cell,
    flavour, arc, point and the limit; no value, no retry.  The same point on the
    product's INV X1 ends under its limit."""
    cell = dataclasses.replace(INV_X1, netlist=str(CASES / "inv_x1_creeping.spice"),
                               templated=False)
    r = SessionRunner(kit, work=tmp_path, jobs=1)
    b = make_bench("comb_arc", cell, cell.arcs[0], "std", kit, header, tmp_path)
    with pytest.raises(SimulationError, match="reached the count limit of") as e:
        r.run(b, [POINT])
    msg = str(e.value)
    for part in ("INV_X1/std", "A->Y", "V=1.2", "T=55", "slew=0.05", "load=0.005"):
        assert part in msg, (part, msg)
    good = make_bench("comb_arc", INV_X1, INV_X1.arcs[0], "std", kit, header, tmp_path)
    (res,) = r.run(good, [POINT])
    assert res["cell_fall"] > 0 and res["fall_transition"] > 0


def test_no_ngspice_fails(tmp_path, kit, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitError, match="ngspice"):
        SessionRunner(kit, work=tmp_path, jobs=1)


@pytest.mark.ngspice
def test_cache_hit_runs_nothing_and_a_changed_netlist_runs_again(tmp_path, kit, header):
    r = SessionRunner(kit, work=tmp_path, jobs=2)
    b = make_bench("comb_arc", INV_X1, INV_X1.arcs[0], "std", kit, header, tmp_path)
    pts = [POINT, Point(1.8, 25.0, 0.01, 0.001)]
    first = r.run(b, pts)
    n = r.points_run
    assert n >= 2
    again = r.run(b, pts)
    assert r.points_run == n and again == first
    # the hvt flavour (nfet_01v8 with pfet_01v8_hvt) is another netlist: it must run
    b2 = make_bench("comb_arc", INV_X1, INV_X1.arcs[0], "hvt", kit, header, tmp_path)
    r.run(b2, pts[:1])
    assert r.points_run > n


@pytest.mark.ngspice
def test_each_output_edge_holds_its_time_points(tmp_path, kit, header):
    # a slow input into a tiny load: the output edge is far faster than the ramp, and
    # the largest step (between edges) far coarser than that edge; ngspice's
    # truncation-error control must still put at least config.MIN_POINTS_PER_EDGE time
    # points inside each output edge of the point that was read
    r = SessionRunner(kit, work=tmp_path, jobs=1)
    b = make_bench("comb_arc", INV_X1, INV_X1.arcs[0], "std", kit, header, tmp_path)
    p = Point(1.8, 25.0, 1.5, 0.0005)
    res = r.run(b, [p])[0]
    edge = min(res["rise_transition"], res["fall_transition"]) * 1e-9
    full_ramp = header.full_ramp(p.slew) * 1e-9
    assert edge < full_ramp / 5                         # the case is what it claims
    assert r.last_steps[0] > edge / config.MIN_POINTS_PER_EDGE   # ... and its largest step
    outs = sorted((tmp_path / "runs").glob("w*/session_*.out"))
    counts = [float(x) for o in outs for x in re.findall(r"^n_(?:first|second) = (\S+)$",
                                                          o.read_text(), re.M)]
    assert counts and min(counts[-2:]) >= config.MIN_POINTS_PER_EDGE


# ------------------------------------------------------------------ progress
class FakeStream:
    def __init__(self, tty):
        self.tty, self.text = tty, ""

    def isatty(self):
        return self.tty

    def write(self, s):
        self.text += s

    def flush(self):
        pass


class FakeClock:
    def __init__(self):
        self.t = 100.0

    def __call__(self):
        return self.t


def test_progress_on_a_terminal_shows_done_of_total_and_the_rate():
    clock, out = FakeClock(), FakeStream(tty=True)
    p = Progress("INV_X1/std comb_arc A->Y", 400, stream=out, clock=clock)
    p.cached(40)
    assert out.text == ""                       # nothing run yet: nothing shown
    clock.t += 4.0
    p.ran(160)
    assert "INV_X1/std comb_arc A->Y: 200/400 points, 40 from the cache, 40 points/s" in out.text
    clock.t += 4.0
    p.ran(160)
    p.grow(10)                                  # retries add points to the total
    clock.t += 2.0
    p.ran(10)
    p.close()
    assert "370/410 points, 40 from the cache, 33 points/s" in out.text   # 330 run in 10 s
    assert out.text.endswith("\n") and out.text.count("\n") == 1


def test_progress_is_quiet_when_stderr_is_not_a_terminal(monkeypatch):
    out = FakeStream(tty=False)
    p = Progress("x", 10, stream=out, clock=FakeClock())
    p.ran(5)
    p.close()
    assert out.text == ""
    # the default stream is sys.stderr, looked at when the sweep starts
    monkeypatch.setattr(sys, "stderr", out)
    p = Progress("x", 10, clock=FakeClock())
    p.ran(5)
    p.close()
    assert out.text == ""
    tty = FakeStream(tty=True)
    monkeypatch.setattr(sys, "stderr", tty)
    p = Progress("x", 10, clock=FakeClock())
    p.ran(5)
    assert "x: 5/10 points" in tty.text


def test_progress_text():
    assert progress_text("b", 3, 9, 0, 3, 1.5) == "b: 3/9 points, 2 points/s"
    assert progress_text("b", 0, 9, 0, 0, 0.0) == "b: 0/9 points, - points/s"


def test_sessions_are_split_evenly_over_the_workers():
    from elasticdelay.runner.session import split_sessions
    for n, pps, jobs in ((2646, 160, 8), (42, 160, 8), (7, 160, 8), (5, 2, 1), (300, 160, 1),
                         (161, 160, 2), (1, 160, 8)):
        pts = list(range(n))
        s = split_sessions(pts, pps, jobs)
        assert [x for sess in s for x in sess] == pts          # every point once, in order
        sizes = [len(x) for x in s]
        assert max(sizes) <= pps and min(sizes) >= 1
        assert max(sizes) - min(sizes) <= 1
        # whole rounds of workers, unless that would cut a session below the fewest
        # points (config.MIN_POINTS_PER_SESSION) or a point to a session
        assert (len(s) % jobs == 0 or len(s) == n or min(sizes) >= config.MIN_POINTS_PER_SESSION
                or len(s) == -(-n // pps))
    assert [len(x) for x in split_sessions(list(range(2646)), 160, 8)] == [111] * 6 + [110] * 18
    assert split_sessions([], 160, 8) == []


def test_a_small_batch_is_not_cut_below_the_fewest_points_a_session():
    """A batch too small for a whole round of workers at MIN_POINTS_PER_SESSION points a
    session is cut into as many sessions of at least that many as it allows (one, if it
    has fewer); a batch large enough is cut as before."""
    from elasticdelay.runner.session import split_sessions
    m = config.MIN_POINTS_PER_SESSION
    assert m == 32
    assert [len(x) for x in split_sessions(list(range(24), ), 160, 8)] == [24]
    assert [len(x) for x in split_sessions(list(range(81)), 160, 8)] == [41, 40]
    assert [len(x) for x in split_sessions(list(range(63)), 160, 8)] == [63]
    assert [len(x) for x in split_sessions(list(range(64)), 160, 8)] == [32, 32]
    assert [len(x) for x in split_sessions(list(range(256)), 160, 8)] == [32] * 8
    assert [len(x) for x in split_sessions(list(range(255)), 160, 8)] == [37, 37, 37, 36, 36, 36, 36]
    # more points than a round of full sessions holds: as before
    assert len(split_sessions(list(range(2000)), 160, 8)) == 16
    # the fewest points never push a session past pps
    assert [len(x) for x in split_sessions(list(range(300)), 160, 1, min_pps=200)] == [150, 150]


def test_cache_key_ignores_comment_lines_but_not_circuit_lines():
    from elasticdelay.runner import point_key
    head = "* bench\n.lib models tt\nVDD vdd 0 1.2\n"
    net = "* INV X1: sizes and why\n.subckt INV A Y\nXMN Y A 0 0 nfet w=0.65 l=0.15\n.ends\n"
    k = point_key(head, ".alter\n", net, "m", "ngspice-45")
    assert k == point_key("* bench, reworded\n\n" + head.split("\n", 1)[1], ".alter\n",
                          "* other words\n" + net.split("\n", 1)[1], "m", "ngspice-45")
    assert k != point_key(head.replace("1.2", "1.3"), ".alter\n", net, "m", "ngspice-45")
    assert k != point_key(head, ".alter\n", net.replace("l=0.15", "l=0.30"), "m", "ngspice-45")
    assert k != point_key(head, ".alter\n", net, "m2", "ngspice-45")


def test_a_retry_round_is_cut_over_more_workers(monkeypatch):
    """The first round of a run is cut with MIN_POINTS_PER_SESSION, a retry round (its
    points the slow ones: a doubled window or a finer step) with
    MIN_RETRY_POINTS_PER_SESSION: 16 retried points over 8 workers run as 4 sessions of
    4, not one of 16.  The runner's sessions and reading are stubs (no ngspice)."""
    from types import SimpleNamespace

    from elasticdelay.runner import session as sm
    assert config.MIN_RETRY_POINTS_PER_SESSION == 4
    assert [len(x) for x in sm.split_sessions(list(range(16)), 160, 8, 4)] == [4] * 4
    seen = []
    real = sm.split_sessions
    monkeypatch.setattr(sm, "split_sessions",
                        lambda todo, pps, jobs, min_pps: seen.append((len(todo), min_pps))
                        or real(todo, pps, jobs, min_pps))
    r = sm.SessionRunner.__new__(sm.SessionRunner)
    r.pps, r.jobs, r.progress_stream = 160, 8, None
    r.cache = SimpleNamespace(get=lambda key: None)
    r._job = lambda bench, pos, p, knobs, tries: sm._Job(pos, p, knobs, tries, f"{pos}/{tries}", "",
                                                          {"tmax": 1e-12})
    sessions = []
    r._run_sessions = lambda bench, ss, progress: sessions.append([len(s) for s in ss]) or [
        (s, {i: {} for i in range(len(s))}) for s in ss]
    r._judge = lambda bench, job, raw: ("retry", job.knobs) if job.tries == 0 else ("ok", {"v": 1})
    out = r.run(SimpleNamespace(label="b"), list(range(16)))
    assert out == [{"v": 1}] * 16
    assert seen == [(16, config.MIN_POINTS_PER_SESSION), (16, config.MIN_RETRY_POINTS_PER_SESSION)]
    assert sessions == [[16], [4, 4, 4, 4]]


@pytest.mark.ngspice
def test_runners_of_two_work_folders_share_one_cache(tmp_path, kit, header):
    """The key names the netlist by its text, not by its path in the work folder: a
    runner whose `cache` is a link to another's is served that runner's point (as the
    test workers are, tests/conftest.py), and a point with another netlist text is
    not."""
    a, b = tmp_path / "a", tmp_path / "b"
    ra = SessionRunner(kit, work=a, jobs=1)
    b.mkdir()
    (b / "cache").symlink_to(a / "cache", target_is_directory=True)
    rb = SessionRunner(kit, work=b, jobs=1)
    p = Point(1.2, 55.0, 0.1, 0.005)
    first = ra.run(make_bench("comb_arc", INV_X1, INV_X1.arcs[0], "std", kit, header, a), [p])
    again = rb.run(make_bench("comb_arc", INV_X1, INV_X1.arcs[0], "std", kit, header, b), [p])
    assert ra.points_run == 1 and rb.points_run == 0 and again == first
    rb.run(make_bench("comb_arc", INV_X1, INV_X1.arcs[0], "hvt", kit, header, b), [p])
    assert rb.points_run == 1
