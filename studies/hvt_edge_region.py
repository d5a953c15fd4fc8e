"""The region of the hvt box where the shipped model misses (issue: "a region of the hvt
box that misses the bound"): hvt INV X1 fall_transition near 0.90-0.95 V, -30..-17.5 C,
a slow input into a small load.  Where does the error come from?

    ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=2 python studies/hvt_edge_region.py <model>

<model> is the main job's hvt INV X1 model file (models/INV_X1_hvt.model.json.gz).
Runs through the product's session runner (its decks, its driver waveform measured at
each point's own supply and temperature):

1. the review's point (slew 0.486 ns, load 0.90 fF) on a fine (V, T) grid over the
   lowest supply interval and the lowest temperature interval: direct ngspice against
   the model's Liberty value (the corner's tables, then the bilinear look-up) and
   against the model's value before the look-up (its (ln slew, ln load) spline at the
   point), so that the look-up's part of the error is apart;
2. the four simulated slew/load nodes around that point (slews 0.4286 and 0.8018 ns,
   loads 0.5 and 1.324 fF) on the same (V, T) grid: direct ngspice against the model's
   V/T interpolant at the node (no slew/load interpolation at all), so that the V/T
   interpolant's part is apart from the circuit's own shape.

Prints one table a part.
"""
from __future__ import annotations

import sys

from elasticdelay import config
from elasticdelay.calc.interp import bilinear
from elasticdelay.cells import get_cell
from elasticdelay.characterise import drivers_at
from elasticdelay.decks import Point
from elasticdelay.fit.axes import weight_matrix
from elasticdelay.fit.model_file import load_model
from elasticdelay.fit.vt_spline import _deg
from elasticdelay.kit import get_kit
from elasticdelay.liberty.header import read_header
from elasticdelay.runner import SessionRunner, make_bench

V = (0.90, 0.905, 0.91, 0.92, 0.935, 0.95)
T = (-30.0, -28.0, -25.0, -22.0, -17.5)
SLEW, LOAD = 0.486, 0.0009
NODES = ((0.428616, 0.0005), (0.428616, 0.001324), (0.801825, 0.0005), (0.801825, 0.001324))
TABLE = "fall_transition"


def main(model_path: str) -> int:
    kit = get_kit()
    header = read_header(kit.hd_liberty())
    runner = SessionRunner(kit)
    m = load_model(model_path)
    cell = get_cell("INV_X1")
    vts = [(v, t) for v in V for t in T]
    fam = config.family_of("hvt")
    driver = drivers_at(runner, kit, header, vts, "hvt", family=fam)
    bench = make_bench("comb_arc", cell, cell.arcs[0], "hvt", kit, header, runner.work,
                       driver=driver)
    pts = [Point(v, t, SLEW, LOAD) for v, t in vts]
    node_pts = [Point(v, t, s, l) for v, t in vts for s, l in NODES]
    sim = runner.run(bench, pts + node_pts)
    direct, direct_nodes = sim[:len(pts)], sim[len(pts):]

    print(f"1. {TABLE} at slew {SLEW} ns, load {LOAD * 1000:g} fF (ps): direct ngspice, the "
          "Liberty value (corner table + bilinear look-up) and the model before the look-up")
    print("   V      T      direct   Liberty  err      model-at-point  err")
    for (v, t), d in zip(vts, direct):
        tabs = m.tables(v, t)
        lib = bilinear(m.index_1, m.index_2, tabs[TABLE], SLEW, LOAD)
        # the model's own (ln slew, ln load) spline at the point: the corner's node table,
        # then the form's spline through the nodes, evaluated on a one-point index
        ws = weight_matrix(m.slews, [SLEW], "log", 0.0, _deg(m.slews))
        wl = weight_matrix(m.loads, [LOAD], "log", 0.0, _deg(m.loads))
        at = float((ws @ m.node_table(TABLE, v, t) @ wl.T)[0, 0])
        print(f"  {v:5.3f} {t:6.1f}  {d[TABLE] * 1e3:7.2f}  {lib * 1e3:7.2f}  "
              f"{lib / d[TABLE] - 1:+7.2%}  {at * 1e3:7.2f}  {at / d[TABLE] - 1:+7.2%}")

    print(f"\n2. {TABLE} at the simulated nodes (ps): direct ngspice against the model's V/T "
          "interpolant at the node (no slew/load interpolation)")
    print("   V      T      slew     load(fF)  direct   model    err")
    k = 0
    worst = 0.0
    for v, t in vts:
        nt = m.node_table(TABLE, v, t)
        for s, l in NODES:
            i, j = m.slews.index(s), m.loads.index(l)
            d = direct_nodes[k][TABLE]
            e = nt[i, j] / d - 1
            worst = max(worst, abs(e))
            print(f"  {v:5.3f} {t:6.1f}  {s:7.4f}  {l * 1e3:7.3f}  {d * 1e3:7.2f}  "
                  f"{nt[i, j] * 1e3:7.2f}  {e:+7.2%}")
            k += 1
    print(f"\nworst |error| of the V/T interpolant at the nodes: {worst:.2%}")
    print(f"ngspice sessions run: {runner.sessions_run}, points run: {runner.points_run}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1]))
