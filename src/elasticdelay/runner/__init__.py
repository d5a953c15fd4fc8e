"""The ngspice session runner and its cache.

A session is one ngspice process: it loads the kit's model library once and loops a
fixed count of points inside it (alter, tran, meas, destroy all).  Each worker has its
own run folder and runs one single-threaded ngspice at a time.  A cache keyed by the
rendered deck of a point (with the digest of the netlist, the identity of the model
files and the ngspice version) means an unchanged point never runs twice.

Nothing here invents a value: a failed .meas, a transient that stops short, an
output that never settles after the allowed retries, or an ngspice that crashes raises
SimulationError naming cell, arc and point.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import subprocess
import threading

import numpy as np
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import config
from ..decks import Bench, Knobs, Point, TABLE_OF_EDGE, render_point, render_session
from ..kit import Kit, require_tool

SPICEINIT = """* elasticdelay run folder: ngspice start-up (as the kit's spinit, one thread)
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


#: part of every cache key; changes when what a cache entry holds changes
CACHE_FORMAT = "raw-block-2"


class SimulationError(RuntimeError):
    """A point could not be measured; the message names cell, arc and point."""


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


# ------------------------------------------------------------------ reading output
_VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def parse_blocks(text: str) -> dict[int, dict]:
    """Per point index: {'values': {name: float}, 'errors': [lines], 'complete': bool}."""
    out: dict[int, dict] = {}
    cur = None
    for line in text.splitlines():
        m = re.match(r"^@@point (\d+)\s*$", line)
        if m:
            cur = int(m.group(1))
            out[cur] = {"values": {}, "errors": [], "complete": False}
            continue
        if cur is None:
            continue
        m = re.match(r"^@@end (\d+)\s*$", line)
        if m:
            out[cur]["complete"] = int(m.group(1)) == cur
            cur = None
            continue
        low = line.lower()
        if ("failed" in low or "error" in low or "aborted" in low
                or "timestep too small" in low or "not available" in low):
            out[cur]["errors"].append(line.strip())
            continue
        m = _VALUE.match(line)
        if m:
            out[cur]["values"][m.group(1)] = float(m.group(2))
    return out


# ------------------------------------------------------------------ the cache
class Cache:
    def __init__(self, root: Path):
        self.root = root

    def _path(self, key: str) -> Path:
        return self.root / key[:2] / f"{key}.json"

    def get(self, key: str):
        p = self._path(key)
        if p.exists():
            return json.loads(p.read_text())
        return None

    def put(self, key: str, entry: dict) -> None:
        p = self._path(key)
        p.parent.mkdir(parents=True, exist_ok=True)
        tmp = p.with_suffix(f".tmp{os.getpid()}_{threading.get_ident()}")
        tmp.write_text(json.dumps(entry))
        tmp.replace(p)


# ------------------------------------------------------------------ the runner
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
        self.jobs = jobs or config.jobs()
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

    # -- keys
    def _key(self, bench: Bench, head: str, block0: str) -> str:
        h = hashlib.sha256()
        netlist_text = Path(bench.netlist_file).read_text()
        for part in (CACHE_FORMAT, head, block0, netlist_text, self._model_id, ngspice_version()):
            h.update(part.encode())
            h.update(b"\0")
        return h.hexdigest()

    def _job(self, bench: Bench, pos: int, p: Point, knobs: Knobs, tries: int) -> _Job:
        head, block0, meta = render_point(bench, p, 0, knobs)
        return _Job(pos, p, knobs, tries, self._key(bench, head, block0), head, meta)

    # -- one session
    def _run_session(self, bench: Bench, jobs: list[_Job]) -> dict[int, dict]:
        with self._free_lock:
            slot = self._free.pop()
            self._session_no += 1
            sno = self._session_no
        try:
            folder = self._folders[slot]
            blocks = [render_point(bench, j.point, i, j.knobs)[1] for i, j in enumerate(jobs)]
            deck = render_session(jobs[0].head, blocks, bench.kind)
            deck_path = folder / f"session_{sno}.spice"
            deck_path.write_text(deck)
            env = dict(os.environ, OMP_NUM_THREADS="1")
            proc = subprocess.run([self.exe, "-b", deck_path.name], cwd=folder,
                                  capture_output=True, text=True, env=env)
            (folder / f"session_{sno}.out").write_text(proc.stdout + "\n" + proc.stderr)
            blocks_out = parse_blocks(proc.stdout)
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

    # -- reading one point
    def _judge(self, bench: Bench, job: _Job, res: dict | None) -> tuple[str, dict]:
        """('ok', values) | ('retry', new knobs) ; raises SimulationError."""
        where = f"{bench.label} at {job.point.label()}"
        if res is None or not res.get("complete"):
            raise SimulationError(f"{where}: no complete result from ngspice")
        vals = res["values"]
        if res["errors"]:
            raise SimulationError(f"{where}: ngspice reported: {'; '.join(res['errors'][:4])}")
        meta = job.meta
        tend = vals.get("tend")
        if tend is None or tend < meta["tstop"] * (1 - 1e-6):
            raise SimulationError(f"{where}: transient stopped at {tend} of {meta['tstop']} s")
        v = meta["vdd"]
        tol = 0.01 * v

        def settled(name, edge):
            x = vals.get(name)
            if x is None:
                raise SimulationError(f"{where}: no value for {name}")
            return abs(x - (v if edge == "rise" else 0.0)) <= tol

        if bench.kind == "comb_arc":
            need = ["d_first", "t_first", "d_second", "t_second"]
            missing = [n for n in need if n not in vals]
            if missing:
                raise SimulationError(f"{where}: .meas gave no value for {missing}")
            if not (settled("v_settle_first", meta["out1"]) and settled("v_settle_second", meta["out2"])):
                if job.tries >= config.POINT_RETRIES:
                    raise SimulationError(f"{where}: output not settled after {job.tries} retries")
                return "retry", Knobs(job.knobs.step_scale, job.knobs.window_scale * 2.0)
            edge_min = min(vals["t_first"], vals["t_second"])
            if edge_min <= 0:
                raise SimulationError(f"{where}: non-positive transition {edge_min}")
            if meta["tmax"] > edge_min * config.STEP_PER_EDGE:
                if job.tries >= config.POINT_RETRIES:
                    raise SimulationError(f"{where}: time step still coarser than the edge after retries")
                scale = job.knobs.step_scale * 2.0 * meta["tmax"] / (edge_min * config.STEP_PER_EDGE)
                return "retry", Knobs(scale, job.knobs.window_scale)
            tu = bench.header.time_unit_s
            d1, t1 = TABLE_OF_EDGE[meta["out1"]]
            d2, t2 = TABLE_OF_EDGE[meta["out2"]]
            h = bench.header
            out = {d1: vals["d_first"] / tu, t1: h.table_transition(vals["t_first"]) / tu,
                   d2: vals["d_second"] / tu, t2: h.table_transition(vals["t_second"]) / tu}
            return "ok", out
        if bench.kind == "pin_cap":
            for n in ("q_first", "q_second"):
                if n not in vals:
                    raise SimulationError(f"{where}: .meas gave no value for {n}")
            if not (settled("v_settle_first", meta["out1"]) and settled("v_settle_second", meta["out2"])):
                if job.tries >= config.POINT_RETRIES:
                    raise SimulationError(f"{where}: output not settled after {job.tries} retries")
                return "retry", Knobs(job.knobs.step_scale, job.knobs.window_scale * 2.0)
            cu = bench.header.cap_unit_f
            # i(vin) is the current into the source's + node: a charging input draws
            # negative current on the rising edge and positive on the falling one
            q1, q2 = vals["q_first"], vals["q_second"]
            s1 = -1.0 if meta["in1"] == "rise" else 1.0
            if s1 * q1 <= 0 or -s1 * q2 <= 0:
                raise SimulationError(f"{where}: input charge has the wrong sign ({q1}, {q2})")
            # the charge while the input crosses its slew thresholds, over that step
            c = {meta["in1"]: abs(q1) / meta["swing1"] / cu, meta["in2"]: abs(q2) / meta["swing2"] / cu}
            return "ok", {"rise_capacitance": c["rise"], "fall_capacitance": c["fall"]}
        if bench.kind == "driver":
            from ..decks import DRIVER_LEVELS
            # node out follows the input (two inversions): it ends the first edge at
            # the input's first level and the second at its second
            if not (settled("v_settle_first", meta["in1"]) and settled("v_settle_second", meta["in2"])):
                if job.tries >= config.POINT_RETRIES:
                    raise SimulationError(f"{where}: output not settled after {job.tries} retries")
                return "retry", Knobs(job.knobs.step_scale, job.knobs.window_scale * 2.0)
            out = {}
            for e, name in ((meta["in1"], "a"), (meta["in2"], "b")):
                ts = []
                for k in range(len(DRIVER_LEVELS)):
                    x = vals.get(f"{name}_{k}")
                    if x is None:
                        raise SimulationError(f"{where}: .meas gave no value for {name}_{k}")
                    ts.append(x)
                if any(b <= a for a, b in zip(ts, ts[1:])):
                    raise SimulationError(f"{where}: the {e} edge is not monotonic at the sampled levels")
                lo, hi = bench.header.slew_fraction(e)     # fractions of the voltage
                if e == "fall":                               # ... as fractions of the swing
                    lo, hi = 1.0 - hi, 1.0 - lo
                t_lo = float(np.interp(lo, DRIVER_LEVELS, ts))
                t_hi = float(np.interp(hi, DRIVER_LEVELS, ts))
                st = t_hi - t_lo
                if st * config.STEP_PER_EDGE < meta["tmax"]:
                    if job.tries >= config.POINT_RETRIES:
                        raise SimulationError(f"{where}: time step still coarser than the edge after retries")
                    scale = job.knobs.step_scale * 2.0 * meta["tmax"] / (st * config.STEP_PER_EDGE)
                    return "retry", Knobs(scale, job.knobs.window_scale)
                out[e] = [(t - t_lo) / st for t in ts]
                out[f"{e}_slew"] = bench.header.table_transition(st) / bench.header.time_unit_s
            return "ok", out
        raise SimulationError(f"unknown bench kind {bench.kind}")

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
        while pending:
            todo, judged = [], []
            for job in pending:
                entry = self.cache.get(job.key)
                if entry is not None and "raw" in entry:
                    judged.append((job, entry))
                else:
                    todo.append(job)
            sessions = [todo[i:i + self.pps] for i in range(0, len(todo), self.pps)]
            if sessions:
                with ThreadPoolExecutor(max_workers=self.jobs) as ex:
                    outs = list(ex.map(lambda s: self._run_session(bench, s), sessions))
                for sess, blocks in zip(sessions, outs):
                    for i, job in enumerate(sess):
                        raw = blocks.get(i)
                        if raw is not None and raw.get("complete"):
                            self.cache.put(job.key, {"raw": raw, "point": job.point.__dict__,
                                                     "bench": bench.label})
                        judged.append((job, {"raw": raw}))
            pending = []
            for job, entry in judged:
                verdict, got = self._judge(bench, job, entry["raw"])
                if verdict == "ok":
                    results[job.pos] = got
                    self.last_steps[job.pos] = job.meta["tmax"]
                else:
                    pending.append(self._job(bench, job.pos, job.point, got, job.tries + 1))
        return results  # type: ignore[return-value]

def write_netlist(cell, flavour: str, work: Path | None = None) -> Path:
    """The cell's rendered netlist, written once under the work folder (outside the
    repository) and named by its digest."""
    work = Path(work) if work else config.work_root()
    text = cell.render(flavour)
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    d = work / "netlists"
    d.mkdir(parents=True, exist_ok=True)
    p = d / f"{cell.name}_{flavour}_{digest}.spice"
    if not p.exists():
        tmp = p.with_suffix(f".tmp{os.getpid()}")
        tmp.write_text(text)
        tmp.replace(p)
    return p


def make_bench(kind: str, cell, arc, flavour: str, kit: Kit, header, work: Path | None = None,
               process: str = config.PROCESS_CORNER, driver=None) -> Bench:
    return Bench(kind=kind, cell=cell, arc=arc, flavour=flavour, header=header,
                 model_lib=str(kit.combined_lib), process=process,
                 netlist_file=str(write_netlist(cell, flavour, work)), driver=driver)


def measure_drivers(runner: "SessionRunner", cell, flavour: str, kit: Kit, header, vts,
                    slew: float = config.DRIVER_RAMP_SLEW, load: float = config.DRIVER_EST_LOAD) -> dict:
    """The driver waveform at each (vdd, temp) of `vts`: the normalized shape of an
    edge of `cell` driven by `cell` and loaded by `cell`, measured with ngspice.
    Returns {vt_key(vdd, temp): DriverShape}."""
    from ..decks import DRIVER_LEVELS, DriverShape, vt_key
    bench = make_bench("driver", cell, cell.arcs[0], flavour, kit, header, runner.work)
    vts = [(float(v), float(t)) for v, t in vts]
    res = runner.run(bench, [Point(v, t, slew, load) for v, t in vts])
    out = {}
    for (v, t), r in zip(vts, res):
        out[vt_key(v, t)] = DriverShape(
            DRIVER_LEVELS, tuple(r["rise"]), tuple(r["fall"]),
            source=f"{cell.name}/{flavour} driven by {cell.name}, loaded by {cell.name}, at "
                   f"{v:g} V, {t:g} C (ngspice, the project's driver deck); its slews: rise "
                   f"{r['rise_slew']:.6g}, fall {r['fall_slew']:.6g}")
    return out


def measure_driver(runner: "SessionRunner", cell, flavour: str, kit: Kit, header,
                   vdd: float, temp: float, **kw):
    """The driver waveform at one (vdd, temp)."""
    return next(iter(measure_drivers(runner, cell, flavour, kit, header, [(vdd, temp)], **kw).values()))
