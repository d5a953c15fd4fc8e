"""Measurements on sampled waveforms: threshold crossings, transitions, charge.

Pure numpy; no simulator.  A crossing between two samples is placed by linear
interpolation.  A waveform that never crosses a requested level raises NoCrossing
naming what was being measured: nothing here returns a default.
"""
from __future__ import annotations

import numpy as np


class ReferenceFailure(RuntimeError):
    """A reference run or measurement failed; the message names the point."""


class NoCrossing(ReferenceFailure):
    """A waveform never crosses the requested level in the requested direction."""


EDGES = ("rise", "fall")


def _check_edge(edge: str) -> None:
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")


def _arrays(t, v) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value arrays differ in shape: {t.shape} vs {v.shape}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if np.any(np.diff(t) < 0):
        raise ValueError("time axis is not monotonic")
    return t, v


def crossings(t, v, level: float, edge: str) -> np.ndarray:
    """Every time `v` crosses `level` going in direction `edge` ('rise'|'fall').

    A rising crossing lies between samples i and i+1 with v[i] < level <= v[i+1]
    (falling: v[i] > level >= v[i+1]); its time is interpolated linearly.
    """
    _check_edge(edge)
    t, v = _arrays(t, v)
    a, b = v[:-1], v[1:]
    if edge == "rise":
        idx = np.nonzero((a < level) & (b >= level))[0]
    else:
        idx = np.nonzero((a > level) & (b <= level))[0]
    ta, tb, va, vb = t[idx], t[idx + 1], a[idx], b[idx]
    return ta + (level - va) * (tb - ta) / (vb - va)


def crossing(t, v, level: float, edge: str, after: float = -np.inf, what: str = "") -> float:
    """The first crossing of `level` in direction `edge` at or after time `after`."""
    c = crossings(t, v, level, edge)
    c = c[c >= after]
    if c.size == 0:
        raise NoCrossing(f"{what or 'waveform'}: never crosses {level:.6g} V "
                         f"({edge}) after t={after:.6g} s")
    return float(c[0])


def transition(t, v, lo: float, hi: float, edge: str, after: float = -np.inf,
               what: str = "") -> float:
    """Time between the `lo` and `hi` levels (volts, lo < hi) of the first `edge` after
    `after`: rise from lo up to hi, fall from hi down to lo."""
    _check_edge(edge)
    if not lo < hi:
        raise ValueError(f"transition levels must satisfy lo < hi, got {lo}, {hi}")
    if edge == "rise":
        t_lo = crossing(t, v, lo, "rise", after, what)
        t_hi = crossing(t, v, hi, "rise", t_lo, what)
        return t_hi - t_lo
    t_hi = crossing(t, v, hi, "fall", after, what)
    t_lo = crossing(t, v, lo, "fall", t_hi, what)
    return t_lo - t_hi


def transition_around(t, v, t_mid: float, lo: float, hi: float, edge: str,
                      what: str = "") -> float:
    """The lo-hi transition of the edge whose mid-level crossing lies at `t_mid`: the
    last crossing of the first level at or before `t_mid`, the first crossing of the
    second level at or after it."""
    _check_edge(edge)
    if not lo < hi:
        raise ValueError(f"transition levels must satisfy lo < hi, got {lo}, {hi}")
    first, second = (lo, hi) if edge == "rise" else (hi, lo)
    c1 = crossings(t, v, first, edge)
    c1 = c1[c1 <= t_mid]
    c2 = crossings(t, v, second, edge)
    c2 = c2[c2 >= t_mid]
    if c1.size == 0:
        raise NoCrossing(f"{what or 'waveform'}: no {edge} crossing of {first:.6g} V "
                         f"before t={t_mid:.6g} s")
    if c2.size == 0:
        raise NoCrossing(f"{what or 'waveform'}: no {edge} crossing of {second:.6g} V "
                         f"after t={t_mid:.6g} s")
    return float(c2[0] - c1[-1])


def value_at(t, v, at: float) -> float:
    """v(at), linearly interpolated; `at` must lie on the time axis."""
    t, v = _arrays(t, v)
    if not t[0] <= at <= t[-1]:
        raise ValueError(f"t={at} lies outside the waveform [{t[0]}, {t[-1]}]")
    return float(np.interp(at, t, v))


def integrate(t, y, t0: float, t1: float) -> float:
    """Integral of `y` over [t0, t1] by the trapezoid rule on the samples, with the ends
    interpolated linearly (exact for a piecewise-linear y)."""
    t, y = _arrays(t, y)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"integration range [{t0}, {t1}] not inside [{t[0]}, {t[-1]}]")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))
