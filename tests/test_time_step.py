"""The time step that follows the edges, in CI (docs/model.md, "Time step").

A handful of points (tests/step_handful.py: two of each cell kind) is run on the
product's decks and again with every step five times finer; each table value must
agree within 0.1 of the specification's unseen-point bound.  A patched copy of the
package with every step ten times coarser (a deliberate test bug, planted by this
test in a copy, never in the product) must miss on its arc when its decks' values
are read as they come; through the product's runner the reading's count of time
points inside each output edge asks for a finer step, and the values come back within
0.1 of the bound.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys

import pytest

import step_handful as sh
from conftest import REPO

pytestmark = pytest.mark.ngspice

SHARE = 0.1          # the limit: 0.1 of the specification's bound


@pytest.fixture(scope="module")
def runs(ci_work):
    """The handful on the product's decks (through its runner, and each deck's first
    try alone) and with every step five times finer (through the runner)."""
    from elasticdelay import config
    jobs = config.jobs()
    out = {"product": sh.run_product(ci_work, jobs), "first": sh.run_first(ci_work, jobs)}
    import elasticdelay.decks.values as dv
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(dv, "STEPS_PER_EST", dv.STEPS_PER_EST)
        mp.setattr(config, "TRTOL", config.TRTOL)
        mp.setattr(config, "MIN_POINTS_PER_EDGE", config.MIN_POINTS_PER_EDGE)
        sh.finer(5.0)
        assert config.MIN_POINTS_PER_EDGE == 100
        out["fine"] = sh.run_product(ci_work, jobs)
    return out


def test_the_handful_covers_every_cell_kind(runs):
    kinds = {label.split("/")[0] for label in runs["fine"]}
    assert kinds == {"INV_X1", "INV_X4", "NAND2_X1", "NOR2_X1", "AOI21_X1", "MUX2_X1", "INV_X1_5V0"}
    assert all(len(v) == sh.N for v in runs["fine"].values())


def test_the_step_agrees_with_a_five_times_finer_one(runs):
    assert sh.misses(runs["product"], runs["fine"], SHARE) == []
    # each deck's first try too: the values the planted fault is judged on below
    assert sh.misses(runs["first"], runs["fine"], SHARE) == []


def test_the_comparison_finds_one_value_past_its_share():
    """misses() on made-up values: one value just past 0.1 of the bound on one arc
    among equal ones, on each side, is named; one just within is not."""
    ref = {"A/std x": [{"cell_rise": 1.0, "cell_fall": 0.01}], "B/std y": [{"cell_rise": 0.5}]}
    # cell_rise 1.0: bound 0.05, share 0.005; cell_fall 0.01: bound 2 ps, share 0.0002
    for n, y, d in (("cell_rise", 1.0, 0.00501), ("cell_fall", 0.01, 0.000201)):
        for sign in (1, -1):
            got = json.loads(json.dumps(ref))
            got["A/std x"][0][n] = y + sign * d
            m = sh.misses(got, ref, SHARE)
            assert len(m) == 1 and m[0].startswith(f"A/std x point 0 {n}"), m
            got["A/std x"][0][n] = y + sign * d * 0.98
            assert sh.misses(got, ref, SHARE) == []


COARSE = """# DELIBERATE TEST BUG, planted by tests/test_time_step.py in a copy of the package:
# every step ten times coarser (the largest step ten times larger, and ngspice's
# truncation-error tolerance a thousand times larger, whose steps inside an edge go
# as its cube root).  This copy is not the product.
"""


def _planted(tmp_path):
    copy = tmp_path / "src"
    shutil.copytree(REPO / "src", copy)
    p = copy / "elasticdelay" / "decks" / "values.py"
    text = p.read_text()
    old_step = "    tmax = est / STEPS_PER_EST / knobs.step_scale\n    if bench.kind"
    old_tol = "    return config.TRTOL\n"
    assert text.count(old_step) == 1 and text.count(old_tol) == 1
    text = text.replace(old_step, "    tmax = 10.0 * est / STEPS_PER_EST / knobs.step_scale\n    if bench.kind")
    text = text.replace(old_tol, "    return 1000.0 * config.TRTOL\n")
    p.write_text(COARSE + text)
    return copy


def _run_copy(copy, mode, out, work):
    env = dict(os.environ, PYTHONPATH=str(copy), ELASTICDELAY_WORK=str(work))
    proc = subprocess.run([sys.executable, str(REPO / "tests" / "step_handful.py"), mode, str(out)],
                          env=env, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr[-3000:]
    got = json.loads(out.read_text())
    assert got["source"].startswith(str(copy)), got["source"]   # the copy ran, not the product
    return got["runs"]


def test_a_step_ten_times_coarser_misses_on_its_arc(runs, tmp_path, ci_work):
    copy = _planted(tmp_path)
    work = tmp_path / "work"
    work.mkdir()
    (work / "cache").symlink_to(ci_work / "cache", target_is_directory=True)
    first = _run_copy(copy, "first", tmp_path / "first.json", work)
    m = sh.misses(first, runs["fine"], SHARE)
    assert m, "the coarse step's values all within 0.1 of the bound"
    # named by its arc: the cell, flavour and arc-state of a value that missed
    assert any(x.startswith(label + " point") for x in m for label in runs["fine"]), m
    # the product's reading finds it: edges with too few time points, run again finer,
    # and the values come back within the share
    from elasticdelay import config
    counts = [min(p["counts"]) for pts in first.values() for p in pts]
    assert min(counts) < config.MIN_POINTS_PER_EDGE
    healed = _run_copy(copy, "product", tmp_path / "product.json", work)
    assert sh.misses(healed, runs["fine"], SHARE) == []
