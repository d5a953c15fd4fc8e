"""Write tests/cases/eq2_inv_x1_std.json.gz: what eq. 2's fit of std INV X1 A->Y is made
from and judged on, measured by the product's runner: the 1,000 operating points of
fit.eq2 (EQ2_POINTS, EQ2_SEED, over characterise.eq2_box of the 1.8 V family) with the
four tables' values there, the pin capacitance as eq. 2 takes it (the shipped form's
pin-capacitance points at the family's (V, T) sample: characterise.eq2_pin_caps), and
the main job's
24 unseen points (unseen.draw_unseen, seed 20261217) with direct ngspice values.  The
planted fault "the Vdd^2 coefficient's sign flipped" in eq. 2 is judged on it without
ngspice (tests/test_eq2_fault.py).

    ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=2 python studies/eq2_case.py "<run>"

<run> names the run (command, date, commit) in the file.
"""
from __future__ import annotations

import gzip
import json
import sys
from pathlib import Path

from elasticdelay import config
from elasticdelay.cells import get_cell
from elasticdelay.characterise import drivers_at, eq2_box, eq2_pin_caps
from elasticdelay.decks import Point
from elasticdelay.fit.eq2 import EQ2_POINTS, EQ2_SEED, operating_points
from elasticdelay.kit import get_kit
from elasticdelay.liberty.header import read_header
from elasticdelay.liberty.tables import TABLES
from elasticdelay.runner import SessionRunner, make_bench
from elasticdelay.unseen import draw_unseen

OUT = Path(__file__).resolve().parents[1] / "tests" / "cases" / "eq2_inv_x1_std.json.gz"


def main(run: str) -> int:
    kit = get_kit()
    header = read_header(kit.hd_liberty())
    runner = SessionRunner(kit)
    fam = config.family_of("std")
    cell = get_cell("INV_X1")
    arc = cell.arcs[0]
    box = eq2_box(fam)
    theta = operating_points(EQ2_POINTS, EQ2_SEED, box["v"], box["t"], box["slew"], box["load"])
    pts = [Point(float(v), float(t), float(s), float(l)) for v, t, s, l in theta]
    un = draw_unseen(v_levels=fam.fit_vdd, t_levels=fam.fit_temp, slews=fam.slew_index,
                     loads=fam.load_index, v_range=fam.v_range, t_range=fam.t_range,
                     sim_slews=fam.sim_slews, sim_loads=fam.sim_loads)
    drivers = drivers_at(runner, kit, header, sorted({(p.vdd, p.temp) for p in pts + un}), "std",
                         family=fam)
    bench = make_bench("comb_arc", cell, arc, "std", kit, header, runner.work, driver=drivers)
    res = runner.run(bench, pts)
    v_levels, t_levels = list(fam.fit_vdd), list(fam.fit_temp)
    cap_driver = drivers_at(runner, kit, header, [(v, t) for v in v_levels for t in t_levels],
                            "std", family=fam)
    caps, cap_theta, _states = eq2_pin_caps(runner, cell, arc.related_pin, "std", kit, header,
                                            v_levels, t_levels, cap_driver, fam)
    ures = runner.run(bench, un)
    doc = {"what": "std INV_X1 A->Y: eq. 2's operating points with their measured values, and "
                   "the main job's unseen points with direct ngspice values",
           "run": run, "box": box, "points": EQ2_POINTS, "seed": EQ2_SEED,
           "theta": theta.tolist(),
           "samples": {n: [r[n] for r in res] for n in TABLES},
           "cap_theta": cap_theta.tolist(),
           "caps": {n: [float(x) for x in v] for n, v in caps.items()},
           "unseen": [{"vdd": p.vdd, "temp": p.temp, "slew": p.slew, "load": p.load,
                       **{n: r[n] for n in TABLES}} for p, r in zip(un, ures)]}
    OUT.write_bytes(gzip.compress(json.dumps(doc).encode(), mtime=0))
    print(f"wrote {OUT}; ngspice sessions run: {runner.sessions_run}, points run: {runner.points_run}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1]))
