"""The shipped form's pin-capacitance model against direct ngspice at eq. 2's operating
points' (V, T): whether eq. 2 could take the shipped form's pin-capacitance model
(docs/model.md, "Eq. 2's pin capacitance", has the runs and their figures).

    ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=2 python studies/eq2_pin_cap.py \\
        --flavour std --cells INV_X1,NAND2_X1 --points 1000

For each arc-state of the cells: the shipped form's pin-capacitance model (fit.vt_spline:
its spline in (u, T) through the values measured at the family's (V, T) sample, on
characterise_arc's bench and points) against direct ngspice on the arc-state's
pin-capacitance bench at the (V, T) of the first `--points` of eq. 2's operating points
(fit.eq2: EQ2_POINTS drawn with EQ2_SEED over characterise.eq2_box), at the family's
pin-capacitance condition, each point's driver waveform measured at its own (V, T);
and, for each Liberty pin, the larger over its arc-states of each.  Also eq. 2's own
(Vdd, T) form fitted to those direct points, judged on them (in-sample).  Error as a
fraction of the bound the project judges pin capacitance by: UNSEEN_REL of the value,
no absolute floor (refcheck, gates.worst_error_item).  Nothing here is a gate.
"""
from __future__ import annotations

import argparse
import sys

import numpy as np

from elasticdelay import characterise as ch
from elasticdelay import config
from elasticdelay.cells import get_cell
from elasticdelay.fit.eq2 import CAPS, EQ2_POINTS, EQ2_SEED, eq2_value, fit_eq2, operating_points
from elasticdelay.liberty.tables import TABLES


def measure(flavour: str, cells: list[str], n: int) -> int:
    """Print the table of the module's docstring for `cells` of `flavour` at the first
    `n` of eq. 2's operating points."""
    from elasticdelay.decks import Point
    from elasticdelay.fit.vt_spline import build_model
    from elasticdelay.kit import get_kit
    from elasticdelay.liberty.header import read_header
    from elasticdelay.runner import SessionRunner, make_bench
    kit = get_kit()
    header = read_header(kit.hd_liberty())
    runner = SessionRunner(kit)
    fam = config.family_of(flavour)
    box = ch.eq2_box(fam)
    th = operating_points(EQ2_POINTS, EQ2_SEED, *box.values())[:n]
    vts = [(float(v), float(t)) for v, t in th[:, :2]]
    v_levels = [float(x) for x in fam.fit_vdd]
    t_levels = [float(x) for x in fam.fit_temp]
    grid_driver = ch.drivers_at(runner, kit, header, [(v, t) for v in v_levels for t in t_levels],
                                flavour, family=fam)
    driver = ch.drivers_at(runner, kit, header, sorted(set(vts)), flavour, family=fam)
    grid = ch.sample_points(v_levels, t_levels, [fam.pin_cap_slew], [fam.pin_cap_load])
    shape = (len(v_levels), len(t_levels))
    bound = lambda s: config.UNSEEN_REL * np.abs(s)  # noqa: E731
    rows, pins = [], {}
    for name in cells:
        cell = get_cell(name)
        for arc in cell.arcs:
            # the shipped form's pin capacitance: characterise_arc's bench and points
            gb = make_bench("pin_cap", cell, arc, flavour, kit, header, runner.work,
                            driver=grid_driver)
            gres = runner.run(gb, grid)
            caps = {c: np.array([r[c] for r in gres], float).reshape(shape) for c in CAPS}
            ones = np.ones(shape + (2, 2))
            shipped = build_model(name, flavour, arc.related_pin, arc.pin, arc.sense, v_levels,
                                  t_levels, [0.01, 1.5], [0.0005, 0.1725],
                                  {t: ones for t in TABLES}, caps, index_1=[0.01, 1.5],
                                  index_2=[0.0005, 0.1725], v0=fam.spline_v0)
            # direct ngspice at eq. 2's operating points' (V, T)
            bench = make_bench("pin_cap", cell, arc, flavour, kit, header, runner.work,
                               driver=driver)
            res = runner.run(bench, [Point(v, t, fam.pin_cap_slew, fam.pin_cap_load)
                                     for v, t in vts])
            for c in CAPS:
                sim = np.array([r[c] for r in res], float)
                mod = np.array([shipped.pin_cap(c, v, t) for v, t in vts])
                P, Q = fit_eq2(th[:, :2], sim, abs_floor=0.0)
                own = eq2_value(P, Q, th[:, :2])
                ratio = np.abs(mod - sim) / bound(sim)
                j = int(np.argmax(ratio))
                rows.append((f"{name} {arc.label}", c, float(ratio[j]), vts[j],
                             float(np.median(ratio)), float(np.max(np.abs(own - sim) / bound(sim))),
                             float(sim.min()), float(sim.max())))
                d = pins.setdefault((name, arc.related_pin, c), [[], []])
                d[0].append(mod)
                d[1].append(sim)
    print(f"{flavour}: {len(cells)} cell(s), the first {n} of eq. 2's {EQ2_POINTS} operating "
          f"points (seed {EQ2_SEED}); error / bound (5% of the value, no floor)")
    print("| arc-state | cap | shipped model: worst | at (V, C) | median | eq. 2's own form "
          "(in-sample): worst | measured range (fF) |")
    print("|---|---|---|---|---|---|---|")
    for lab, c, w, (v, t), med, own, lo, hi in rows:
        print(f"| {lab} | {c} | {w:.4f} | {v:.4g}, {t:.4g} | {med:.4f} | {own:.3f} | "
              f"{lo * 1e3:.4g}-{hi * 1e3:.4g} |")
    print("| Liberty pin (larger over its arc-states) | cap | shipped model: worst | | median | | |")
    for (name, pin, c), (mods, sims) in pins.items():
        mod, sim = np.max(mods, axis=0), np.max(sims, axis=0)
        ratio = np.abs(mod - sim) / bound(sim)
        print(f"| {name} {pin} | {c} | {ratio.max():.4f} | | {np.median(ratio):.4f} | | |")
    print(f"ngspice sessions run: {runner.sessions_run}, points run: {runner.points_run}")
    return 0


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--flavour", default="std")
    ap.add_argument("--cells", default="INV_X1,NAND2_X1")
    ap.add_argument("--points", type=int, default=200)
    a = ap.parse_args()
    sys.exit(measure(a.flavour, a.cells.split(","), a.points))
