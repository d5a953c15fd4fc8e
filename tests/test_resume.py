"""Resume: a run stopped part-way keeps every point that finished, and a run started
again in the same work folder runs only the rest, with the values (and the model file
and Liberty) of an uninterrupted run.

The stop is injected by these tests: SessionRunner._run_session is wrapped (by
monkeypatch, in the test process only) so that, once a fixed count of sessions has
finished, the next session raises `Stop`, a BaseException as KeyboardInterrupt is.
The cache's own tests (an unreadable entry counts as missing) need no ngspice.
"""
from __future__ import annotations

import io
import json
import threading

import pytest

from elasticdelay.cells import INV_X1
from elasticdelay.config import Corner
from elasticdelay.decks import Point
from elasticdelay.runner import Cache, SessionRunner, make_bench
from elasticdelay.runner import session as session_module


class Stop(BaseException):
    """A stop injected by this test; like KeyboardInterrupt, not an Exception."""


def stop_after(monkeypatch, n_sessions: int) -> dict:
    """From now on, a session that starts after `n_sessions` have finished raises Stop
    before it runs ngspice.  Returns the counter (its 'done': sessions finished)."""
    original = SessionRunner._run_session
    lock = threading.Lock()
    state = {"done": 0, "stopped": 0}

    def run_session(self, bench, jobs):
        with lock:
            if state["done"] >= n_sessions:
                state["stopped"] += 1
                raise Stop(f"stop injected after {n_sessions} sessions")
        out = original(self, bench, jobs)
        with lock:
            state["done"] += 1
        return out

    monkeypatch.setattr(SessionRunner, "_run_session", run_session)
    return state


def cache_entries(work) -> list:
    return sorted((work / "cache").glob("*/*.json"))


class FakeTerminal(io.StringIO):
    def isatty(self):
        return True


# ------------------------------------------------------------------ the cache alone
ENTRY = {"raw": {"values": {"tend": 2e-9, "d_first": 1.5e-11}, "errors": [], "complete": True},
         "point": {"vdd": 1.2, "temp": 55.0, "slew": 0.05, "load": 0.005}, "bench": "x"}
KEY = "ab" + "0" * 62


def test_cache_round_trip_leaves_no_temporary_file(tmp_path):
    c = Cache(tmp_path)
    c.put(KEY, ENTRY)
    assert c.get(KEY) == ENTRY
    assert [p.name for p in (tmp_path / "ab").iterdir()] == [f"{KEY}.json"]
    assert c.get("cd" + "0" * 62) is None and c.unreadable == []


@pytest.mark.parametrize("garbled", [
    b"",                                                  # cut before the first byte
    json.dumps(ENTRY).encode()[:40],                      # cut part-way
    b"\xff\xfe\x00garbage",                               # not text
    b"[1, 2, 3]",                                         # JSON, not an entry
    b"17",
    json.dumps({"point": ENTRY["point"]}).encode(),       # no raw block
    json.dumps({**ENTRY, "raw": {**ENTRY["raw"], "complete": False}}).encode(),
    json.dumps({**ENTRY, "raw": {"values": {"tend": "x"}, "errors": [], "complete": True}}).encode(),
    json.dumps({**ENTRY, "raw": {"values": [], "errors": [], "complete": True}}).encode(),
])
def test_unreadable_cache_entry_counts_as_missing(tmp_path, garbled):
    c = Cache(tmp_path)
    c.put(KEY, ENTRY)
    (tmp_path / "ab" / f"{KEY}.json").write_bytes(garbled)
    assert c.get(KEY) is None
    assert c.unreadable == [KEY]
    c.put(KEY, ENTRY)                                     # written afresh, read back whole
    assert c.get(KEY) == ENTRY


# ------------------------------------------------------------------ with ngspice
POINTS = [Point(v, t, s, l) for v, t in ((0.9, -30.0), (1.2, 55.0), (1.8, 120.0))
          for s, l in ((0.01, 0.0005), (0.2, 0.01), (1.5, 0.1725), (0.05, 0.005))]
PPS = 3        # 12 points: 4 sessions


def _bench(kit, header, work):
    return make_bench("comb_arc", INV_X1, INV_X1.arcs[0], "std", kit, header, work)


@pytest.fixture(scope="module")
def uninterrupted(kit, header, tmp_path_factory):
    work = tmp_path_factory.mktemp("fresh")
    r = SessionRunner(kit, work=work, jobs=2, points_per_session=PPS)
    values = r.run(_bench(kit, header, work), POINTS)
    assert r.points_run >= len(POINTS)
    return values, r.points_run


@pytest.mark.ngspice
def test_stopped_run_resumes_without_running_a_finished_point(kit, header, tmp_path,
                                                              monkeypatch, uninterrupted):
    fresh_values, fresh_points = uninterrupted
    state = stop_after(monkeypatch, 2)
    r1 = SessionRunner(kit, work=tmp_path, jobs=1, points_per_session=PPS)
    with pytest.raises(Stop):
        r1.run(_bench(kit, header, tmp_path), POINTS)
    # one worker: exactly two sessions ran before the stop, and both are in the cache
    assert state["done"] == 2 and r1.sessions_run == 2 and r1.points_run == 2 * PPS
    assert len(cache_entries(tmp_path)) == r1.points_run
    monkeypatch.undo()

    r2 = SessionRunner(kit, work=tmp_path, jobs=2, points_per_session=PPS)
    again = r2.run(_bench(kit, header, tmp_path), POINTS)
    assert r2.points_run == fresh_points - r1.points_run
    assert again == fresh_values


@pytest.mark.ngspice
def test_a_failing_session_leaves_the_others_cached(kit, header, tmp_path, monkeypatch,
                                                    uninterrupted):
    """Two workers, four sessions: the session holding the first point raises at once;
    the sessions running beside it end and cache their points before the error reaches
    the caller, and the queued ones are cancelled (the other worker is busy with its
    session for seconds; the failed worker may have taken one more before the cancel)."""
    fresh_values, fresh_points = uninterrupted
    original = SessionRunner._run_session
    second_started = threading.Event()

    def run_session(self, bench, jobs):
        if jobs[0].pos == 0:
            second_started.wait()           # the other worker has taken the second session
            raise Stop("stop injected in the first session")
        if jobs[0].pos == PPS:
            second_started.set()
        return original(self, bench, jobs)

    monkeypatch.setattr(SessionRunner, "_run_session", run_session)
    r1 = SessionRunner(kit, work=tmp_path, jobs=2, points_per_session=PPS)
    with pytest.raises(Stop):
        r1.run(_bench(kit, header, tmp_path), POINTS)
    assert PPS <= r1.points_run <= 2 * PPS
    assert len(cache_entries(tmp_path)) == r1.points_run
    monkeypatch.undo()

    r2 = SessionRunner(kit, work=tmp_path, jobs=2, points_per_session=PPS)
    assert r2.run(_bench(kit, header, tmp_path), POINTS) == fresh_values
    assert r2.points_run == fresh_points - r1.points_run


@pytest.mark.ngspice
def test_an_interrupt_while_waiting_keeps_the_finished_sessions(kit, header, tmp_path,
                                                                monkeypatch, uninterrupted):
    """The stop reaches the runner's own thread while it waits for sessions (where a
    Ctrl-C lands): one worker, four sessions; the first has ended when the stop comes
    and the worker has taken the second.  The second ends and is cached; the last two
    never start."""
    fresh_values, fresh_points = uninterrupted
    real_wait = session_module.wait
    original = SessionRunner._run_session
    second_started = threading.Event()
    calls = {"n": 0}

    def run_session(self, bench, jobs):
        if jobs[0].pos == PPS:
            second_started.set()
        return original(self, bench, jobs)

    def wait(*a, **kw):
        calls["n"] += 1
        if calls["n"] == 2:
            second_started.wait()           # the worker has taken the second session
            raise Stop("stop injected while waiting")
        return real_wait(*a, **kw)

    monkeypatch.setattr(SessionRunner, "_run_session", run_session)
    monkeypatch.setattr(session_module, "wait", wait)
    r1 = SessionRunner(kit, work=tmp_path, jobs=1, points_per_session=PPS)
    with pytest.raises(Stop):
        r1.run(_bench(kit, header, tmp_path), POINTS)
    assert r1.sessions_run == 2 and r1.points_run == 2 * PPS
    assert len(cache_entries(tmp_path)) == r1.points_run
    monkeypatch.undo()

    r2 = SessionRunner(kit, work=tmp_path, jobs=2, points_per_session=PPS)
    assert r2.run(_bench(kit, header, tmp_path), POINTS) == fresh_values
    assert r2.points_run == fresh_points - r1.points_run


@pytest.mark.ngspice
def test_garbled_cache_entry_runs_its_point_again(kit, header, tmp_path):
    pts = POINTS[4:6]
    r1 = SessionRunner(kit, work=tmp_path, jobs=1)
    first = r1.run(_bench(kit, header, tmp_path), pts)
    entries = cache_entries(tmp_path)
    assert len(entries) == r1.points_run >= 2          # with any retries, one entry each
    # a write cut short (as if the run stopped while the entry was written in place)
    entries[0].write_bytes(entries[0].read_bytes()[:50])
    r2 = SessionRunner(kit, work=tmp_path, jobs=1)
    again = r2.run(_bench(kit, header, tmp_path), pts)
    assert r2.points_run == 1 and len(r2.cache.unreadable) == 1
    assert again == first
    r3 = SessionRunner(kit, work=tmp_path, jobs=1)
    assert r3.run(_bench(kit, header, tmp_path), pts) == first and r3.points_run == 0


# ------------------------------------------- end to end: model file and Liberty
#: four levels on every axis; the slews and loads span less than the written index's
#: range, so the Liberty's tables are written on these nodes (characterise.written_index)
GRID = dict(v_levels=(0.9, 1.2, 1.5, 1.8), t_levels=(-30.0, 20.0, 70.0, 120.0),
            slews=(0.02, 0.1, 0.4, 1.2), loads=(0.001, 0.006, 0.03, 0.12))
E2E_PPS = 32       # 256 comb_arc points: 8 sessions
CORNER = Corner(1.3, 40.0)          # inside the sample, on none of its levels


def _characterise_and_write(kit, header, work, out, progress=None, box=None):
    from elasticdelay.pipeline import RunState, characterise, model_path, write_library
    runner = SessionRunner(kit, work=work, jobs=2, points_per_session=E2E_PPS)
    runner.progress_stream = progress
    if box is not None:
        box["runner"] = runner              # its counters, also when the run stops
    state = RunState(out=out, kit=kit, header=header, runner=runner)
    models = characterise(state, "INV_X1", "std", GRID)
    lib = write_library(state, [(INV_X1, models)], "std", CORNER)
    return model_path(out, "INV_X1", "std"), lib, runner


@pytest.mark.ngspice
def test_resumed_characterisation_writes_the_same_model_and_liberty(kit, header, tmp_path,
                                                                    monkeypatch):
    fresh_model, fresh_lib, fresh = _characterise_and_write(
        kit, header, tmp_path / "fresh_work", tmp_path / "fresh_out")

    work, out = tmp_path / "work", tmp_path / "out"
    state = stop_after(monkeypatch, 3)     # the driver session and two of the arc's
    box = {}
    with pytest.raises(Stop):
        _characterise_and_write(kit, header, work, out, box=box)
    stopped = box["runner"]
    monkeypatch.undo()
    # the stop fell inside the arc's sweep: the 16 driver points and some of the 256
    # arc points ran, the rest never did
    assert state["done"] >= 3 and state["stopped"] >= 1
    assert 16 < stopped.points_run < 16 + 256
    assert not (out / "models").exists() or not any((out / "models").iterdir())

    terminal = FakeTerminal()
    model, lib, resumed = _characterise_and_write(kit, header, work, out, progress=terminal)
    assert resumed.points_run == fresh.points_run - stopped.points_run
    assert model.read_bytes() == fresh_model.read_bytes()
    assert lib.name == fresh_lib.name
    assert lib.read_bytes() == fresh_lib.read_bytes()
    # progress was shown on the terminal-like stream: done/total and a rate
    shown = terminal.getvalue()
    # one line for the pool of the arc's two benches (its comb_arc and pin_cap points)
    assert "2 benches (INV_X1/std comb_arc A->Y and 1 more): " in shown and "points/s" in shown
    n_arc, n_cap = 4 ** 4, 4 ** 2         # comb_arc points of the grid, pin_cap points
    assert f"/{n_arc + n_cap} points" in shown
