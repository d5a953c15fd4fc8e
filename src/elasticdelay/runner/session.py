"""ngspice sessions: one ngspice process loads the kit's model library once and loops
a fixed count of points inside it (alter, tran, meas, destroy all).

Each worker has its own run folder and runs one single-threaded ngspice at a time.
A session's complete points go into the cache as soon as that session ends, so a run
stopped part-way (an interrupt, a failed session) keeps every point that finished and
a run started again runs only the rest.

A session holds the points of one bench.  Several benches can share the workers
(SessionRunner.run_many): their sessions are cut to roughly equal estimated cost
(runner.cost, runner.schedule) and handed out longest first, so that no worker idles
at the end of one bench while another's sessions wait.

Nothing here invents a value: a failed .meas, a transient that stops short, an output
that never settles after the allowed retries, or an ngspice that crashes raises
SimulationError naming cell, arc and point.
"""
from __future__ import annotations

import os
import re
import subprocess
import threading
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from .. import config
from ..decks import Bench, Knobs, Point, render_point, render_session
from ..kit import Kit, require_tool
from . import schedule
from .cache import Cache, point_key
from .cost import bench_devices, point_cost, pwl_vertices, step_weight
from .errors import SimulationError
from .progress import Progress
from .reading import judge_point, parse_blocks

SPICEINIT = """* elasticdelay run folder: ngspice start-up (as the kit's spinit, one thread)
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

_version_lock = threading.Lock()
_ngspice_version: str | None = None


def ngspice_version() -> str:
    global _ngspice_version
    with _version_lock:
        if _ngspice_version is None:
            exe = require_tool("ngspice")
            out = subprocess.run([exe, "-v"], capture_output=True, text=True).stdout
            m = re.search(r"ngspice-(\S+)", out)
            if not m:
                raise SimulationError(f"can't read ngspice's version from: {out[:200]!r}")
            _ngspice_version = m.group(0)
        return _ngspice_version


def split_sessions(todo: list, pps: int, jobs: int,
                   min_pps: int = config.MIN_POINTS_PER_SESSION) -> list[list]:
    """One bench's points cut into sessions of at most `pps` points, as many sessions
    as a whole multiple of the workers (the last round keeps every worker busy), but
    none of fewer than `min_pps` points where the points allow it (a session pays the
    model library's load once: config.MIN_POINTS_PER_SESSION), of sizes that differ by
    one at most where the points' estimated costs (`.cost`) are equal (or absent), the
    larger first; with unequal costs, consecutive runs of roughly equal estimated cost
    (schedule.cut)."""
    return schedule.cut(todo, schedule.session_count(len(todo), pps, jobs, min_pps), pps,
                        min_pps)


def plan_sessions(groups: list[list], pps: int, jobs: int,
                  min_pps: int = config.MIN_POINTS_PER_SESSION) -> list[list[list]]:
    """Each bench's points of a round (groups, one list a bench) cut into sessions for
    `jobs` workers shared by every bench: [sessions of each group].  A lone bench (one
    group with points) is cut by split_sessions; several by schedule.pool_counts,
    which picks each bench's count of sessions so that their longest-first hand-out
    ends soonest, each bench then cut into that many consecutive runs of roughly equal
    estimated cost (schedule.cut)."""
    live = [g for g in groups if g]
    if len(live) <= 1:
        return [split_sessions(g, pps, jobs, min_pps) if g else [] for g in groups]
    counts = schedule.pool_counts([(len(g), sum(schedule.item_cost(x) for x in g))
                                   for g in groups], pps, jobs, min_pps)
    return [schedule.cut(g, k, pps, min_pps) for g, k in zip(groups, counts)]


class _Session(list):
    """The jobs of one session (a list), with the bench they belong to and the index
    of that bench in the caller's list (run_many)."""

    def __init__(self, jobs, bench=None, group: int = 0):
        super().__init__(jobs)
        self.bench = bench
        self.group = group


@dataclass
class _Job:
    pos: int           # position in the caller's list
    point: Point
    knobs: Knobs
    tries: int
    key: str
    head: str
    meta: dict
    #: estimated cost (runner.cost: steps times the bench's step weight), for cutting
    #: and ordering sessions only
    cost: float = 1.0
    #: the point's block as rendered at index 0 (its session renumbers it: _numbered)
    block0: str = ""


def _numbered(block0: str, idx: int) -> str:
    """A point block rendered at index 0, as it reads at index `idx` of a session: the
    templates write the index in `echo @@point` and `echo @@end` alone
    (tests/test_runner_schedule.py compares with render_point at that index)."""
    if idx == 0:
        return block0
    for tag in ("@@point", "@@end"):
        line = f"echo {tag} 0\n"
        if block0.count(line) != 1:
            raise ValueError(f"a point block without one '{line.strip()}' line")
        block0 = block0.replace(line, f"echo {tag} {idx}\n")
    return block0


class SessionRunner:
    """Runs points of benches in sessions, with the cache, over `jobs` workers: run()
    one bench, run_many() several sharing the workers."""

    def __init__(self, kit: Kit, work: Path | None = None, jobs: int | None = None,
                 points_per_session: int = config.POINTS_PER_SESSION):
        self.kit = kit
        self.work = Path(work) if work else config.work_root()
        self.jobs = config.jobs() if jobs is None else int(jobs)
        if self.jobs < 1:
            raise ValueError(f"jobs={jobs!r}: at least one ngspice worker is needed")
        self.pps = points_per_session
        self.cache = Cache(self.work / "cache")
        self.exe = require_tool("ngspice")
        self._model_id = kit.model_identity()
        self._folders = [self.work / "runs" / f"w{k}" for k in range(self.jobs)]
        for f in self._folders:
            f.mkdir(parents=True, exist_ok=True)
            (f / ".spiceinit").write_text(SPICEINIT)
        self._free = list(range(self.jobs))
        self._free_lock = threading.Lock()
        self._session_no = 0
        self.sessions_run = 0
        self.points_run = 0
        #: where progress is shown (None: sys.stderr at the time of each run); it is
        #: shown only when this stream is a terminal
        self.progress_stream = None

    # -- keys
    def _netlist_text(self, bench: Bench) -> str:
        """The bench's netlist as its file holds it: read once a run_many call (its
        memo, emptied when the call starts), else each time."""
        memo = getattr(self, "_texts", None)
        if memo is None:
            return Path(bench.netlist_file).read_text()
        if bench.netlist_file not in memo:
            memo[bench.netlist_file] = Path(bench.netlist_file).read_text()
        return memo[bench.netlist_file]

    def _key(self, bench: Bench, head: str, block0: str) -> str:
        """The point's cache key.  The head names the rendered netlist by its path in
        the work folder (`.include`); the key holds the netlist's text instead, so
        that runners of two work folders sharing one cache (the test workers,
        tests/conftest.py) serve each other's points."""
        head = head.replace(str(bench.netlist_file), "<netlist>")
        return point_key(head, block0, self._netlist_text(bench), self._model_id,
                         ngspice_version())

    def _job(self, bench: Bench, pos: int, p: Point, knobs: Knobs, tries: int) -> _Job:
        head, block0, meta = render_point(bench, p, 0, knobs)
        return _Job(pos, p, knobs, tries, self._key(bench, head, block0), head, meta,
                    self._cost(bench, head, block0, meta), block0)

    def _cost(self, bench: Bench, head: str, block0: str, meta: dict) -> float:
        """A point's estimated cost (runner.cost): its estimated steps times its
        bench's step weight.  For cutting and ordering sessions only."""
        memo = self.__dict__.setdefault("_devices", {})
        at = (bench.netlist_file, bench.kind, bench.cell.name)
        if at not in memo:                      # the same for every point of a bench
            memo[at] = bench_devices(head, self._netlist_text(bench), bench.cell.name)
        devices = memo[at]
        # the vertices are counted only for a meta without the deck's expected steps
        vertices = pwl_vertices(block0) if meta.get("expected_steps") is None else 0
        return point_cost(meta, vertices) * step_weight(devices)

    # -- one session
    def _session_deck(self, bench: Bench, jobs: list[_Job]) -> str:
        """The session's deck: the first point's head and each point's block as its job
        rendered it (at index 0), numbered by its place in the session (the index is
        written only in the block's `echo @@point` and `echo @@end` lines)."""
        blocks = [_numbered(j.block0, i) for i, j in enumerate(jobs)]
        return render_session(jobs[0].head, blocks, bench.kind)

    def _ngspice(self, folder: Path, deck_path: Path) -> subprocess.CompletedProcess:
        """One batch ngspice on a deck in its run folder (one thread)."""
        env = dict(os.environ, OMP_NUM_THREADS="1")
        return subprocess.run([self.exe, "-b", deck_path.name], cwd=folder,
                              capture_output=True, text=True, env=env)

    def _store(self, bench: Bench, jobs: list[_Job], blocks_out: dict[int, dict]) -> None:
        """Put every complete point of a finished session into the cache."""
        for i, job in enumerate(jobs):
            raw = blocks_out.get(i)
            if raw is not None and raw.get("complete"):
                self.cache.put(job.key, {"raw": raw, "point": job.point.__dict__,
                                         "bench": bench.label})

    def _run_session(self, bench: Bench, jobs: list[_Job]) -> dict[int, dict]:
        with self._free_lock:
            slot = self._free.pop()
            self._session_no += 1
            sno = self._session_no
        folder = self._folders[slot]
        try:
            deck_path = folder / f"session_{sno}.spice"
            deck_path.write_text(self._session_deck(bench, jobs))
            proc = self._ngspice(folder, deck_path)
            (folder / f"session_{sno}.out").write_text(proc.stdout + "\n" + proc.stderr)
            blocks_out = parse_blocks(proc.stdout)
            # the complete points are kept even when ngspice stopped later on
            self._store(bench, jobs, blocks_out)
            with self._free_lock:
                self.sessions_run += 1
                self.points_run += len(jobs)
            if proc.returncode != 0:
                done = [i for i in range(len(jobs)) if blocks_out.get(i, {}).get("complete")]
                bad = len(done)
                if bad < len(jobs):
                    raise SimulationError(
                        f"{bench.label}: ngspice exited {proc.returncode} at point "
                        f"{jobs[bad].point.label()} (session log {folder}/session_{sno}.out)")
            return blocks_out
        finally:
            with self._free_lock:
                self._free.append(slot)
            # keep run folders small: decks and logs of the last sessions only
            for old in folder.glob("session_*"):
                try:
                    n = int(old.stem.split("_")[1])
                except (IndexError, ValueError):
                    continue
                if n < sno - 4 * self.jobs:
                    old.unlink(missing_ok=True)

    def _run_sessions(self, bench: Bench | None, sessions: list[list[_Job]],
                      progress: Progress) -> list[tuple[list[_Job], dict]]:
        """Run the sessions over the workers, handed out in the order given; [(session,
        blocks)] of those that ended.  A session's bench is its own (`.bench` of a
        _Session), else `bench`.

        Each session caches its own complete points when it ends (_run_session).  When
        one raises (or the run is interrupted), the queued sessions are cancelled (a
        worker may already have taken the next one), the ones running end and cache
        their points, and then the first error goes on.
        """
        done: list[tuple[list[_Job], dict]] = []
        first_error: BaseException | None = None
        ex = ThreadPoolExecutor(max_workers=self.jobs)
        try:
            # the executor's queue hands the sessions out in the order submitted
            futs = {ex.submit(self._run_session,
                              bench if getattr(s, "bench", None) is None else s.bench, s): k
                    for k, s in enumerate(sessions)}
            left = set(futs)
            while left:
                finished, left = wait(left, return_when=FIRST_COMPLETED)
                for fut in sorted(finished, key=futs.__getitem__):
                    if fut.cancelled():
                        continue
                    try:
                        blocks = fut.result()
                    except BaseException as e:  # noqa: BLE001 - re-raised below
                        if first_error is None:
                            first_error = e
                            for f in left:
                                f.cancel()
                        continue
                    sess = sessions[futs[fut]]
                    done.append((sess, blocks))
                    progress.ran(len(sess))
        except BaseException as e:          # an interrupt while waiting
            if first_error is None:
                first_error = e
        finally:
            # running sessions end (and cache their points); cancelled ones never start
            ex.shutdown(wait=True, cancel_futures=True)
        if first_error is not None:
            progress.close()
            raise first_error
        return done

    @staticmethod
    def _min_points(retry: bool) -> int:
        """The fewest points a session of a round holds where the points allow it: a
        retry round's points are the slow ones, spread over more workers."""
        return config.MIN_RETRY_POINTS_PER_SESSION if retry else config.MIN_POINTS_PER_SESSION

    # -- reading one point
    def _judge(self, bench: Bench, job: _Job, res: dict | None) -> tuple[str, object]:
        """('ok', values) | ('retry', new knobs) ; raises SimulationError."""
        return judge_point(bench, job, res)

    # -- public
    def run(self, bench: Bench, points: list[Point]) -> list[dict]:
        """Measured values (library units) for each point, in order (run_many with one
        bench).

        The cache holds what ngspice printed for a point (its raw block), never a
        value derived from it: the reading (_judge) is applied afresh every time.
        """
        (results,) = self.run_many([(bench, points)])
        #: the largest time step each returned point ran with (s), for checks
        self.last_steps = self.last_steps_by_bench[0]
        return results

    def run_many(self, work: list[tuple[Bench, list[Point]]]) -> list[list[dict]]:
        """Measured values of several benches' points sharing the workers: for each
        (bench, points) of `work`, the values of its points in order, as run(bench,
        points) gives them.

        Per bench the same as run(): the cache answers what it holds; the rest runs
        in sessions of one bench each (one deck head); each point is read by _judge
        (a SimulationError names the bench and the point; a retry runs the point
        again with new knobs, in the next round).  Across the benches: one round at a
        time, every bench's points of that round in one pool, cut by plan_sessions
        (sessions of roughly equal estimated cost) and handed out longest first
        (schedule.longest_first: the bench of the longest sessions first, a bench's
        own sessions in the order of its points), so that a worker that ends one
        bench's sessions takes another's rather than idling; a point asked for twice
        in a round (the same cache key) runs once.  A failed session cancels the
        queued ones, the running ones end and cache their points, and its error goes
        on; with several errors in one round's reading, the first in the caller's
        order (bench, then point) goes on.  Progress: one line for the pool (the
        bench's label when it is one).  After it, `last_steps_by_bench[k]` holds the
        largest time step each returned point of work[k] ran with (s).
        """
        work = [(bench, list(points)) for bench, points in work]
        if not work:
            return []
        self._texts: dict[str, str] = {}        # netlist texts, read once this call
        results: list[list] = [[None] * len(pts) for _b, pts in work]
        steps: list[list] = [[None] * len(pts) for _b, pts in work]
        self.last_steps_by_bench = steps
        pending = [[self._job(bench, i, p, Knobs(), 0) for i, p in enumerate(pts)]
                   for bench, pts in work]
        labels = [b.label for b, _p in work]
        label = (labels[0] if len(labels) == 1 else
                 f"{len(labels)} benches ({labels[0]} and {len(labels) - 1} more)")
        progress = Progress(label, sum(len(p) for p in pending), self.progress_stream)
        first_round = True
        while any(pending):
            if not first_round:
                progress.grow(sum(len(p) for p in pending))
            retry, first_round = not first_round, False
            todo: list[list[_Job]] = [[] for _ in work]
            judged: list[list] = [[] for _ in work]
            # key of a point to run -> the same point asked for again in this round
            twins: dict[str, list[tuple[int, _Job]]] = {}
            n_cached = 0
            for g, jobs in enumerate(pending):
                for job in jobs:
                    if job.key in twins:
                        twins[job.key].append((g, job))
                        continue
                    entry = self.cache.get(job.key)
                    if entry is not None:
                        judged[g].append((job, entry["raw"]))
                        n_cached += 1
                    else:
                        twins[job.key] = []
                        todo[g].append(job)
            progress.cached(n_cached)
            planned = plan_sessions(todo, self.pps, self.jobs, self._min_points(retry))
            sessions = schedule.longest_first(
                [_Session(s, work[g][0], g) for g, ss in enumerate(planned) for s in ss])
            if sessions:
                for sess, blocks in self._run_sessions(work[0][0] if len(work) == 1 else None,
                                                       sessions, progress):
                    g = getattr(sess, "group", 0)
                    for i, job in enumerate(sess):
                        raw = blocks.get(i)
                        judged[g].append((job, raw))
                        for g2, twin in twins.get(job.key, ()):
                            judged[g2].append((twin, raw))
            pending = [[] for _ in work]
            # read in the caller's order (bench, then point), whatever order the
            # sessions ended in
            for g, (bench, _pts) in enumerate(work):
                for job, raw in sorted(judged[g], key=lambda jr: jr[0].pos):
                    verdict, got = self._judge(bench, job, raw)
                    if verdict == "ok":
                        results[g][job.pos] = got
                        steps[g][job.pos] = job.meta["tmax"]
                    else:
                        pending[g].append(self._job(bench, job.pos, job.point, got,
                                                    job.tries + 1))
        progress.close()
        return results
