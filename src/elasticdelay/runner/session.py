"""ngspice sessions: one ngspice process loads the kit's model library once and loops
a fixed count of points inside it (alter, tran, meas, destroy all).

Each worker has its own run folder and runs one single-threaded ngspice at a time.
A session's complete points go into the cache as soon as that session ends, so a run
stopped part-way (an interrupt, a failed session) keeps every point that finished and
a run started again runs only the rest.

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
from .cache import Cache, point_key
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
    """The points cut into sessions of at most `pps` points, as many sessions as a
    whole multiple of the workers (the last round keeps every worker busy), but none
    of fewer than `min_pps` points where the points allow it (a session pays the
    model library's load once: config.MIN_POINTS_PER_SESSION), of sizes that differ by
    one at most."""
    n = len(todo)
    if n == 0:
        return []
    fewest = -(-n // pps)                      # fewest sessions of at most pps points
    count = -(-fewest // jobs) * jobs          # ... rounded up to a multiple of the workers
    # ... but not so many that a session holds fewer than min_pps points
    count = max(fewest, min(count, n // max(1, min_pps)))
    count = min(count, n)
    base, extra = divmod(n, count)
    out, i = [], 0
    for k in range(count):
        size = base + (1 if k < extra else 0)
        out.append(todo[i:i + size])
        i += size
    return out


@dataclass
class _Job:
    pos: int           # position in the caller's list
    point: Point
    knobs: Knobs
    tries: int
    key: str
    head: str
    meta: dict


class SessionRunner:
    """Runs points of one bench in sessions, with the cache, over `jobs` workers."""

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
    def _key(self, bench: Bench, head: str, block0: str) -> str:
        netlist_text = Path(bench.netlist_file).read_text()
        return point_key(head, block0, netlist_text, self._model_id, ngspice_version())

    def _job(self, bench: Bench, pos: int, p: Point, knobs: Knobs, tries: int) -> _Job:
        head, block0, meta = render_point(bench, p, 0, knobs)
        return _Job(pos, p, knobs, tries, self._key(bench, head, block0), head, meta)

    # -- one session
    def _session_deck(self, bench: Bench, jobs: list[_Job]) -> str:
        blocks = [render_point(bench, j.point, i, j.knobs)[1] for i, j in enumerate(jobs)]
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

    def _run_sessions(self, bench: Bench, sessions: list[list[_Job]],
                      progress: Progress) -> list[tuple[list[_Job], dict]]:
        """Run the sessions over the workers; [(session, blocks)] of those that ended.

        Each session caches its own complete points when it ends (_run_session).  When
        one raises (or the run is interrupted), the queued sessions are cancelled (a
        worker may already have taken the next one), the ones running end and cache
        their points, and then the first error goes on.
        """
        done: list[tuple[list[_Job], dict]] = []
        first_error: BaseException | None = None
        ex = ThreadPoolExecutor(max_workers=self.jobs)
        try:
            futs = {ex.submit(self._run_session, bench, s): k for k, s in enumerate(sessions)}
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
        """Measured values (library units) for each point, in order.

        The cache holds what ngspice printed for a point (its raw block), never a
        value derived from it: the reading (_judge) is applied afresh every time.
        """
        results: list[dict | None] = [None] * len(points)
        #: the largest time step each returned point ran with (s), for checks
        self.last_steps = [None] * len(points)
        pending = [self._job(bench, i, p, Knobs(), 0) for i, p in enumerate(points)]
        progress = Progress(bench.label, len(pending), self.progress_stream)
        first_round = True
        while pending:
            if not first_round:
                progress.grow(len(pending))
            retry, first_round = not first_round, False
            todo, judged = [], []
            for job in pending:
                entry = self.cache.get(job.key)
                if entry is not None:
                    judged.append((job, entry["raw"]))
                else:
                    todo.append(job)
            progress.cached(len(judged))
            sessions = split_sessions(todo, self.pps, self.jobs, self._min_points(retry))
            if sessions:
                for sess, blocks in self._run_sessions(bench, sessions, progress):
                    for i, job in enumerate(sess):
                        judged.append((job, blocks.get(i)))
            pending = []
            # read in the caller's order, whatever order the sessions ended in
            for job, raw in sorted(judged, key=lambda jr: jr[0].pos):
                verdict, got = self._judge(bench, job, raw)
                if verdict == "ok":
                    results[job.pos] = got
                    self.last_steps[job.pos] = job.meta["tmax"]
                else:
                    pending.append(self._job(bench, job.pos, job.point, got, job.tries + 1))
        progress.close()
        return results  # type: ignore[return-value]
