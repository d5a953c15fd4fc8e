"""Points the fit never saw: drawn with a fixed seed, off the (V, T) sample levels and
off the slew/load grid, run directly in ngspice and compared with the model.
"""
from __future__ import annotations

import numpy as np

from . import config
from .calc.interp import bilinear
from .decks import Point
from .gates import Item, Verdict, judge_worst, worst_error_item, worst_item
from .liberty.tables import TABLES


def _near(x: float, levels, tol: float) -> bool:
    return any(abs(x - l) <= tol * max(abs(l), 1e-12) for l in levels)


def draw_unseen(n: int = config.N_UNSEEN, seed: int = config.SEED_UNSEEN,
                v_levels=config.FIT_VDD, t_levels=config.FIT_TEMP,
                slews=config.SLEW_INDEX, loads=config.LOAD_INDEX,
                v_range=config.V_RANGE, t_range=config.T_RANGE,
                max_draws: int | None = None, sim_slews=config.SIM_SLEWS,
                sim_loads=config.SIM_LOADS) -> list[Point]:
    """n points, uniform in V and T, log-uniform in slew and load inside the grid,
    none within 1% (V), 1 C (T) or 2% (slew, load) of a sample level, a written
    grid value or a simulated node."""
    slews_all = sorted(set(map(float, slews)) | set(map(float, sim_slews)))
    loads_all = sorted(set(map(float, loads)) | set(map(float, sim_loads)))
    rng = np.random.default_rng(seed)
    max_draws = max_draws or 100 * n
    out = []
    for _ in range(max_draws):
        v = float(rng.uniform(*v_range))
        t = float(rng.uniform(*t_range))
        s = float(np.exp(rng.uniform(np.log(slews[0]), np.log(slews[-1]))))
        l = float(np.exp(rng.uniform(np.log(loads[0]), np.log(loads[-1]))))
        if _near(v, v_levels, 0.01) or any(abs(t - x) <= 1.0 for x in t_levels):
            continue
        if _near(s, slews_all, 0.02) or _near(l, loads_all, 0.02):
            continue
        out.append(Point(round(v, 4), round(t, 2), round(s, 6), round(l, 7)))
        if len(out) == n:
            return out
    raise ValueError(f"only {len(out)} of {n} unseen points found in {max_draws} draws")


def draw_box(family, n: int, seed: int) -> list[Point]:
    """n points drawn with numpy's default_rng(seed) over a family's whole box: supply and
    temperature uniform over its range, slew and load log-uniform over its simulated
    nodes' range (rounded to 4, 3, 6 and 7 decimals), on or off the sample's levels
    alike: the time step's study and its CI test (studies/time_step.py,
    tests/step_handful.py)."""
    rng = np.random.default_rng(seed)
    (v0, v1), (t0, t1) = family.v_range, family.t_range
    s0, s1 = family.sim_slews[0], family.sim_slews[-1]
    l0, l1 = family.sim_loads[0], family.sim_loads[-1]
    return [Point(round(float(rng.uniform(v0, v1)), 4), round(float(rng.uniform(t0, t1)), 3),
                  round(float(np.exp(rng.uniform(np.log(s0), np.log(s1)))), 6),
                  round(float(np.exp(rng.uniform(np.log(l0), np.log(l1)))), 7))
            for _ in range(n)]


def family_unseen(family) -> list[Point]:
    """A flavour's family's unseen points (fixed seed): draw_unseen over its own box, off
    its own sample levels, written index and simulated nodes."""
    return draw_unseen(v_levels=family.fit_vdd, t_levels=family.fit_temp,
                       slews=family.slew_index, loads=family.load_index,
                       v_range=family.v_range, t_range=family.t_range,
                       sim_slews=family.sim_slews, sim_loads=family.sim_loads)


def edge_cells(v_levels, t_levels) -> list[tuple[str, tuple, tuple]]:
    """The four edge cells of a (V, T) sample: its lowest and its highest supply
    interval, each crossed with its lowest and its highest temperature interval:
    [(name, (v_lo, v_hi), (t_lo, t_hi))], in that order."""
    v, t = [float(x) for x in v_levels], [float(x) for x in t_levels]
    if len(v) < 2 or len(t) < 2:
        raise ValueError(f"edge cells need two levels of each axis: {v}, {t}")
    out = []
    for vn, vi in (("lowest supply", (v[0], v[1])), ("highest supply", (v[-2], v[-1]))):
        for tn, ti in (("lowest temperature", (t[0], t[1])), ("highest temperature", (t[-2], t[-1]))):
            out.append((f"{vn} x {tn} interval", vi, ti))
    return out


def edge_points(v_levels, t_levels, sim_slews, sim_loads) -> list[tuple[str, Point]]:
    """The unseen points of the box's edge intervals: in each edge cell (edge_cells),
    its centre in supply and temperature (the middle of each interval, where an
    interpolant between two levels strays furthest), crossed with the centre of every
    interval of the simulated slew and load nodes (the geometric mean of its two ends,
    the middle in the log axis the look-up and the spline run in): (cell name, point)
    pairs, 4 x (n_slews - 1) x (n_loads - 1) of them, none on a level or a node.  No
    random draw: the same sample gives the same points."""
    s, l = [float(x) for x in sim_slews], [float(x) for x in sim_loads]
    sc = [float(np.sqrt(a * b)) for a, b in zip(s, s[1:])]
    lc = [float(np.sqrt(a * b)) for a, b in zip(l, l[1:])]
    out = []
    for name, (v0, v1), (t0, t1) in edge_cells(v_levels, t_levels):
        vm, tm = round((v0 + v1) / 2, 4), round((t0 + t1) / 2, 2)
        out += [(name, Point(vm, tm, round(x, 6), round(y, 7))) for x in sc for y in lc]
    return out


def model_values(model, p: Point) -> dict:
    """The model's four values at a point: the corner's tables, then the look-up."""
    tabs = model.tables(p.vdd, p.temp)
    return {n: bilinear(model.index_1, model.index_2, tabs[n], p.slew, p.load) for n in TABLES}


def judge_unseen(label: str, points: list[Point], model_vals: list[dict], sim_vals: list[dict],
                 rel: float = config.UNSEEN_REL, abs_floor: float = config.UNSEEN_ABS_NS) -> Verdict:
    items = []
    if len(points) != len(model_vals) or len(points) != len(sim_vals):
        return Verdict(f"unseen points {label}", False, [], "point lists of unequal length")
    for p, m, s in zip(points, model_vals, sim_vals):
        for n in TABLES:
            if n not in m or n not in s:
                items.append(Item(f"{label} {n} at {p.label()}", float("nan"), float("nan"),
                                  float("inf"), rel, False, "(value missing)"))
                continue
            items.append(worst_error_item(f"{label} {n} at {p.label()}", m[n], s[n], rel, abs_floor))
    return judge_worst(f"unseen points {label} (worst <= {rel:.0%} or {abs_floor * 1000:g} ps)", items)


def judge_unseen_cells(verdicts: dict, rel: float = config.UNSEEN_REL,
                       abs_floor: float = config.UNSEEN_ABS_NS) -> tuple[Verdict, dict]:
    """One gate over every arc-state of every cell, and the cells it leaves out.

    verdicts: {arc label: (cell name, judge_unseen Verdict)}.  Returns (the gate's
    Verdict over every item of every arc-state, {cell: why} for each cell with any
    value outside the bound).  An arc-state whose verdict holds no item (nothing to
    judge: a failed run, unequal lists) fails as an item of its own.  No arc-state at
    all fails the gate.
    """
    items, left_out = [], {}
    by_cell: dict = {}
    for label, (cell, v) in verdicts.items():
        its = list(v.items)
        if not its:
            its = [Item(f"{label}: nothing judged", float("nan"), float("nan"), float("inf"),
                        rel, False, f"({v.summary})")]
        items += its
        by_cell.setdefault(cell, []).extend(its)
    for cell, its in by_cell.items():
        bad = [i for i in its if not i.ok]
        if bad:
            w = worst_item(bad)
            left_out[cell] = (f"unseen points: {len(bad)} of {len(its)} values outside the bound; "
                              f"worst {w.name}: error {w.error:.4g} against {w.limit:.4g} allowed")
    n_cells = len(by_cell)
    v = judge_worst(f"unseen points, every arc-state ({len(verdicts)} arc-states of {n_cells} "
                    f"cells; worst <= {rel:.0%} or {abs_floor * 1000:g} ps)", items)
    return v, left_out
