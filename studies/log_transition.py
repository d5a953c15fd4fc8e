"""The shipped spline through the logarithm of each transition table, against the same
spline through the values (the form until 2026-12-19), on the same model files at the
main job's own unseen points and edge-interval points (docs/model.md, "Seven
temperatures, and the hvt supplies").

    ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=2 python studies/log_transition.py <out> [FLAVOUR [CELL ...]]

<out>: a main job's output folder (its models/), or `elasticdelay characterise --out`'s;
FLAVOUR: one flavour (default: every library flavour); CELL: only those cells.  Each
model file is read once and judged twice: as written (the shipped form) and with the
(u, T) spline through the values in every table (SplineModel.log_positive False; the
same measured values, so the two differ by the interpolant alone).  The points are the main job's (unseen.
family_unseen, unseen.edge_points), run through the product's runner; with the main
job's work folder they come from its cache.  Prints, per flavour and per set, each
arc-state's worst share of the bound (5% or 2 ps) under both, and the flavour's worst.
Nothing here is the product's.
"""
from __future__ import annotations

import sys
from dataclasses import replace
from pathlib import Path

from elasticdelay import config
from elasticdelay.cells import get_cell
from elasticdelay.characterise import drivers_at
from elasticdelay.fit.model_file import load_model
from elasticdelay.gates import _badness
from elasticdelay.kit import get_kit
from elasticdelay.liberty.header import read_header
from elasticdelay.runner import SessionRunner, make_bench
from elasticdelay.unseen import edge_points, family_unseen, judge_unseen, model_values


def model_files(out: Path, cell: str, flavour: str) -> list[Path]:
    n = len(get_cell(cell).arcs)
    if n == 1:
        return [out / "models" / f"{cell}_{flavour}.model.json.gz"]
    return [out / "models" / f"{cell}_{flavour}.arc{k}.model.json.gz" for k in range(n)]


def worst_share(label, pts, model, sim) -> tuple[float, str]:
    v = judge_unseen(label, pts, [model_values(model, p) for p in pts], sim)
    w = max(v.items, key=_badness)
    return _badness(w), w.name


def main(out: str, flavour: str | None = None, *only: str) -> int:
    kit = get_kit()
    header = read_header(kit.hd_liberty())
    runner = SessionRunner(kit)
    for flavour in [flavour] if flavour else config.LIBRARY_FLAVOURS:
        fam = config.family_of(flavour)
        pts = family_unseen(fam)
        edge = [p for _n, p in edge_points(fam.fit_vdd, fam.fit_temp, fam.sim_slews, fam.sim_loads)]
        drivers = drivers_at(runner, kit, header, [(p.vdd, p.temp) for p in pts + edge],
                             flavour, family=fam)
        worst = {("unseen", "log"): 0.0, ("unseen", "plain"): 0.0,
                 ("edge", "log"): 0.0, ("edge", "plain"): 0.0}
        for name in only or fam.cells:
            cell = get_cell(name)
            for arc, path in zip(cell.arcs, model_files(Path(out), name, flavour)):
                m = load_model(path)
                plain = replace(m, log_positive=False)
                bench = make_bench("comb_arc", cell, arc, flavour, kit, header, runner.work,
                                   driver=drivers)
                both = runner.run(bench, pts + edge)
                sims = {"unseen": (pts, both[:len(pts)]), "edge": (edge, both[len(pts):])}
                line = []
                for key, (ps, sim) in sims.items():
                    a, wa = worst_share(arc.label, ps, m, sim)
                    b, wb = worst_share(arc.label, ps, plain, sim)
                    worst[(key, "log")] = max(worst[(key, "log")], a)
                    worst[(key, "plain")] = max(worst[(key, "plain")], b)
                    line.append(f"{key} log {a:.3f} / values {b:.3f}")
                print(f"{flavour} {name} {arc.label:22s} " + "; ".join(line), flush=True)
        print(f"{flavour} worst: unseen log {worst[('unseen', 'log')]:.3f} / values "
              f"{worst[('unseen', 'plain')]:.3f}; edge log {worst[('edge', 'log')]:.3f} / "
              f"values {worst[('edge', 'plain')]:.3f}", flush=True)
    print(f"ngspice sessions run: {runner.sessions_run}, points run: {runner.points_run}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    sys.exit(main(*sys.argv[1:]))
