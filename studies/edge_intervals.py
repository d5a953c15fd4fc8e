"""The box's edge intervals on every arc-state of every flavour (unseen.edge_points: the
centre of each edge (V, T) cell crossed with the centre of every slew/load interval),
run directly in ngspice through the product's runner and compared with a main job's
shipped models.

    ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=5 python studies/edge_intervals.py <out> [<case>]

<out>: the main job's output folder (its models/).  Prints, per flavour and arc-state,
the worst value by its share of the bound (5% or 2 ps, the unseen gate's) and how many
values fall outside it, then each arc-state with a value outside, by edge cell.  With
<case>, writes the points, model and ngspice values of hvt INV X1 to that JSON file (the
case tests/test_unseen_edges.py judges its model against).
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from elasticdelay import config
from elasticdelay.cells import get_cell
from elasticdelay.characterise import drivers_at
from elasticdelay.fit.model_file import load_model
from elasticdelay.kit import get_kit
from elasticdelay.liberty.header import read_header
from elasticdelay.liberty.tables import TABLES
from elasticdelay.runner import SessionRunner, make_bench
from elasticdelay.unseen import edge_points, judge_unseen, model_values


def model_files(out: Path, cell: str, flavour: str) -> list[Path]:
    single = out / "models" / f"{cell}_{flavour}.model.json.gz"
    if single.exists():
        return [single]
    return [out / "models" / f"{cell}_{flavour}.arc{k}.model.json.gz"
            for k in range(len(get_cell(cell).arcs))]


def main(out: str, case: str | None = None) -> int:
    out = Path(out)
    kit = get_kit()
    header = read_header(kit.hd_liberty())
    runner = SessionRunner(kit)
    misses, case_doc = [], None
    for flavour in config.LIBRARY_FLAVOURS:
        fam = config.family_of(flavour)
        named = edge_points(fam.fit_vdd, fam.fit_temp, fam.sim_slews, fam.sim_loads)
        pts = [p for _n, p in named]
        drivers = drivers_at(runner, kit, header, sorted({(p.vdd, p.temp) for p in pts}),
                             flavour, family=fam)
        for name in fam.cells:
            cell = get_cell(name)
            for arc, path in zip(cell.arcs, model_files(out, name, flavour)):
                m = load_model(path)
                bench = make_bench("comb_arc", cell, arc, flavour, kit, header, runner.work,
                                   driver=drivers)
                sim = runner.run(bench, pts)
                mv = [model_values(m, p) for p in pts]
                label = f"{name}/{flavour} {arc.label}"
                v = judge_unseen(label, pts, mv, sim)
                w = max(v.items, key=lambda i: i.error / i.limit)
                bad = v.failures()
                print(f"{label}: {len(v.items)} values, {len(bad)} outside; worst "
                      f"{w.error / w.limit:.3f} of the bound ({w.name}: {w.error:.4g})", flush=True)
                for cellname in dict.fromkeys(n for n, _p in named):
                    cb = [i for (n, p), i4 in zip(named, zip(*[iter(v.items)] * 4))
                          if n == cellname for i in i4 if not i.ok]
                    if cb:
                        cw = max(cb, key=lambda i: i.error / i.limit)
                        misses.append(f"{label} in the {cellname}: {len(cb)} values outside, "
                                      f"worst {cw.error:.4g} ({cw.name})")
                if (name, flavour) == ("INV_X1", "hvt") and case:
                    case_doc = {
                        "what": "hvt INV_X1 A->Y at unseen.edge_points of the 1.8 V family: "
                                "the model's values (the main job's shipped model file) and "
                                "direct ngspice (the product's runner and driver waveform)",
                        "model_file": path.name,
                        "points": [{"cell": n, "vdd": p.vdd, "temp": p.temp, "slew": p.slew,
                                    "load": p.load,
                                    **{f"{k}_model": mv[j][k] for k in TABLES},
                                    **{f"{k}_ngspice": sim[j][k] for k in TABLES}}
                                   for j, (n, p) in enumerate(named)]}
    print("\narc-states with a value outside the bound, by edge cell:")
    print("\n".join(misses) if misses else "none")
    print(f"ngspice sessions run: {runner.sessions_run}, points run: {runner.points_run}")
    if case and case_doc is not None:
        Path(case).write_text(json.dumps(case_doc, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    sys.exit(main(*sys.argv[1:]))
