"""Repairs found at review (issue "Cost", item 5); no ngspice.

* The main job's CPU figure per step: every child a step runs, and each descendant
  a child waits for, is in the step's cpu_s (run_main with steps put in by the test,
  whose children are python busy loops of known counts of iterations; the figures
  compared are the children's own rusage, no clock limit).
* The report names a file inside the repository by its repository path.
* judge_point refuses a point whose block is not complete, even one holding values.
* The Liberty check refuses an index with two equal successive values.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import pytest

from elasticdelay import config
from elasticdelay.config import Corner
from elasticdelay.decks import Knobs
from elasticdelay.gates import Verdict
from elasticdelay.liberty.check import check_liberty
from elasticdelay.main_job import REPO, STEPS, run_main
from elasticdelay.report import shown_path
from elasticdelay.runner import SimulationError, parse_blocks
from elasticdelay.runner.reading import judge_point
from elasticdelay.tools import run_tool

#: the repository of these tests (its samples and committed report); the package's own
#: idea of it is main_job.REPO, which shown_path uses
HERE = Path(__file__).resolve().parents[1]
CASES = HERE / "tests" / "cases"
BUSY = CASES / "busy_child.py"
CORNER = Corner(*config.DEFAULT_CORNER)
RUNNER = SimpleNamespace(jobs=1, work=None, sessions_run=0, points_run=0)
#: iterations of each child's loop (a count; each child's CPU is read from its rusage)
N = 3_000_000
#: the recorded figures are rounded to 0.1 s
ROUND = 0.05 + 1e-9


def _cpu(ru) -> float:
    return ru.ru_utime + ru.ru_stime


def _reported(stdout: str) -> dict:
    return json.loads(stdout.strip().splitlines()[-1])


def _base_actions(extra: dict) -> dict:
    """Every step passes; characterise and liberty give the later steps what they need;
    `extra` maps a step to a function(state) run before its verdict."""
    def make(name):
        def act(state, plan):
            if name == "characterise":
                state.models = {"std": {"INV_X1": ["model"]}}
            elif name == "liberty":
                state.libs = {"std": {c.name: state.out / f"{c.name}.lib"
                                      for c in plan.lib_corners("std")}}
            if name in extra:
                extra[name](state)
            state.verdicts.append(Verdict(f"{name} gate", True, [], name))
        return act
    return {s: make(s) for s in STEPS}


# ------------------------------------------------------------------ CPU per step
def test_step_cpu_counts_every_child_of_the_step(tmp_path):
    seen: dict = {}

    def one_child_run(state):
        # as spicelib runs ngspice (chain, ring, reference decks): subprocess.run
        p = subprocess.run([sys.executable, str(BUSY), str(N)], capture_output=True,
                           text=True, check=True)
        seen["chain"] = [_reported(p.stdout)["self"]]

    def two_children_in_threads(state):
        # as SessionRunner runs ngspice: subprocess.run in worker threads, two at once
        def one(_k):
            p = subprocess.run([sys.executable, str(BUSY), str(N)], capture_output=True,
                               text=True, check=True)
            return _reported(p.stdout)["self"]
        with ThreadPoolExecutor(max_workers=2) as ex:
            seen["ring"] = list(ex.map(one, range(2)))

    def child_with_grandchild(state):
        # as sta and yosys run (tools.run_tool); yosys runs yosys-abc and waits for it
        r = run_tool([sys.executable, str(BUSY), str(N), str(N)], cwd=tmp_path)
        assert r.returncode == 0, r.stdout
        d = _reported(r.stdout)
        seen["yosys"] = [d["self"], d["children"]]

    def two_children_waited_by_wait4(state):
        # two children alive together, their loops started together, each reaped in a
        # thread of its own by os.wait4, which gives its exact rusage
        procs = [subprocess.Popen([sys.executable, str(BUSY), str(N), "--gate"],
                                  stdin=subprocess.PIPE, stdout=subprocess.DEVNULL)
                 for _ in range(2)]
        for p in procs:
            p.stdin.write(b"go\n")
            p.stdin.close()

        def reap(p):
            _pid, status, ru = os.wait4(p.pid, 0)
            p.returncode = os.waitstatus_to_exitcode(status)
            return _cpu(ru)
        with ThreadPoolExecutor(max_workers=2) as ex:
            seen["reference"] = list(ex.map(reap, procs))
        assert [p.returncode for p in procs] == [0, 0]

    actions = _base_actions({"chain": one_child_run, "ring": two_children_in_threads,
                             "yosys": child_with_grandchild,
                             "reference": two_children_waited_by_wait4})
    state = run_main(config.KIT_NAME, tmp_path, CORNER, None, None, set(), actions=actions,
                     runner=RUNNER)
    steps = state.figures["run"]["steps"]
    assert list(steps) == list(STEPS)
    assert all(v.passed for v in state.verdicts), [v.summary for v in state.verdicts]
    for name, figures in seen.items():
        own = sum(figures)
        # the counts of iterations were enough to make the children's CPU count
        assert own > 3 * ROUND, (name, figures)
        st = steps[name]
        assert st["cpu_children_s"] >= own - ROUND, (name, st, figures)
        assert st["cpu_s"] >= st["cpu_children_s"] - 2 * ROUND, (name, st)
        assert st["cpu_s"] >= own - ROUND, (name, st, figures)
    # os.wait4 gave each child's exact figure: the step holds them and no more
    assert steps["reference"]["cpu_children_s"] <= sum(seen["reference"]) + ROUND
    # a step that starts no child records none
    assert steps["unseen"]["cpu_children_s"] == 0.0
    assert "chain " in (tmp_path / "report.md").read_text()


# ------------------------------------------------------------------ report paths
def test_shown_path_is_the_repository_path_inside_the_repository(tmp_path):
    sample = REPO / "samples" / "elasticdelay_lvt_tt_055C_1v20.lib"
    assert shown_path(sample) == "samples/elasticdelay_lvt_tt_055C_1v20.lib"
    assert shown_path(str(sample)) == "samples/elasticdelay_lvt_tt_055C_1v20.lib"
    # a path through '..' that ends inside the repository
    assert shown_path(REPO / "docs" / ".." / "samples" / "x.lib") == "samples/x.lib"
    outside = tmp_path / "liberty" / "elasticdelay_std_tt_055C_1v20.lib"
    assert shown_path(outside) == str(outside)
    assert shown_path(str(outside)) == str(outside)
    assert shown_path(None) == "?"


def test_mapped_design_section_names_samples_by_repository_path(tmp_path):
    out = tmp_path / "out"
    mine = out / "liberty" / "elasticdelay_std_tt_055C_1v20.lib"
    lvt = REPO / "samples" / "elasticdelay_lvt_tt_055C_1v20.lib"

    def flav(lib, which):
        return {"error": None, "library": str(lib), "which": which,
                "library_cells": ["INV_X1"], "missing_cells": [], "designs": {}}

    def yosys(state):
        state.figures["yosys"] = {
            "corner": CORNER.name, "input_transition": 0.1, "load": 0.005, "not_held": {},
            "flavours": {"std": flav(mine, "this run's std library"),
                         "lvt": flav(lvt, "the committed lvt sample")}}

    run_main(config.KIT_NAME, out, CORNER, None, None, set(),
             actions=_base_actions({"yosys": yosys}), runner=RUNNER)
    text = (out / "report.md").read_text()
    section = text[text.index("## Mapped design"):text.index("## Not run")]
    assert ("- lvt: the committed lvt sample (samples/elasticdelay_lvt_tt_055C_1v20.lib);"
            in section)
    assert f"- std: this run's std library ({mine});" in section
    assert str(REPO) + "/" not in section


def test_committed_report_names_no_path_of_this_machine():
    text = (HERE / "reports" / "main_job.md").read_text()
    section = text[text.index("## Mapped design"):]
    assert str(HERE) + "/" not in text
    named = [ln for ln in section.splitlines() if re.match(r"- (std|lvt|hvt): ", ln)]
    assert named
    for ln in named:
        assert not re.search(r"\(/", ln), ln          # no absolute path
        if "the committed" in ln:                    # a sample: its repository path
            assert re.search(r"\(samples/elasticdelay_\w+\.lib\)", ln), ln


# ------------------------------------------------------------------ judge_point
def _comb_arc_point():
    bench = SimpleNamespace(label="INV_X1/std A->Y", kind="comb_arc",
                            header=SimpleNamespace(time_unit_s=1e-9,
                                                   table_transition=lambda t: t))
    meta = {"vdd": 1.8, "count_limit": 10_000, "tstop": 2e-9, "out1": "fall", "out2": "rise",
            "tmax": 1e-12}
    job = SimpleNamespace(point=SimpleNamespace(label=lambda: "slew 0.1 ns, load 0.005 pF"),
                          knobs=Knobs(), tries=0, meta=meta)
    values = {"npts": 500, "tend": 2e-9, "d_first": 3e-11, "t_first": 5e-11,
              "d_second": 4e-11, "t_second": 6e-11, "v_settle_first": 0.0,
              "v_settle_second": 1.8, "n_first": 1000, "n_second": 1000}
    return bench, job, values


def _session_text(values: dict, end: bool) -> str:
    lines = ["@@point 0"] + [f"{k} = {v!r}" for k, v in values.items()]
    return "\n".join(lines + (["@@end 0"] if end else [])) + "\n"


def test_judge_point_reads_a_complete_block():
    bench, job, values = _comb_arc_point()
    res = parse_blocks(_session_text(values, end=True))[0]
    assert res["complete"]
    kind, out = judge_point(bench, job, res)
    assert kind == "ok"
    assert out["cell_fall"] == pytest.approx(3e-11 / 1e-9)
    assert out["rise_transition"] == pytest.approx(6e-11 / 1e-9)


def test_judge_point_refuses_an_incomplete_block_holding_values():
    bench, job, values = _comb_arc_point()
    # ngspice stopped before the point's end mark: every value printed, no @@end
    res = parse_blocks(_session_text(values, end=False))[0]
    assert not res["complete"] and res["values"] == values and not res["errors"]
    with pytest.raises(SimulationError, match="no complete result"):
        judge_point(bench, job, res)
    with pytest.raises(SimulationError, match="no complete result"):
        judge_point(bench, job, {"values": dict(values), "errors": []})
    with pytest.raises(SimulationError, match="no complete result"):
        judge_point(bench, job, None)


# ------------------------------------------------------------------ Liberty check
SAMPLE = HERE / "samples" / "elasticdelay_g5v0d10v5_tt_055C_3v30.lib"
_INDEX = re.compile(r'(index_[12] \(")([^"]*)("\))')


def _with_equal_pair(text: str, after: str, which: str, k: int) -> str:
    """text with the first `which` list after the first `after` given its entry k
    again at k + 1 (two equal successive values)."""
    start = text.index(after)
    for m in _INDEX.finditer(text, start):
        if m.group(1).startswith(which):
            vals = [v.strip() for v in m.group(2).split(",")]
            assert len(vals) > k + 1
            vals[k + 1] = vals[k]
            return text[:m.start(2)] + ", ".join(vals) + text[m.end(2):]
    raise AssertionError(f"no {which} after {after!r}")


@pytest.mark.parametrize("after,which,k", [
    ('lu_table_template ("del_', "index_2", 0),     # a template's first two loads
    ('cell_rise (', "index_1", 10),                 # a table's slews, in the middle
    ('cell_fall (', "index_2", 19),                 # a table's last two loads
], ids=["template_index_2_first", "table_index_1_middle", "table_index_2_last"])
def test_check_refuses_an_index_with_two_equal_successive_values(tmp_path, after, which, k):
    text = SAMPLE.read_text()
    good = tmp_path / "good.lib"
    good.write_text(text)
    assert check_liberty(good) == []
    bad = tmp_path / "bad.lib"
    bad.write_text(_with_equal_pair(text, after, which, k))
    probs = check_liberty(bad)
    assert any(f"{which} is not a strictly increasing list" in p for p in probs), probs
