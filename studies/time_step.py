"""The time step that follows the edges: the product's decks against a step five times
finer, on 96 points of every cell kind in every flavour (docs/model.md, "Time step").

    python studies/time_step.py run  --mode new  --out F.json    # the decks as they are
    python studies/time_step.py run  --mode fine --out F.json    # a step five times finer
    python studies/time_step.py table NEW.json FINE.json [BEFORE.json]

"fine" is the same decks with a step five times finer: the largest step five times
smaller (decks.values.STEPS_PER_EST and, for the driver bench, DRIVER_STEPS_PER_EST
x 5), ngspice's truncation-error tolerance five
times smaller (config.TRTOL / 5) and every output edge holding five times the time
points (config.MIN_POINTS_PER_EDGE x 5, which the reading's retries enforce), the
driver waveforms measured afresh with it too.  (A tolerance 125 times smaller, 2.4e-5,
was tried first: five lvt points crept to the count limit and others moved by up to
0.8% from every other setting.)  `run` also works on a
checkout of an earlier commit (PYTHONPATH=<checkout>/src), where --mode new gives that
commit's decks: the "before" figures (time steps and analysis time per point).

Points: for each cell kind and flavour, 96 operating points drawn with numpy's
default_rng(SEED) over its family's box (supply and temperature range, the simulated
slew and load range, log-uniform), the k-th point on the cell's arc-state k mod n;
and PIN_CAP_POINTS of them at the family's pin-capacitance slew and load on the pin_cap
deck.  Each point runs through the product's decks and reading (decks.render_point,
runner.reading.judge_point, retries included), in sessions of at most SESSION points
over `--jobs` workers; every point block ends with `rusage trantime`, whose cumulative
figure, differenced point by point, is ngspice's own analysis time of the point.
Nothing here is a gate: the CI test is tests/test_time_step.py.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from elasticdelay import config
from elasticdelay.cells import get_cell
from elasticdelay.characterise import drivers_at
from elasticdelay.decks import Knobs, Point, render_point, render_session
from elasticdelay.kit import get_kit
from elasticdelay.liberty.header import read_header
from elasticdelay.runner import SessionRunner, make_bench
from elasticdelay.runner.errors import SimulationError
from elasticdelay.runner.reading import judge_point, parse_blocks

SEED = 20261220
N_POINTS = 96
PIN_CAP_POINTS = 16
SESSION = 12
KINDS = {"std": ("INV_X1", "INV_X4", "NAND2_X1", "NOR2_X1", "AOI21_X1", "MUX2_X1"),
         "lvt": ("INV_X1", "INV_X4", "NAND2_X1", "NOR2_X1", "AOI21_X1", "MUX2_X1"),
         "hvt": ("INV_X1", "INV_X4", "NAND2_X1", "NOR2_X1", "AOI21_X1", "MUX2_X1"),
         "g5v0d10v5": ("INV_X1_5V0",)}
TIME = re.compile(r"Transient analysis time = ([0-9.eE+-]+)")


def points(fam, seed: int, n: int) -> list[Point]:
    from elasticdelay.unseen import draw_box
    return draw_box(fam, n, seed)


class _Job:
    def __init__(self, key, bench, point, knobs, tries):
        self.key, self.bench, self.point, self.knobs, self.tries = key, bench, point, knobs, tries
        _h, self.block0, self.meta = render_point(bench, point, 0, knobs)


def _session(folder: Path, jobs: list) -> list:
    """Run one session of points (one bench); [(job, raw block, analysis time)]."""
    b = jobs[0].bench
    heads, blocks = [], []
    for i, j in enumerate(jobs):
        hd, bl, _m = render_point(b, j.point, i, j.knobs)
        heads.append(hd)
        blocks.append(bl.replace(f"echo @@end {i}", f"rusage trantime\necho @@end {i}"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = folder / "s.spice"
    deck.write_text(render_session(heads[0], blocks, b.kind))
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                         text=True, env=dict(os.environ, OMP_NUM_THREADS="1")).stdout
    raw = parse_blocks(out)
    # the cumulative analysis time printed after each point, differenced
    times, last = {}, 0.0
    for i, chunk in enumerate(out.split("@@point ")[1:]):
        m = TIME.findall(chunk)
        if m:
            times[i], last = float(m[-1]) - last, float(m[-1])
    return [(j, raw.get(i), times.get(i)) for i, j in enumerate(jobs)]


def run(mode: str, out: Path, jobs: int, work: Path, only: list[str] | None) -> None:
    import elasticdelay.decks.values as dv
    if mode == "fine":
        dv.STEPS_PER_EST *= 5.0
        if hasattr(dv, "DRIVER_STEPS_PER_EST"):
            dv.DRIVER_STEPS_PER_EST *= 5.0
        if hasattr(config, "TRTOL"):
            config.TRTOL /= 5.0
            config.MIN_POINTS_PER_EDGE *= 5
    kit = get_kit()
    h = read_header(kit.hd_liberty())
    r = SessionRunner(kit, work=work, jobs=jobs)
    pending = []
    for fl, kinds in KINDS.items():
        if only and fl not in only:
            continue
        fam = config.family_of(fl)
        pts = points(fam, SEED, N_POINTS)
        drv = drivers_at(r, kit, h, sorted({(p.vdd, p.temp) for p in pts}), fl, fam)
        for cn in kinds:
            cell = get_cell(cn)
            benches = {(kind, arc.label if hasattr(arc, "label") else arc.name):
                       make_bench(kind, cell, arc, fl, kit, h, work, driver=drv)
                       for kind in ("comb_arc", "pin_cap") for arc in cell.arcs}
            bench = lambda kind, arc: benches[(kind, getattr(arc, "label", arc.name))]
            for k, p in enumerate(pts):
                arc = cell.arcs[k % len(cell.arcs)]
                b = bench("comb_arc", arc)
                pending.append(_Job((fl, cn, "comb_arc", k), b, p, Knobs(), 0))
            for k, p in enumerate(pts[:PIN_CAP_POINTS]):
                arc = cell.arcs[k % len(cell.arcs)]
                b = bench("pin_cap", arc)
                pending.append(_Job((fl, cn, "pin_cap", k), b, Point(p.vdd, p.temp, fam.pin_cap_slew,
                                                                    fam.pin_cap_load), Knobs(), 0))
    results: dict = {}
    rnd = 0
    while pending:
        # sessions of one bench, at most SESSION points, the longest decks first
        by_bench: dict = {}
        for j in pending:
            by_bench.setdefault(id(j.bench), []).append(j)
        sessions = [g[i:i + SESSION] for g in by_bench.values() for i in range(0, len(g), SESSION)]
        sessions.sort(key=lambda s: -sum(j.meta["tstop"] / j.meta["tmax"] for j in s))
        print(f"round {rnd}: {len(pending)} points in {len(sessions)} sessions", flush=True)
        with ThreadPoolExecutor(jobs) as ex:
            done = list(ex.map(lambda a: _session(work / "study" / f"r{rnd}_{a[0]}", a[1]),
                               enumerate(sessions)))
        pending = []
        for sess in done:
            for j, raw, t in sess:
                rec = results.setdefault("|".join(map(str, j.key)), {"tries": []})
                vals = (raw or {}).get("values", {})
                rec["tries"].append({k: vals.get(k) for k in ("npts", "n_first", "n_second")}
                                    | {"trantime": t, "step_scale": j.knobs.step_scale,
                                       "expected": j.meta.get("expected_steps"),
                                       "count_limit": j.meta.get("count_limit")})
                try:
                    verdict, got = judge_point(j.bench, j, raw)
                except SimulationError as e:
                    rec["error"] = str(e)
                    continue
                if verdict == "ok":
                    rec["values"] = got
                    rec["point"] = j.point.__dict__
                    rec["arc"] = getattr(j.bench.arc, "label", j.bench.arc.name)
                else:
                    pending.append(_Job(j.key, j.bench, j.point, got, j.tries + 1))
        rnd += 1
    out.write_text(json.dumps({"mode": mode, "seed": SEED, "points": N_POINTS,
                               "pin_cap_points": PIN_CAP_POINTS, "results": results}, indent=0))
    print(f"wrote {out}: {len(results)} points")


def allowed(name: str, y: float) -> float:
    if name.endswith("capacitance"):
        return config.UNSEEN_REL * abs(y)
    return max(config.UNSEEN_REL * abs(y), config.UNSEEN_ABS_NS)


def table(new: Path, fine: Path, before: Path | None) -> None:
    a = json.loads(new.read_text())["results"]
    b = json.loads(fine.read_text())["results"]
    c = json.loads(before.read_text())["results"] if before else {}
    rows: dict = {}
    for key, ra in a.items():
        fl, cn, deck, _k = key.split("|")
        row = rows.setdefault((cn, fl), {"worst": (0.0, ""), "n": 0, "fail": [],
                                         "npts": [], "t": [], "npts0": [], "t0": [],
                                         "retried": 0, "fewest": []})
        rb = b.get(key, {})
        if "values" not in ra or "values" not in rb:
            row["fail"].append(f"{key}: {ra.get('error') or rb.get('error') or 'no values'}")
            continue
        for n, y0 in rb["values"].items():
            e = abs(ra["values"][n] - y0) / allowed(n, y0)
            row["n"] += 1
            if e > row["worst"][0]:
                row["worst"] = (e, f"{ra['arc']} {n} at {ra['point']}: {ra['values'][n]:.6g} vs {y0:.6g}")
        if deck == "comb_arc":
            row["npts"] += [t["npts"] for t in ra["tries"]]
            row["t"] += [t["trantime"] for t in ra["tries"] if t["trantime"] is not None]
            row["retried"] += len(ra["tries"]) > 1
            first = ra["tries"][0]
            if first.get("n_first") is not None:
                row["fewest"].append(min(first["n_first"], first["n_second"]))
            rc = c.get(key)
            if rc:
                row["npts0"] += [t["npts"] for t in rc["tries"]]
                row["t0"] += [t["trantime"] for t in rc["tries"] if t["trantime"] is not None]
    print("| cell | flavour | values compared | worst difference / bound | where | comb_arc points retried |"
          " fewest points in an edge (first try) | time steps a point: before / after |"
          " analysis ms a point: before / after |")
    print("|---|---|---|---|---|---|---|---|---|")
    for (cn, fl), r in rows.items():
        ms = lambda x: f"{1000 * np.mean(x):.1f}" if x else "-"
        st = lambda x: f"{np.mean(x):.0f}" if x else "-"
        print(f"| {cn} | {fl} | {r['n']} | {r['worst'][0]:.3f} | {r['worst'][1]} | {r['retried']} | "
              f"{min(r['fewest']) if r['fewest'] else '-'} | {st(r['npts0'])} / {st(r['npts'])} | "
              f"{ms(r['t0'])} / {ms(r['t'])} |")
        for f in r["fail"]:
            print(f"  FAILED {f}")
    worst = max(r["worst"][0] for r in rows.values())
    print(f"\nworst over every cell kind and flavour: {worst:.3f} of the bound (limit 0.1)")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("run")
    p.add_argument("--mode", choices=("new", "fine"), required=True)
    p.add_argument("--out", type=Path, required=True)
    p.add_argument("--jobs", type=int, default=config.jobs())
    p.add_argument("--flavours", nargs="*")
    p = sub.add_parser("table")
    p.add_argument("files", type=Path, nargs="+")
    a = ap.parse_args(argv)
    if a.cmd == "run":
        run(a.mode, a.out, a.jobs, config.work_root(), a.flavours)
    else:
        table(*a.files[:2], a.files[2] if len(a.files) > 2 else None)
    return 0


if __name__ == "__main__":
    sys.exit(main())
