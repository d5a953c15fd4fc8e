"""A model form other than the shipped one (the paper's eq. 2, the local quadratic)
against the shipped form at the main job's unseen points (the same 24 fixed-seed points
each arc-state is judged on), arc-state by arc-state.

    ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=2 python studies/form_unseen.py <out> <form-out> FORM CELL FLAVOUR

<out>: a main job's output folder (its models/, the shipped form); <form-out>: the
folder `elasticdelay characterise --form FORM --out <form-out>` wrote (FORM: eq2,
local, quadratic).  Runs the unseen
points directly through the product's runner (the main job's points come from its
cache when the work folder is the main job's) and prints, per arc-state and form, the
worst and the median relative error over the four tables, and how many values fall
outside the bound (5% or 2 ps).
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from elasticdelay import config
from elasticdelay.cells import get_cell
from elasticdelay.characterise import drivers_at
from elasticdelay.fit.model_file import load_model
from elasticdelay.kit import get_kit
from elasticdelay.liberty.header import read_header
from elasticdelay.runner import SessionRunner, make_bench
from elasticdelay.unseen import draw_unseen, judge_unseen, model_values


def files(out: Path, cell: str, flavour: str, tag: str) -> list[Path]:
    n = len(get_cell(cell).arcs)
    if n == 1:
        return [out / "models" / f"{cell}_{flavour}{tag}.model.json.gz"]
    return [out / "models" / f"{cell}_{flavour}{tag}.arc{k}.model.json.gz" for k in range(n)]


def main(out: str, form_out: str, form: str, cell_name: str, flavour: str) -> int:
    kit = get_kit()
    header = read_header(kit.hd_liberty())
    runner = SessionRunner(kit)
    fam = config.family_of(flavour)
    cell = get_cell(cell_name)
    pts = draw_unseen(v_levels=fam.fit_vdd, t_levels=fam.fit_temp, slews=fam.slew_index,
                      loads=fam.load_index, v_range=fam.v_range, t_range=fam.t_range,
                      sim_slews=fam.sim_slews, sim_loads=fam.sim_loads)
    drivers = drivers_at(runner, kit, header, [(p.vdd, p.temp) for p in pts], flavour, family=fam)
    for arc, fs, fe in zip(cell.arcs, files(Path(out), cell_name, flavour, ""),
                           files(Path(form_out), cell_name, flavour, f".{form}")):
        bench = make_bench("comb_arc", cell, arc, flavour, kit, header, runner.work, driver=drivers)
        sim = runner.run(bench, pts)
        label = f"{cell_name}/{flavour} {arc.label}"
        for name, path in (("shipped", fs), (form, fe)):
            m = load_model(path)
            v = judge_unseen(label, pts, [model_values(m, p) for p in pts], sim)
            errs = np.array([i.error for i in v.items])
            w = max(v.items, key=lambda i: i.error)
            print(f"{label} {name}: worst {errs.max():.4g} ({w.name}), median {np.median(errs):.4g}, "
                  f"{len(v.failures())} of {len(v.items)} outside the bound", flush=True)
    print(f"ngspice sessions run: {runner.sessions_run}, points run: {runner.points_run}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit(__doc__)
    sys.exit(main(*sys.argv[1:]))
