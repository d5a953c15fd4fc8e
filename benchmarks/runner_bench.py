"""Benchmark of the ngspice session runner (not a test; benchmarks/README.md).

INV_X1 std, its one arc (A->Y): the comb_arc bench with the characterisation's input
waveform (the driver shape measured at each point's supply and temperature), over the
points of the shipped sample (`shipped_points`).

(a) The session runner (elasticdelay.runner.SessionRunner) at each worker count:
    points per second and wall time, each count in a fresh work folder (no cache).
(b) The same points with one ngspice process per point, each process loading the
    model library itself, at the largest worker count: its rate against (a)'s.
(c) The floor: the summed ngspice analysis time of the points (ngspice's own figure,
    `rusage time`, printed once at the end of each session or process),
    divided by the workers, against the wall time.
(d) The whole specification's library (ARC_STATES arc-states) at the measured rates:
    an estimate, labelled as one.

--mode mixed: the main job's own points, MUX2_X1 and INV_X1 std arcs mixed as a
characterisation step runs them: for each arc (INV_X1 A->Y and the MUX2_X1 arc-states
of --mux-arcs) its comb_arc bench over the sample's points (or the --points subset)
and its pin_cap bench at each (V, T) of them, all through one
SessionRunner.run_many, at each worker count in a fresh work folder: ngspice's own
analysis time summed, over the workers (the floor), against the wall time; with
--one-at-a-time also the same benches one run() call each (the pattern before
run_many).

Run from the repository root:

    .venv/bin/python benchmarks/runner_bench.py                   # the whole sample
    .venv/bin/python benchmarks/runner_bench.py --points 64 --workers 1,2 --out /tmp/r.md
    .venv/bin/python benchmarks/runner_bench.py --mode mixed --workers 8

The one-process-per-point pattern lives here and nowhere in the product: it is a
comparison.  It renders the same decks (decks.render_point / render_session) and reads
them with the product's reading (runner.reading), retries included.
"""
from __future__ import annotations

import argparse
import datetime
import math
import os
import platform
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from elasticdelay import config
from elasticdelay.cells import INV_X1, MUX2_X1
from elasticdelay.characterise import drivers_at, sample_points
from elasticdelay.decks import Knobs, Point, render_point, render_session
from elasticdelay.kit import get_kit, require_tool
from elasticdelay.liberty.header import read_header
from elasticdelay.liberty.tables import TABLES
from elasticdelay.main_job import git_commit
from elasticdelay.runner import (SPICEINIT, SessionRunner, SimulationError, judge_point,
                                 make_bench, ngspice_version, parse_blocks)

REPO = Path(__file__).resolve().parents[1]
#: the fixed seed of the shuffle that picks a subset (--points N)
SEED = 20261218
#: arc-states of the specification's whole library (six cell kinds with their
#: side-input states, three flavours, and a 5 V inverter), for the estimate (d)
ARC_STATES = 40
#: ngspice's own count of the time spent in analyses ("Total analysis time", summed
#: over every analysis of the process), printed at the end of a deck
RUSAGE_LINE = "rusage time"
_ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)", re.M)


def shipped_points():
    """The points of one arc of the shipped sample: supplies x temperatures x
    simulated slews x simulated loads, all from elasticdelay.config."""
    slews = getattr(config, "SIM_SLEWS", config.SLEW_INDEX)
    loads = getattr(config, "SIM_LOADS", config.LOAD_INDEX)
    return sample_points(config.FIT_VDD, config.FIT_TEMP, slews, loads)


def subset(points: list, n: int | None) -> list:
    """The first n points of a fixed-seed shuffle, in the sample's own order; all of
    them when n is None."""
    if n is None:
        return list(points)
    if not 1 <= n <= len(points):
        raise SystemExit(f"--points {n}: expected 1..{len(points)} (the shipped sample's points)")
    perm = np.random.default_rng(SEED).permutation(len(points))
    return [points[i] for i in sorted(int(k) for k in perm[:n])]


def with_rusage(deck: str) -> str:
    """The deck with ngspice's analysis-time report just before its final quit."""
    head, sep, tail = deck.rpartition("\nquit\n")
    if not sep:
        raise SimulationError("deck has no 'quit' line to put rusage before")
    return f"{head}\n{RUSAGE_LINE}{sep}{tail}"


def analysis_seconds(stdout: str) -> float:
    """The last 'Total analysis time' ngspice printed (it counts up over a process)."""
    found = _ANALYSIS.findall(stdout)
    if not found:
        raise SimulationError("ngspice printed no 'Total analysis time' (rusage)")
    return float(found[-1])


class TimedRunner(SessionRunner):
    """The product's session runner, each session ending with one rusage line whose
    figure is summed (the only difference from SessionRunner in what ngspice runs).
    It also sums, by the clock of this process, each ngspice process's wall time
    (process_s) and the time spent rendering the points' jobs before they run
    (jobs_s): figures of the report, nothing is limited by them."""

    def __init__(self, *a, **kw):
        super().__init__(*a, **kw)
        self.analysis_s = 0.0
        self.process_s = 0.0
        self.jobs_s = 0.0
        self._t_lock = threading.Lock()

    def _job(self, *a, **kw):
        t0 = time.perf_counter()
        job = super()._job(*a, **kw)
        self.jobs_s += time.perf_counter() - t0
        return job

    def _session_deck(self, bench, jobs):
        return with_rusage(super()._session_deck(bench, jobs))

    def _ngspice(self, folder, deck_path):
        t0 = time.perf_counter()
        proc = super()._ngspice(folder, deck_path)
        dt = time.perf_counter() - t0
        s = analysis_seconds(proc.stdout)
        with self._t_lock:
            self.analysis_s += s
            self.process_s += dt
        return proc


def run_sessions(kit, header, drivers, points, workers: int, work: Path, pps: int) -> dict:
    """(a): the session runner over `points` in the fresh folder `work`."""
    if work.exists():
        raise SystemExit(f"{work} exists: each measurement needs a fresh work folder")
    r = TimedRunner(kit, work=work, jobs=workers, points_per_session=pps)
    bench = make_bench("comb_arc", INV_X1, INV_X1.arcs[0], "std", kit, header, work, driver=drivers)
    t0 = time.perf_counter()
    values = r.run(bench, points)
    wall = time.perf_counter() - t0
    # sessions ran: nothing came from a cache
    assert r.sessions_run >= math.ceil(len(points) / pps), (r.sessions_run, len(points), pps)
    assert r.points_run >= len(points), (r.points_run, len(points))
    return dict(workers=workers, wall=wall, points=len(points), points_run=r.points_run,
                sessions=r.sessions_run, analysis=r.analysis_s, values=values)


def run_per_point(kit, header, drivers, points, workers: int, work: Path) -> dict:
    """(b): one ngspice process per point (and per retry), over `workers` threads,
    each with its own run folder."""
    if work.exists():
        raise SystemExit(f"{work} exists: each measurement needs a fresh work folder")
    exe = require_tool("ngspice")
    bench = make_bench("comb_arc", INV_X1, INV_X1.arcs[0], "std", kit, header, work, driver=drivers)
    free: queue.Queue = queue.Queue()
    for k in range(workers):
        f = work / "runs" / f"w{k}"
        f.mkdir(parents=True)
        (f / ".spiceinit").write_text(SPICEINIT)
        free.put(f)
    lock = threading.Lock()
    tally = {"processes": 0, "analysis": 0.0}
    env = dict(os.environ, OMP_NUM_THREADS="1")

    def one(p):
        knobs, tries = Knobs(), 0
        while True:
            head, block, meta = render_point(bench, p, 0, knobs)
            deck = with_rusage(render_session(head, [block], bench.kind))
            folder = free.get()
            try:
                (folder / "point.spice").write_text(deck)
                proc = subprocess.run([exe, "-b", "point.spice"], cwd=folder,
                                      capture_output=True, text=True, env=env)
            finally:
                free.put(folder)
            s = analysis_seconds(proc.stdout)
            with lock:
                tally["processes"] += 1
                tally["analysis"] += s
            job = SimpleNamespace(point=p, knobs=knobs, tries=tries, meta=meta)
            verdict, got = judge_point(bench, job, parse_blocks(proc.stdout).get(0))
            if verdict == "ok":
                return got
            knobs, tries = got, tries + 1

    t0 = time.perf_counter()
    with ThreadPoolExecutor(max_workers=workers) as ex:
        values = list(ex.map(one, points))
    wall = time.perf_counter() - t0
    assert tally["processes"] >= len(points)
    return dict(workers=workers, wall=wall, points=len(points), points_run=tally["processes"],
                sessions=tally["processes"], analysis=tally["analysis"], values=values)


def worst_difference(a: list, b: list) -> float:
    """Largest |a - b| / |a| over every table value of the points."""
    worst = 0.0
    for x, y in zip(a, b):
        for t in TABLES:
            worst = max(worst, abs(x[t] - y[t]) / max(abs(x[t]), 1e-30))
    return worst


def cpu_name() -> str:
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                return line.split(":", 1)[1].strip()
    except OSError:
        pass
    return platform.processor() or "unknown"


def _run_lines(started: str) -> list[str]:
    """A report's lines on the run: its command, date, commit, machine and ngspice."""
    cores = os.cpu_count()
    try:
        usable = len(os.sched_getaffinity(0))
    except AttributeError:
        usable = cores
    return [f"- command: `{' '.join([Path(sys.executable).name, *sys.argv])}`",
            f"- date (UTC): {started}",
            f"- commit: {git_commit()}",
            f"- machine: {cores} cores ({usable} usable by this process), {cpu_name()}; "
            f"{ngspice_version()}"]


def report(args, n_arc: int, pts: list, rows: list, per_point: dict | None, diff: float | None,
           started: str) -> str:
    by_w = {r["workers"]: r for r in rows}
    n_vt = len(config.FIT_VDD) * len(config.FIT_TEMP)
    lines = [
        "# Session runner benchmark",
        "",
        *_run_lines(started),
        f"- bench: INV_X1 std, arc A->Y, comb_arc deck with the characterisation's input "
        f"waveform (driver shape at each point's supply and temperature)",
        f"- points per arc: {n_arc + 2 * n_vt} ({n_arc} comb_arc points, measured here, and "
        f"{n_vt} pin-capacitance and {n_vt} driver-waveform points, one each per (V, T), "
        f"not measured here)",
        (f"- points measured: {len(pts)} (all of the sample)" if len(pts) == n_arc else
         f"- points measured: {len(pts)} of the {n_arc} (a subset: the first {len(pts)} of a "
         f"shuffle with seed {SEED}); every figure below is for this subset"),
        f"- points per session: at most {args.pps}, as many sessions as a whole multiple of "
        f"the workers (runner.session.split_sessions); every measurement in a fresh work folder (no cache "
        f"hits); the sessions of (a) end with one extra `{RUSAGE_LINE}` line",
        "",
        "## (a) Session runner",
        "",
        "| workers | wall time (s) | points/s | points run (with retries) | sessions |",
        "|---|---|---|---|---|",
    ]
    for r in rows:
        lines.append(f"| {r['workers']} | {r['wall']:.1f} | {r['points'] / r['wall']:.3g} | "
                     f"{r['points_run']} | {r['sessions']} |")
    lines += ["", "## (b) One ngspice process per point", ""]
    top = max(by_w)
    if per_point is None:
        lines.append("not run (--no-per-point)")
    else:
        w = per_point["workers"]
        rate_b = per_point["points"] / per_point["wall"]
        lines.append(f"{per_point['points']} points at {w} workers: wall {per_point['wall']:.1f} s, "
                     f"{rate_b:.3g} points/s, {per_point['points_run']} ngspice processes "
                     f"(with retries).")
        if w in by_w:
            rate_a = by_w[w]["points"] / by_w[w]["wall"]
            lines.append(f"Session runner at {w} workers against one process per point: "
                         f"**{rate_a / rate_b:.3g} times** the rate.")
        else:
            lines.append(f"No session-runner measurement at {w} workers to compare with.")
        if diff is not None:
            lines.append(f"Largest relative difference between the two patterns' table values "
                         f"(same decks): {diff:.3g}.")
    lines += ["", "## (c) Floor: ngspice's own analysis time", "",
              "Summed `Total analysis time` of the points (ngspice's figure) divided by the "
              "workers, against the wall time.", "",
              "| pattern | workers | summed analysis time (s) | floor = sum / workers (s) | wall (s) | floor / wall |",
              "|---|---|---|---|---|---|"]
    for r in rows:
        fl = r["analysis"] / r["workers"]
        lines.append(f"| sessions | {r['workers']} | {r['analysis']:.1f} | {fl:.1f} | "
                     f"{r['wall']:.1f} | {fl / r['wall']:.3g} |")
    if per_point is not None:
        fl = per_point["analysis"] / per_point["workers"]
        lines.append(f"| one process per point | {per_point['workers']} | {per_point['analysis']:.1f} | "
                     f"{fl:.1f} | {per_point['wall']:.1f} | {fl / per_point['wall']:.3g} |")
    lines += ["", "## (d) The whole library (an estimate)", ""]
    rate_top = by_w[top]["points"] / by_w[top]["wall"]
    est = ARC_STATES * n_arc / rate_top
    lines.append(f"Estimate, not a measurement: {ARC_STATES} arc-states x {n_arc} points per arc "
                 f"at the session runner's measured {rate_top:.3g} points/s ({top} workers): "
                 f"{est:.0f} s ({est / 3600:.2f} h) of comb_arc points (pin-capacitance and "
                 f"driver points not counted).")
    if per_point is not None:
        est_b = ARC_STATES * n_arc / (per_point["points"] / per_point["wall"])
        lines.append(f"At the one-process-per-point rate ({per_point['workers']} workers): "
                     f"{est_b:.0f} s ({est_b / 3600:.2f} h).")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ --mode mixed
#: MUX2_X1's arc-states of the mixed mode by default: one of each input pin
#: (A0->Y [A1=0 S=0], A1->Y [A0=0 S=1], S->Y [A0=0 A1=1])
MUX_ARCS = (0, 2, 4)


def mixed_work(kit, header, drivers, pts, mux_arcs, work: Path) -> list:
    """The benches and points of the mixed mode, in the main job's order (INV_X1, then
    MUX2_X1; each arc's comb_arc bench, then its pin_cap bench): [(bench, points)]."""
    fam = config.family_of("std")
    vts = sorted({(p.vdd, p.temp) for p in pts})
    cpts = [Point(v, t, fam.pin_cap_slew, fam.pin_cap_load) for v, t in vts]
    out = []
    for cell, arcs in ((INV_X1, (0,)), (MUX2_X1, mux_arcs)):
        for a in arcs:
            arc = cell.arcs[a]
            out.append((make_bench("comb_arc", cell, arc, "std", kit, header, work,
                                   driver=drivers), pts))
            out.append((make_bench("pin_cap", cell, arc, "std", kit, header, work,
                                   driver=drivers), cpts))
    return out


def run_mixed(kit, header, drivers, pts, mux_arcs, workers: int, work: Path, pps: int,
              together: bool) -> dict:
    """The mixed mode's benches in the fresh folder `work`: all through one run_many
    (together), else one run() call each in turn."""
    if work.exists():
        raise SystemExit(f"{work} exists: each measurement needs a fresh work folder")
    r = TimedRunner(kit, work=work, jobs=workers, points_per_session=pps)
    bl = mixed_work(kit, header, drivers, pts, mux_arcs, work)
    t0 = time.perf_counter()
    if together:
        values = r.run_many(bl)
    else:
        values = [r.run(b, p) for b, p in bl]
    wall = time.perf_counter() - t0
    n = sum(len(p) for _b, p in bl)
    assert r.points_run >= n, (r.points_run, n)          # nothing came from a cache
    return dict(workers=workers, wall=wall, points=n, points_run=r.points_run,
                sessions=r.sessions_run, analysis=r.analysis_s, process=r.process_s,
                jobs=r.jobs_s, benches=len(bl), values=values,
                pattern="run_many" if together else "run() a bench at a time")


def report_mixed(args, pts: list, n_arc: int, mux_arcs, rows: list, started: str,
                 same: bool | None) -> str:
    labels = ", ".join(["INV_X1 A->Y"] + [MUX2_X1.arcs[a].label for a in mux_arcs])
    lines = [
        "# Session runner benchmark: the main job's points, MUX2_X1 and INV_X1 mixed",
        "",
        *_run_lines(started),
        f"- benches: std, the characterisation's input waveform (driver shape at each "
        f"point's supply and temperature); arcs {labels} (MUX2_X1 arc-states {list(mux_arcs)}); "
        f"each arc's comb_arc bench and its pin_cap bench, {rows[0]['benches']} benches",
        (f"- points: {len(pts)} comb_arc points an arc (all of the sample)" if len(pts) == n_arc else
         f"- points: {len(pts)} comb_arc points an arc of the sample's {n_arc} (the first "
         f"{len(pts)} of a shuffle with seed {SEED})") +
        f", and a pin_cap point at each of their {len({(p.vdd, p.temp) for p in pts})} (V, T); "
        f"{rows[0]['points']} points in all",
        f"- points per session: at most {args.pps}; every measurement in a fresh work folder "
        f"(no cache hits); the sessions end with one extra `{RUSAGE_LINE}` line",
        "",
        "Floor: the summed `Total analysis time` of the points (ngspice's own figure) over "
        "the workers.  Busy: the summed wall time of the ngspice processes over the workers "
        "(the floor plus each session's load of the model library and its points' "
        "reading); the rest of the wall time is idle workers and this process's own work "
        "(rendering the jobs: the jobs column, before any session starts).",
        "",
        "| pattern | workers | wall (s) | summed analysis (s) | floor (s) | floor / wall | "
        "busy (s) | busy / wall | sessions | points run (with retries) | jobs (s) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        fl = r["analysis"] / r["workers"]
        busy = r["process"] / r["workers"]
        lines.append(f"| {r['pattern']} | {r['workers']} | {r['wall']:.1f} | {r['analysis']:.1f} | "
                     f"{fl:.1f} | {fl / r['wall']:.3g} | {busy:.1f} | {busy / r['wall']:.3g} | "
                     f"{r['sessions']} | {r['points_run']} | {r['jobs']:.1f} |")
    if same is not None:
        lines += ["", "The values of the two patterns at each worker count: "
                  + ("the same, every value." if same else "**not the same**.")]
    return "\n".join(lines) + "\n"


def _start(args, kind: str):
    """(start time, kit, header, the shipped sample's points, the measured subset, the
    work root, this run's folder under it named `kind`-<time>-<pid>)."""
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    kit = get_kit(config.KIT_NAME)
    header = read_header(kit.hd_liberty())
    all_pts = shipped_points()
    pts = subset(all_pts, args.points)
    root = Path(args.work) if args.work else config.work_root() / "benchmark"
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y%m%dT%H%M%S")
    return started, kit, header, all_pts, pts, root, root / f"{kind}-{stamp}-{os.getpid()}"


def main_mixed(args, workers: list) -> int:
    mux_arcs = tuple(int(x) for x in args.mux_arcs.split(",") if x.strip())
    if not mux_arcs or any(not 0 <= a < len(MUX2_X1.arcs) for a in mux_arcs):
        raise SystemExit(f"--mux-arcs {args.mux_arcs!r}: expected indices of MUX2_X1's "
                         f"{len(MUX2_X1.arcs)} arc-states, e.g. 0,2,4")
    started, kit, header, all_pts, pts, root, run_root = _start(args, "mixed")
    setup = SessionRunner(kit, work=root / "setup", jobs=max(workers))
    vts = sorted({(p.vdd, p.temp) for p in pts})
    drivers = drivers_at(setup, kit, header, vts)
    print(f"driver shapes at {len(vts)} (V, T): {setup.points_run} points run", file=sys.stderr)
    rows, same = [], None
    try:
        for w in workers:
            r = run_mixed(kit, header, drivers, pts, mux_arcs, w, run_root / f"many-w{w}",
                          args.pps, together=True)
            print(f"run_many, {w} workers: wall {r['wall']:.1f} s, floor / wall "
                  f"{r['analysis'] / w / r['wall']:.3g}", file=sys.stderr)
            rows.append(r)
            if not args.keep:
                shutil.rmtree(run_root / f"many-w{w}", ignore_errors=True)
            if args.one_at_a_time:
                r1 = run_mixed(kit, header, drivers, pts, mux_arcs, w, run_root / f"one-w{w}",
                               args.pps, together=False)
                print(f"run() a bench at a time, {w} workers: wall {r1['wall']:.1f} s, "
                      f"floor / wall {r1['analysis'] / w / r1['wall']:.3g}", file=sys.stderr)
                rows.append(r1)
                same = (same is not False) and r1["values"] == r["values"]
                if not args.keep:
                    shutil.rmtree(run_root / f"one-w{w}", ignore_errors=True)
    finally:
        if not args.keep:
            shutil.rmtree(run_root, ignore_errors=True)
    text = report_mixed(args, pts, len(all_pts), mux_arcs, rows, started, same)
    out = args.out or REPO / "benchmarks" / "report_mixed.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".part")
    tmp.write_text(text)
    tmp.replace(out)
    print(text)
    print(f"wrote {out}", file=sys.stderr)
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--mode", choices=("inv", "mixed"), default="inv",
                    help="inv: INV_X1's arc, (a)-(d) (the default); mixed: MUX2_X1 and "
                         "INV_X1 arcs through one run_many")
    ap.add_argument("--workers", default=None,
                    help="worker counts, comma-separated (default 1,2,4,8; --mode mixed: 8)")
    ap.add_argument("--points", type=int, default=None,
                    help="measure only the first N points of a fixed-seed shuffle (a quick check)")
    ap.add_argument("--per-point-workers", type=int, default=None,
                    help="workers of (b) (default: the largest of --workers)")
    ap.add_argument("--no-per-point", action="store_true", help="leave (b) out")
    ap.add_argument("--pps", type=int, default=config.POINTS_PER_SESSION,
                    help=f"points per session of (a) (default {config.POINTS_PER_SESSION}, the product's)")
    ap.add_argument("--work", type=Path, default=None,
                    help="folder for the benchmark's work folders (default: <work root>/benchmark)")
    ap.add_argument("--keep", action="store_true", help="keep the fresh work folders afterwards")
    ap.add_argument("--out", type=Path, default=None,
                    help="the markdown report (default benchmarks/report.md; --mode mixed: "
                         "benchmarks/report_mixed.md)")
    ap.add_argument("--mux-arcs", default=",".join(str(a) for a in MUX_ARCS),
                    help="--mode mixed: MUX2_X1's arc-states by index (default "
                         f"{','.join(str(a) for a in MUX_ARCS)}: one of each input pin)")
    ap.add_argument("--one-at-a-time", action="store_true",
                    help="--mode mixed: also run the same benches one run() call each")
    args = ap.parse_args(argv)
    if args.workers is None:
        args.workers = "8" if args.mode == "mixed" else "1,2,4,8"
    try:
        workers = [int(x) for x in args.workers.split(",") if x.strip()]
    except ValueError:
        raise SystemExit(f"--workers {args.workers!r}: expected whole numbers, e.g. 1,2,4,8") from None
    if not workers or min(workers) < 1:
        raise SystemExit(f"--workers {args.workers!r}: expected whole numbers of 1 or more")
    wb = args.per_point_workers or max(workers)
    if wb < 1 or args.pps < 1:
        raise SystemExit("--per-point-workers and --pps must be 1 or more")
    if args.mode == "mixed":
        return main_mixed(args, workers)
    if args.out is None:
        args.out = REPO / "benchmarks" / "report.md"

    started, kit, header, all_pts, pts, root, run_root = _start(args, "run")

    # the driver shapes: measured once (cached under <root>/setup), not timed
    setup = SessionRunner(kit, work=root / "setup", jobs=max(workers + [wb]))
    vts = sorted({(p.vdd, p.temp) for p in pts})
    drivers = drivers_at(setup, kit, header, vts)
    print(f"driver shapes at {len(vts)} (V, T): {setup.points_run} points run", file=sys.stderr)

    rows = []
    made = []
    try:
        for w in workers:
            work = run_root / f"sessions-w{w}"
            made.append(work)
            r = run_sessions(kit, header, drivers, pts, w, work, args.pps)
            print(f"(a) {w} workers: {r['wall']:.1f} s, {r['points'] / r['wall']:.3g} points/s",
                  file=sys.stderr)
            rows.append(r)
            if not args.keep:
                shutil.rmtree(work, ignore_errors=True)
        per_point, diff = None, None
        if not args.no_per_point:
            work = run_root / f"per-point-w{wb}"
            made.append(work)
            per_point = run_per_point(kit, header, drivers, pts, wb, work)
            print(f"(b) {wb} workers: {per_point['wall']:.1f} s, "
                  f"{per_point['points'] / per_point['wall']:.3g} points/s", file=sys.stderr)
            diff = worst_difference(rows[-1]["values"], per_point["values"])
    finally:
        if not args.keep:
            for w in made:
                shutil.rmtree(w, ignore_errors=True)
            shutil.rmtree(run_root, ignore_errors=True)
    text = report(args, len(all_pts), pts, rows, per_point, diff, started)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    tmp = args.out.with_name(args.out.name + ".part")
    tmp.write_text(text)
    tmp.replace(args.out)
    print(text)
    print(f"wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
