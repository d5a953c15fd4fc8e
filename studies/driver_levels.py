"""How many levels must the driver edge be sampled at?  (docs/model.md, "Input waveform":
the levels.)

    ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=3 python studies/driver_levels.py [<json>]

A bench applies the measured driver edge (decks.DriverShape) as straight segments between
the levels it was sampled at.  A gate driven by a slow edge switches while the edge
crosses a narrow band around its switching point, so its output edge follows the slope
of the segment it falls in; as the supply moves the switching point along the edge, the
slope it sees jumps at each level.  This study runs one arc-state where that shows most
(lvt NAND2 X1 B->Y [A=1], slew 1.5 ns, load 0.5 fF, 32.5 C: the worst of the shipped
form on the held-out set HV with 17 levels, studies/local_quadratic.py) at every
0.025 V from 1.0 to 1.8 V, with three inputs of the same 20-80% time:

  41 levels  the driver edge measured at the product's decks.DRIVER_LEVELS;
  17 levels  the same measurement at its 17 levels of until 2026-12-19 (0.01, 0.02, 0.05,
             0.1, 0.15, 0.2, 0.3, ..., 0.8, 0.85, 0.9, 0.95, 0.98, 0.99; each of them is one
             of the 41, so this is the same edge with the others left out);
  ramp       a linear ramp.

Prints each table along the supply and, for each input, how far its fall_transition is
from smooth (the count of turns, and the largest distance from a least-squares cubic in
the supply, as a fraction of the value), and with <json> writes them.  Nothing here is the product's.
"""
from __future__ import annotations

import json
import sys

import numpy as np

from elasticdelay import config
from elasticdelay.cells import get_cell
from elasticdelay.characterise import drivers_at
from elasticdelay.decks import DRIVER_LEVELS, DriverShape, Point, vt_key
from elasticdelay.kit import get_kit
from elasticdelay.liberty.header import read_header
from elasticdelay.runner import SessionRunner, make_bench

FLAVOUR, CELL, ARC = "lvt", "NAND2_X1", "B->Y [A=1]"
TEMP, SLEW, LOAD = 32.5, 1.5, 0.0005
SUPPLIES = tuple(np.round(np.arange(1.0, 1.8001, 0.025), 3))
OLD_LEVELS = (0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9,
              0.95, 0.98, 0.99)


def subset(shape: DriverShape, levels) -> DriverShape:
    idx = [list(shape.levels).index(lv) for lv in levels]
    return DriverShape(tuple(levels), tuple(shape.rise[i] for i in idx),
                       tuple(shape.fall[i] for i in idx), shape.source + ", 17 of its levels")


def smoothness(v, y) -> dict:
    """How far a table along the supply is from smooth: the count of turns (sign
    changes of its step from one supply to the next) and the largest distance from a
    least-squares cubic in the supply, as a fraction of the value."""
    v, y = np.asarray(v, float), np.asarray(y, float)
    d = np.sign(np.diff(y))
    d = d[d != 0]
    fit = np.polyval(np.polyfit(v, y, 3), v)
    return {"turns": int(np.sum(d[1:] != d[:-1])),
            "off_cubic": float(np.max(np.abs(y - fit) / np.abs(y)))}


def main(json_out: str | None = None) -> int:
    assert set(OLD_LEVELS) <= set(DRIVER_LEVELS)
    kit = get_kit()
    header = read_header(kit.hd_liberty())
    runner = SessionRunner(kit)
    fam = config.family_of(FLAVOUR)
    cell = get_cell(CELL)
    arc = next(a for a in cell.arcs if a.label == ARC)
    vts = [(float(v), TEMP) for v in SUPPLIES]
    measured = drivers_at(runner, kit, header, vts, FLAVOUR, family=fam)
    ramp_tau = tuple((lv - 0.2) / 0.6 for lv in DRIVER_LEVELS)
    inputs = {
        "41 levels": measured,
        "17 levels": {vt_key(*vt): subset(measured[vt_key(*vt)], OLD_LEVELS) for vt in vts},
        "ramp": {vt_key(*vt): DriverShape(DRIVER_LEVELS, ramp_tau, ramp_tau, "linear ramp")
                 for vt in vts},
    }
    pts = [Point(float(v), TEMP, SLEW, LOAD) for v in SUPPLIES]
    res = {}
    for name, drv in inputs.items():
        bench = make_bench("comb_arc", cell, arc, FLAVOUR, kit, header, runner.work, driver=drv)
        res[name] = runner.run(bench, pts)
    out = {"flavour": FLAVOUR, "cell": CELL, "arc": ARC, "temp": TEMP, "slew": SLEW,
           "load": LOAD, "supplies": [float(v) for v in SUPPLIES], "tables": {}, "turn": {}}
    for tab in ("fall_transition", "cell_fall"):
        print(f"{tab} (ns) at {TEMP} C, slew {SLEW} ns, load {LOAD} pF")
        print("  V      " + "  ".join(f"{n:>10s}" for n in inputs))
        for i, v in enumerate(SUPPLIES):
            print(f"  {v:.3f}  " + "  ".join(f"{res[n][i][tab]:10.4f}" for n in inputs))
        out["tables"][tab] = {n: [float(r[tab]) for r in res[n]] for n in inputs}
    for n in inputs:
        out["turn"][n] = smoothness(SUPPLIES, out["tables"]["fall_transition"][n])
        print(f"fall_transition, {n}: {out['turn'][n]['turns']} turns, "
              f"{out['turn'][n]['off_cubic']:.4f} at most off a cubic in the supply")
    print(f"ngspice sessions run: {runner.sessions_run}, points run: {runner.points_run}")
    if json_out:
        with open(json_out, "w") as f:
            json.dump(out, f, indent=1)
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 2:
        sys.exit(__doc__)
    sys.exit(main(*sys.argv[1:]))
