"""The input waveform of a reference deck: a linear ramp, or a normalised edge shape
stretched to the point's input transition.

A normalised edge shape holds, for each input edge, tau[k]: the time at which the edge
crosses levels[k] of its swing (counted from the level the edge starts at, so a
falling edge's 0.1 is 90% of the supply), in units of its slew-threshold time (lower
to upper slew threshold) and counted from its lower slew-threshold crossing (the
earlier one).  Stretched for a point, the slew-threshold time becomes the table's
input transition times the slew derate.  Between the samples the edge is linear; from
the outermost samples it is extended linearly to the rails (unless the shape already
holds levels 0 and 1).  Any object with `levels`, `rise` and `fall` is read this way
(the reference's own DriverEdge, a Liberty's normalized_driver_waveform read back).
"""
from __future__ import annotations

from dataclasses import dataclass

from .thresholds import Thresholds


@dataclass(frozen=True)
class DriverEdge:
    """A normalised input edge shape (see the module docstring); `source` says where
    it comes from."""

    levels: tuple
    rise: tuple
    fall: tuple
    source: str = ""

    def waveform(self, edge: str, t_lo: float, slew_time: float, v_from: float,
                 v_to: float) -> list:
        return edge_waveform(self, edge, t_lo, slew_time, v_from, v_to)

    def lead(self, edge: str) -> float:
        return lead(self, edge)

    def span(self, edge: str) -> float:
        return span(self, edge)


def _checked(shape, edge: str) -> tuple[list, list]:
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    lv = [float(x) for x in shape.levels]
    tau = [float(x) for x in getattr(shape, edge)]
    if len(lv) < 2 or len(tau) != len(lv):
        raise ValueError(f"input shape {edge}: {len(tau)} times for {len(lv)} levels "
                         "(at least two needed)")
    if any(b <= a for a, b in zip(lv, lv[1:])) or lv[0] < 0.0 or lv[-1] > 1.0:
        raise ValueError(f"input shape: levels must rise strictly within [0, 1]: {lv}")
    if any(b <= a for a, b in zip(tau, tau[1:])):
        raise ValueError(f"input shape {edge}: times must rise strictly with the level: {tau}")
    return lv, tau


def rail_points(shape, edge: str) -> list[tuple[float, float]]:
    """[(tau, level)] of one edge from level 0 to level 1: the samples, with the tails
    extended linearly from the two outermost samples (where a rail is not a sample)."""
    lv, tau = _checked(shape, edge)
    pts = list(zip(tau, lv))
    if lv[0] > 0.0:
        t_first = tau[0] - (tau[1] - tau[0]) * lv[0] / (lv[1] - lv[0])
        pts.insert(0, (t_first, 0.0))
    if lv[-1] < 1.0:
        t_last = tau[-1] + (tau[-1] - tau[-2]) * (1 - lv[-1]) / (lv[-1] - lv[-2])
        pts.append((t_last, 1.0))
    return pts


def lead(shape, edge: str) -> float:
    """Time from the edge's start (level 0) to its lower slew-threshold crossing, in
    units of the slew-threshold time."""
    return -rail_points(shape, edge)[0][0]


def span(shape, edge: str) -> float:
    """Rail-to-rail time of the edge in units of its slew-threshold time."""
    pts = rail_points(shape, edge)
    return (0.0 + pts[-1][0] * 1.0) - (0.0 + pts[0][0] * 1.0)


def edge_waveform(shape, edge: str, t_lo: float, slew_time: float, v_from: float,
                  v_to: float) -> list:
    """[(t, v)] of one edge whose lower slew-threshold crossing is at t_lo and whose
    slew-threshold time is slew_time, from v_from to v_to."""
    return [(t_lo + x * slew_time, v_from + (v_to - v_from) * y)
            for x, y in rail_points(shape, edge)]


def input_pwl(v: float, slew: float, th: Thresholds, t0: float, settle: float,
              driver=None) -> tuple[list, float, float, float, float]:
    """(pwl, t1, tstop, full_r, full_f): an input that rises from t0 and falls from t1
    (seconds; slew in ns, the table's input transition).

    driver None: linear ramps whose slew-threshold time is slew times the derate;
    else a normalised edge shape (levels, rise, fall), stretched so that its
    slew-threshold time is slew times the derate."""
    if driver is None:
        full_r = th.full_ramp(slew, "rise") * 1e-9
        full_f = th.full_ramp(slew, "fall") * 1e-9
        t1 = t0 + full_r + settle
        tstop = t1 + full_f + settle
        pwl = [(0.0, 0.0), (t0, 0.0), (t0 + full_r, v), (t1, v), (t1 + full_f, 0.0), (tstop, 0.0)]
        return pwl, t1, tstop, full_r, full_f
    st = slew * th.slew_derate * 1e-9
    full_r, full_f = span(driver, "rise") * st, span(driver, "fall") * st
    t1 = t0 + full_r + settle
    tstop = t1 + full_f + settle
    pwl = ([(0.0, 0.0)] + edge_waveform(driver, "rise", t0 + lead(driver, "rise") * st, st, 0.0, v)
           + edge_waveform(driver, "fall", t1 + lead(driver, "fall") * st, st, v, 0.0)
           + [(tstop, 0.0)])
    return pwl, t1, tstop, full_r, full_f
