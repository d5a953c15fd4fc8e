"""Would one more supply level inside the lowest interval fix the hvt region?  (docs/model.md,
"The box's edge intervals".)

    ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=3 python studies/supply_level.py <out> CELL FLAVOUR LEVEL

<out>: a main job's output folder (its models/).  For each arc-state of CELL in FLAVOUR:
measures every slew/load node at the new supply LEVEL and every temperature level of the
model's sample (the product's runner and driver waveform), builds the shipped form
through the sample with that level added, and runs the edge points of the new sample
(unseen.edge_points: the centres of its new edge intervals) directly; prints each
model's worst at those points, the model without the level beside the one with it.
Nothing here is the product's: the shipped sample is unchanged.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from elasticdelay import config
from elasticdelay.cells import get_cell
from elasticdelay.characterise import characterise_arc, drivers_at
from elasticdelay.fit.model_file import load_model
from elasticdelay.fit.vt_spline import build_model
from elasticdelay.kit import get_kit
from elasticdelay.liberty.header import read_header
from elasticdelay.liberty.tables import TABLES
from elasticdelay.runner import SessionRunner, make_bench
from elasticdelay.unseen import edge_points, judge_unseen, model_values


def worst(v) -> str:
    w = max(v.items, key=lambda i: i.error / i.limit)
    return (f"{len(v.failures())} of {len(v.items)} outside, worst {w.error / w.limit:.3f} of "
            f"the bound ({w.name}: {w.error:.4g})")


def main(out: str, cell_name: str, flavour: str, level: str) -> int:
    level = float(level)
    kit = get_kit()
    header = read_header(kit.hd_liberty())
    runner = SessionRunner(kit)
    fam = config.family_of(flavour)
    cell = get_cell(cell_name)
    files = ([Path(out) / "models" / f"{cell_name}_{flavour}.model.json.gz"] if len(cell.arcs) == 1
             else [Path(out) / "models" / f"{cell_name}_{flavour}.arc{k}.model.json.gz"
                   for k in range(len(cell.arcs))])
    for arc, path in zip(cell.arcs, files):
        m = load_model(path)
        v_new = sorted(m.v_levels + [level])
        k = v_new.index(level)
        drivers = drivers_at(runner, kit, header, [(level, t) for t in m.t_levels], flavour,
                             family=fam)
        samples, caps = characterise_arc(runner, cell, arc, flavour, kit, header, [level],
                                         m.t_levels, m.slews, m.loads, driver=drivers,
                                         family=fam)
        vals = {n: np.insert(m.values[n], k, samples[n][0], axis=0) for n in TABLES}
        cps = {n: np.insert(m.caps[n], k, caps[n][0], axis=0) for n in m.caps}
        m2 = build_model(m.cell, m.flavour, m.related_pin, m.pin, m.sense, v_new, m.t_levels,
                         m.slews, m.loads, vals, cps, index_1=m.index_1, index_2=m.index_2,
                         v0=m.v0)
        named = [(n, p) for n, p in edge_points(v_new, m.t_levels, m.slews, m.loads)
                 if n.startswith("lowest supply")]
        pts = [p for _n, p in named]
        d2 = drivers_at(runner, kit, header, sorted({(p.vdd, p.temp) for p in pts}), flavour,
                        family=fam)
        bench = make_bench("comb_arc", cell, arc, flavour, kit, header, runner.work, driver=d2)
        sim = runner.run(bench, pts)
        label = f"{cell_name}/{flavour} {arc.label}"
        before = judge_unseen(label, pts, [model_values(m, p) for p in pts], sim)
        after = judge_unseen(label, pts, [model_values(m2, p) for p in pts], sim)
        print(f"{label}, the new sample's lowest-supply edge points ({len(pts)}):\n"
              f"  without {level:g} V: {worst(before)}\n  with {level:g} V:    {worst(after)}",
              flush=True)
    print(f"ngspice sessions run: {runner.sessions_run}, points run: {runner.points_run}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    sys.exit(main(*sys.argv[1:]))
