"""Measurement: turning what ngspice printed for a point into table values.

`parse_blocks` splits a session's output into the blocks of its points; `judge_point`
reads one point's block for its kind of bench (comb_arc, pin_cap, driver) and either
returns its values in library units, or asks for a retry with new knobs (a window too
short for the output to settle, a time step too coarse for the measured edge), or
raises SimulationError naming cell, arc and point.  `driver_edge` is the crossing
interpolation of the driver bench.  Nothing here runs ngspice, and nothing here
invents a value.
"""
from __future__ import annotations

import re

import numpy as np

from .. import config
from ..decks import DRIVER_LEVELS, TABLE_OF_EDGE, Knobs
from .errors import SimulationError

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


def driver_edge(ts, edge: str, slew_fraction: tuple[float, float], levels=DRIVER_LEVELS,
                where: str = "driver edge") -> tuple[list[float], float, float]:
    """The normalized shape of one measured edge of the driver bench.

    ts[k] is the time at which the edge crosses levels[k] of its swing (counted from
    the level it starts at, so a falling edge's 0.1 is 90% of the supply).
    slew_fraction is the (lower, upper) slew threshold of that edge as fractions of
    the voltage (KitHeader.slew_fraction); for a falling edge they are turned into
    fractions of the swing (1 - upper, 1 - lower), so that t_lo is the earlier
    crossing.  The threshold crossings are interpolated linearly between the sampled
    levels.  Returns (tau, t_lo, slew_time) with tau[k] = (ts[k] - t_lo) / slew_time
    and slew_time = t_hi - t_lo.  An edge whose times do not rise strictly with the
    level raises SimulationError.
    """
    ts = [float(x) for x in ts]
    if len(ts) != len(levels):
        raise SimulationError(f"{where}: {len(ts)} crossing times for {len(levels)} levels")
    if any(b <= a for a, b in zip(ts, ts[1:])):
        raise SimulationError(f"{where}: the {edge} edge is not monotonic at the sampled levels")
    lo, hi = slew_fraction                      # fractions of the voltage
    if edge == "fall":                          # ... as fractions of the swing
        lo, hi = 1.0 - hi, 1.0 - lo
    elif edge != "rise":
        raise ValueError(f"unknown edge {edge!r}")
    t_lo = float(np.interp(lo, levels, ts))
    t_hi = float(np.interp(hi, levels, ts))
    st = t_hi - t_lo
    return [(t - t_lo) / st for t in ts], t_lo, st


def settle_text(vals: dict, meta: dict, ends: tuple, tol: float) -> str:
    """Where each edge of a point ended, against the rail it should have reached: e.g.
    "the second edge (fall) ended at v(out) = 0.516253 V, its rail 0 V +- 0.0125 V"
    for each edge that did not settle (both, when neither did).  The figures are the
    measured levels (v_settle_first / v_settle_second) at the ends of the edges'
    windows: a cell whose output stops short of its rail is named by that value."""
    v = meta["vdd"]
    out = []
    for name, which, key in (("v_settle_first", "first", ends[0]),
                             ("v_settle_second", "second", ends[1])):
        x = vals.get(name)
        edge = meta[key]
        rail = v if edge == "rise" else 0.0
        if x is None or abs(x - rail) > tol:
            level = "no value" if x is None else f"v(out) = {x:.6g} V"
            out.append(f"the {which} edge ({edge}) ended at {level}, its rail {rail:.6g} V "
                       f"+- {tol:.6g} V")
    return "; ".join(out) or "every edge within its rail's tolerance"


def _edge_points(where: str, job, vals: dict, names: tuple, edges: tuple):
    """None when every measured output edge of a point holds at least
    config.MIN_POINTS_PER_EDGE time points between its slew thresholds (the counts
    the deck prints, `names`); else ('retry', Knobs whose largest step is half the
    faster edge (`edges`, its slew-threshold time in s) over MIN_POINTS_PER_EDGE, and
    at least twice finer than before); raises SimulationError when a count is
    missing or the retries are spent."""
    counts = [vals.get(n) for n in names]
    if any(c is None for c in counts):
        raise SimulationError(f"{where}: no count of time points inside the output edges "
                              f"({', '.join(n for n, c in zip(names, counts) if c is None)})")
    fewest = min(counts)
    if fewest >= config.MIN_POINTS_PER_EDGE:
        return None
    if job.tries >= config.POINT_RETRIES:
        raise SimulationError(f"{where}: an output edge still holds {fewest:g} time points "
                              f"(at least {config.MIN_POINTS_PER_EDGE} wanted) after "
                              f"{job.tries} retries")
    want = min(edges) / (2.0 * config.MIN_POINTS_PER_EDGE)
    scale = job.knobs.step_scale * max(2.0, job.meta["tmax"] / want)
    return "retry", Knobs(scale, job.knobs.window_scale)


def judge_point(bench, job, res: dict | None) -> tuple[str, object]:
    """('ok', values) | ('retry', new Knobs) for one point's raw block; raises
    SimulationError.

    `job` carries the point (.point), the knobs it ran with (.knobs), the retries
    so far (.tries) and the numbers the deck was rendered with (.meta).
    """
    where = f"{bench.label} at {job.point.label()}"
    if res is None or not res.get("complete"):
        raise SimulationError(f"{where}: no complete result from ngspice")
    vals = res["values"]
    meta = job.meta
    v = meta["vdd"]
    tol = 0.01 * v

    def settled(name, edge):
        x = vals.get(name)
        if x is None:
            raise SimulationError(f"{where}: no value for {name}")
        return abs(x - (v if edge == "rise" else 0.0)) <= tol

    limit = meta.get("count_limit")
    npts = vals.get("npts")
    if limit is None or npts is None:
        raise SimulationError(f"{where}: no count of time points (npts) or count limit")
    if npts >= limit:
        # ngspice's `stop after` halted the transient: the point crept
        raise SimulationError(f"{where}: reached the count limit of {limit} time points "
                              f"(stopped at {vals.get('tend')} s of {meta['tstop']} s)")
    if res["errors"]:
        # a .meas that failed because an edge had not ended in its window (the
        # output not settled at the window's end) is a window too short: doubled, a
        # count of times; any other error is the point's failure
        ends = {"comb_arc": ("out1", "out2"), "pin_cap": ("out1", "out2"),
                "driver": ("in1", "in2")}.get(bench.kind)
        if (ends and all(n in vals for n in ("v_settle_first", "v_settle_second"))
                and not (settled("v_settle_first", meta[ends[0]])
                         and settled("v_settle_second", meta[ends[1]]))):
            if job.tries >= config.POINT_RETRIES:
                raise SimulationError(f"{where}: output not settled after {job.tries} retries: "
                                      f"{settle_text(vals, meta, ends, tol)} (ngspice reported: "
                                      f"{'; '.join(res['errors'][:2])})")
            return "retry", Knobs(job.knobs.step_scale, job.knobs.window_scale * 2.0)
        raise SimulationError(f"{where}: ngspice reported: {'; '.join(res['errors'][:4])}")
    tend = vals.get("tend")
    if tend is None or tend < meta["tstop"] * (1 - 1e-6):
        raise SimulationError(f"{where}: transient stopped at {tend} of {meta['tstop']} s")

    if bench.kind == "comb_arc":
        need = ["d_first", "t_first", "d_second", "t_second"]
        missing = [n for n in need if n not in vals]
        if missing:
            raise SimulationError(f"{where}: .meas gave no value for {missing}")
        if not (settled("v_settle_first", meta["out1"]) and settled("v_settle_second", meta["out2"])):
            if job.tries >= config.POINT_RETRIES:
                raise SimulationError(f"{where}: output not settled after {job.tries} retries: "
                                      f"{settle_text(vals, meta, ('out1', 'out2'), tol)}")
            return "retry", Knobs(job.knobs.step_scale, job.knobs.window_scale * 2.0)
        edge_min = min(vals["t_first"], vals["t_second"])
        if edge_min <= 0:
            raise SimulationError(f"{where}: non-positive transition {edge_min}")
        verdict = _edge_points(where, job, vals, ("n_first", "n_second"),
                               (vals["t_first"], vals["t_second"]))
        if verdict is not None:
            return verdict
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
                raise SimulationError(f"{where}: output not settled after {job.tries} retries: "
                                      f"{settle_text(vals, meta, ('out1', 'out2'), tol)}")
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
        # node out follows the input (two inversions): it ends the first edge at
        # the input's first level and the second at its second
        if not (settled("v_settle_first", meta["in1"]) and settled("v_settle_second", meta["in2"])):
            if job.tries >= config.POINT_RETRIES:
                raise SimulationError(f"{where}: output not settled after {job.tries} retries: "
                                      f"{settle_text(vals, meta, ('in1', 'in2'), tol)}")
            return "retry", Knobs(job.knobs.step_scale, job.knobs.window_scale * 2.0)
        out, slews = {}, []
        for e, name in ((meta["in1"], "a"), (meta["in2"], "b")):
            ts = []
            for k in range(len(DRIVER_LEVELS)):
                x = vals.get(f"{name}_{k}")
                if x is None:
                    raise SimulationError(f"{where}: .meas gave no value for {name}_{k}")
                ts.append(x)
            tau, _t_lo, st = driver_edge(ts, e, bench.header.slew_fraction(e), DRIVER_LEVELS, where)
            slews.append(st)
            out[e] = tau
            out[f"{e}_slew"] = bench.header.table_transition(st) / bench.header.time_unit_s
        verdict = _edge_points(where, job, vals, ("n_a", "n_b"), tuple(slews))
        if verdict is not None:
            return verdict
        return "ok", out
    raise SimulationError(f"unknown bench kind {bench.kind}")
