"""The time step's handful: two points of each cell kind, run on the product's decks
(tests/test_time_step.py).  A module the test imports, and a script it runs on a
patched copy of the package (PYTHONPATH=<copy>/src):

    python tests/step_handful.py first OUT.json [--finer K]

`first`: every point's deck run once, at its first knobs (no retry), and read as the
product reads it except for the count of time points inside each output edge, which
is reported beside the values instead of judged (config.MIN_POINTS_PER_EDGE set to 0
for the reading): the values a deck's step gives by itself.  `product`: through the
product's runner, retries and cache included.  --finer K: every step K times finer
(the largest step, decks.values.STEPS_PER_EST and DRIVER_STEPS_PER_EST x K; ngspice's truncation-error
tolerance, config.TRTOL / K; and the points an output edge must hold,
config.MIN_POINTS_PER_EDGE x K, which the product's reading enforces).

The points: the first two of studies/time_step.py's 96 of each family (its seed
20261220, drawn over the family's box), on each cell kind's first arc-state, the 1.8 V
kinds in std, the g5v0d10v5 inverter in its own flavour.
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

SEED = 20261220
KINDS = (("INV_X1", "std"), ("INV_X4", "std"), ("NAND2_X1", "std"), ("NOR2_X1", "std"),
         ("AOI21_X1", "std"), ("MUX2_X1", "std"), ("INV_X1_5V0", "g5v0d10v5"))
N = 2


def points(fam, n: int = N):
    """The first n of studies/time_step.py's points of a family (same seed, same draw)."""
    from elasticdelay.unseen import draw_box
    return draw_box(fam, n, SEED)


def finer(k: float) -> None:
    """Every step k times finer, in this process (see the module's docstring)."""
    import elasticdelay.decks.values as dv
    from elasticdelay import config
    dv.STEPS_PER_EST *= k
    dv.DRIVER_STEPS_PER_EST *= k
    config.TRTOL /= k
    config.MIN_POINTS_PER_EDGE = int(config.MIN_POINTS_PER_EDGE * k)


def _benches(runner, work: Path):
    from elasticdelay import config
    from elasticdelay.cells import get_cell
    from elasticdelay.characterise import drivers_at
    from elasticdelay.kit import get_kit
    from elasticdelay.liberty.header import read_header
    from elasticdelay.runner import make_bench
    kit = get_kit()
    h = read_header(kit.hd_liberty())
    out = []
    for cn, fl in KINDS:
        fam = config.family_of(fl)
        pts = points(fam)
        drv = drivers_at(runner, kit, h, [(p.vdd, p.temp) for p in pts], fl, fam)
        cell = get_cell(cn)
        out.append((f"{cn}/{fl} {cell.arcs[0].label}",
                    make_bench("comb_arc", cell, cell.arcs[0], fl, kit, h, work, driver=drv), pts))
    return out


def run_product(work: Path, jobs: int) -> dict:
    """{arc label: [values of each point]} through the product's runner."""
    from elasticdelay.kit import get_kit
    from elasticdelay.runner import SessionRunner
    r = SessionRunner(get_kit(), work=work, jobs=jobs)
    return {label: r.run(b, pts) for label, b, pts in _benches(r, work)}


def run_first(work: Path, jobs: int) -> dict:
    """{arc label: [{"values": ..., "counts": (n_first, n_second)} of each point]}: each
    deck run once at its first knobs (module docstring)."""
    from elasticdelay import config
    from elasticdelay.decks import Knobs, render_point, render_session
    from elasticdelay.kit import get_kit, require_tool
    from elasticdelay.runner import SessionRunner, judge_point, parse_blocks
    from elasticdelay.runner.session import SPICEINIT
    r = SessionRunner(get_kit(), work=work, jobs=jobs)
    benches = _benches(r, work)
    exe = require_tool("ngspice")

    class Job:
        def __init__(self, p, meta):
            self.point, self.meta, self.knobs, self.tries = p, meta, Knobs(), 0

    def one(k):
        label, b, pts = benches[k]
        rendered = [render_point(b, p, i) for i, p in enumerate(pts)]
        folder = work / "first" / f"b{k}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "s.spice").write_text(render_session(rendered[0][0], [x[1] for x in rendered], b.kind))
        proc = subprocess.run([exe, "-b", "s.spice"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
        blocks = parse_blocks(proc.stdout)
        res = []
        keep = config.MIN_POINTS_PER_EDGE
        for i, p in enumerate(pts):
            config.MIN_POINTS_PER_EDGE = 0          # the counts are reported, not judged
            try:
                verdict, got = judge_point(b, Job(p, rendered[i][2]), blocks.get(i))
            finally:
                config.MIN_POINTS_PER_EDGE = keep
            if verdict != "ok":
                raise RuntimeError(f"{label} at {p.label()}: {verdict} {got}")
            v = blocks[i]["values"]
            res.append({"values": got, "counts": (v["n_first"], v["n_second"]),
                        "tmax": rendered[i][2]["tmax"]})
        return label, res

    with ThreadPoolExecutor(jobs) as ex:
        return dict(ex.map(one, range(len(benches))))


def allowed(y: float) -> float:
    """The specification's unseen-point bound at a value (ns): max(5%, 2 ps)."""
    from elasticdelay import config
    return max(config.UNSEEN_REL * abs(y), config.UNSEEN_ABS_NS)


def misses(got: dict, ref: dict, share: float) -> list[str]:
    """Each value of `got` further from `ref`'s than `share` of the bound, named by arc,
    point and table: [] when every value is within."""
    out = []
    for label, pts in ref.items():
        for i, rv in enumerate(pts):
            gv = got[label][i]
            gv = gv.get("values", gv)
            rv = rv.get("values", rv)
            for n, y in rv.items():
                e = abs(gv[n] - y) / allowed(y)
                if e > share:
                    out.append(f"{label} point {i} {n}: {gv[n]:.6g} against {y:.6g} "
                               f"({e:.3f} of the bound)")
    return out


if __name__ == "__main__":
    mode, out = sys.argv[1], Path(sys.argv[2])
    if "--finer" in sys.argv:
        finer(float(sys.argv[sys.argv.index("--finer") + 1]))
    from elasticdelay import config
    work = config.work_root()
    import elasticdelay
    res = (run_first if mode == "first" else run_product)(work, config.jobs())
    out.write_text(json.dumps({"source": elasticdelay.__file__, "runs": res}))
