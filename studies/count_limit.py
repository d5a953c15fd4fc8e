"""The count limit of every deck (config.COUNT_FACTOR, COUNT_MIN; decks.count_limit):
how many time points the slowest points of each flavour take, against the count at
their largest step (tstop / tmax).

    ELASTICDELAY_WORK=/tmp/countlimit ELASTICDELAY_JOBS=6 python studies/count_limit.py

Runs, through the product's session runner (its decks, its retries), every slew and
load node of the shipped sample at the corners where the edges are slowest and
fastest: each 1.8 V flavour at 0.90 V, -30 C and at 1.80 V, 120 C (INV X1 and MUX2 X1,
whose every arc-state is run: its inner stages make its window the longest), and the
g5v0d10v5 inverter at 2.5 V, -30 C and 5.0 V, 120 C; with each flavour's driver and
pin-capacitance points there.  For each kind of deck it prints the largest count of
time points a point took (npts), the largest ratio npts / (tstop / tmax) (the count the
limit is a multiple of) and the points the retries re-ran.  A point that reaches the
limit fails, naming itself.
"""
from __future__ import annotations

import collections
import sys

from elasticdelay import config
from elasticdelay.cells import get_cell
from elasticdelay.characterise import drivers_at, sample_points
from elasticdelay.kit import get_kit
from elasticdelay.liberty.header import read_header
from elasticdelay.runner import SessionRunner, make_bench
from elasticdelay.runner.reading import judge_point

CASES = {  # flavour -> (cells, corners)
    "std": (("INV_X1", "MUX2_X1"), ((0.90, -30.0), (1.80, 120.0))),
    "lvt": (("INV_X1", "MUX2_X1"), ((0.90, -30.0), (1.80, 120.0))),
    "hvt": (("INV_X1", "MUX2_X1"), ((0.90, -30.0), (1.80, 120.0))),
    "g5v0d10v5": (("INV_X1_5V0",), ((2.5, -30.0), (5.0, 120.0))),
}


class CountingRunner(SessionRunner):
    """The product's runner, recording each judged point's count of time points."""

    def __init__(self, *a, **k):
        super().__init__(*a, **k)
        self.seen = []

    def _judge(self, bench, job, res):
        verdict, got = judge_point(bench, job, res)
        vals = (res or {}).get("values", {})
        m = job.meta
        self.seen.append(dict(kind=bench.kind, label=bench.label, point=job.point.label(),
                              tries=job.tries, verdict=verdict, npts=vals.get("npts"),
                              steps=m["tstop"] / m["tmax"], limit=m["count_limit"]))
        return verdict, got


def main() -> int:
    kit = get_kit()
    header = read_header(kit.hd_liberty())
    runner = CountingRunner(kit)
    for flavour, (cells, corners) in CASES.items():
        fam = config.family_of(flavour)
        drv = drivers_at(runner, kit, header, corners, flavour)
        for name in cells:
            cell = get_cell(name)
            for arc in cell.arcs:
                for v, t in corners:
                    b = make_bench("comb_arc", cell, arc, flavour, kit, header, runner.work, driver=drv)
                    runner.run(b, sample_points([v], [t], fam.sim_slews, fam.sim_loads))
                    c = make_bench("pin_cap", cell, arc, flavour, kit, header, runner.work, driver=drv)
                    runner.run(c, sample_points([v], [t], [fam.pin_cap_slew], [fam.pin_cap_load]))
    by = collections.defaultdict(list)
    for r in runner.seen:
        by[(r["kind"], r["label"].split()[0].split("/")[1])].append(r)
    print(f"{'kind':9s} {'flavour':10s} {'points':>6s} {'retried':>7s} {'max npts':>9s} "
          f"{'max npts/(tstop/tmax)':>22s} {'at':s}")
    for (kind, flavour), rs in sorted(by.items()):
        worst = max(rs, key=lambda r: r["npts"] / r["steps"])
        most = max(rs, key=lambda r: r["npts"])
        print(f"{kind:9s} {flavour:10s} {len(rs):6d} {sum(r['tries'] > 0 for r in rs):7d} "
              f"{int(most['npts']):9d} {worst['npts'] / worst['steps']:22.3f} "
              f"{worst['label']} {worst['point']} (tries {worst['tries']}); most points: "
              f"{most['label']} {most['point']} ({int(most['npts'])} of limit {most['limit']})")
    allr = max(runner.seen, key=lambda r: r["npts"] / r["steps"])
    print(f"largest ratio over every point: {allr['npts'] / allr['steps']:.3f} "
          f"({allr['label']} {allr['point']}); config.COUNT_FACTOR = {config.COUNT_FACTOR}, "
          f"COUNT_MIN = {config.COUNT_MIN}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
