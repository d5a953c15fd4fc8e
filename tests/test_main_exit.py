"""The main job's exit status, with its steps put in by the test (no ngspice).

run_main takes the step functions (`actions`) and the session runner; here each step
either passes, fails its gate or raises, and the test reads the exit status, the
printed status line and the report.  The kit's header is read as in the real job.
"""
from __future__ import annotations

from types import SimpleNamespace

import pytest

from elasticdelay import config, main_job
from elasticdelay.commands import cmd_gate, cmd_run
from elasticdelay.config import Corner
from elasticdelay.gates import Verdict
from elasticdelay.main_job import (EXIT_FAILED, EXIT_PARTIAL, EXIT_PASS, STEPS, exit_status,
                                   gate_skip, run_main, status_line)

CORNER = Corner(*config.DEFAULT_CORNER)
RUNNER = SimpleNamespace(jobs=1, work=None, sessions_run=0, points_run=0)


class Crash(RuntimeError):
    pass


def fake_actions(raise_in=(), fail_in=()):
    """Steps that pass, fail their gate (fail_in) or raise (raise_in), and record the order."""
    ran = []

    def make(name):
        def act(state, plan):
            ran.append(name)
            if name in raise_in:
                raise Crash(f"{name} crashed")
            if name == "characterise":
                state.models = {"std": {"INV_X1": ["model"]}}
            elif name == "liberty":
                state.libs = {"std": {c.name: state.out / f"{c.name}.lib" for c in plan.lib_corners("std")}}
            state.verdicts.append(Verdict(f"{name} gate", name not in fail_in, [], name))
        return act
    return {s: make(s) for s in STEPS}, ran


def run(tmp_path, skip=(), gate=None, **kw):
    actions, ran = fake_actions(**kw)
    state = run_main(config.KIT_NAME, tmp_path, CORNER, None, None, set(skip), gate=gate,
                     actions=actions, runner=RUNNER)
    return state, ran


def report(tmp_path) -> str:
    return (tmp_path / "report.md").read_text()


def not_run_section(tmp_path) -> str:
    text = report(tmp_path)
    return text[text.index("## Not run"):]


# ------------------------------------------------------------------ every step passes
def test_every_step_passing_exits_0(tmp_path):
    state, ran = run(tmp_path)
    assert ran == list(STEPS)
    assert exit_status(state) == EXIT_PASS == 0
    assert "every step ran" in status_line(state) and "exit 0" in status_line(state)
    assert "- every step ran" in not_run_section(tmp_path)
    assert "- result: elasticdelay run: every step ran" in report(tmp_path)


# ------------------------------------------------------------------ a step that crashes
@pytest.mark.parametrize("step", ["unseen", "ring", "correlate"])
def test_a_step_that_crashes_is_a_failed_gate_and_exit_1(tmp_path, step):
    state, ran = run(tmp_path, raise_in={step})
    assert ran == list(STEPS)  # the other steps still ran
    bad = [v for v in state.verdicts if not v.passed]
    assert [v.gate for v in bad] == [f"{step} (could not run)"]
    assert f"Crash: {step} crashed" in bad[0].summary
    assert exit_status(state) == EXIT_FAILED == 1
    text = report(tmp_path)
    assert f"| {step} (could not run) | **FAIL** |" in text
    assert f"### {step}" in text and "Traceback" in text  # the error section keeps it


def test_characterise_crashing_fails_every_step_that_needs_a_model(tmp_path):
    state, ran = run(tmp_path, raise_in={"characterise"})
    assert ran == ["characterise", "correlate"]
    failed = {v.gate for v in state.verdicts if not v.passed}
    assert failed == {"characterise (could not run)", "liberty", "unseen", "eq2", "reference",
                      "chain", "ring", "yosys"}
    assert exit_status(state) == EXIT_FAILED


def test_a_failed_gate_exits_1(tmp_path):
    state, _ = run(tmp_path, fail_in={"chain"})
    assert exit_status(state) == EXIT_FAILED
    assert "1 of 9 gates failed" in status_line(state) and "chain gate" in status_line(state)


def test_no_gate_at_all_is_not_a_pass(tmp_path):
    state, _ = run(tmp_path)
    state.verdicts.clear()
    assert exit_status(state) == EXIT_FAILED


# ------------------------------------------------------------------ steps left out
def test_skip_of_one_step_exits_3_and_the_report_lists_it(tmp_path):
    state, ran = run(tmp_path, skip={"ring"})
    assert "ring" not in ran and len(ran) == len(STEPS) - 1
    assert all(v.passed for v in state.verdicts)
    assert exit_status(state) == EXIT_PARTIAL == 3
    line = status_line(state)
    assert "left out (--skip): ring" in line and "not a full pass" in line and "exit 3" in line
    section = not_run_section(tmp_path)
    assert "- ring: left out" in section and "not a full pass" in section
    assert "- every step ran" not in section


def test_skip_with_a_failed_gate_exits_1(tmp_path):
    state, _ = run(tmp_path, skip={"ring"}, fail_in={"unseen"})
    assert exit_status(state) == EXIT_FAILED


def test_skip_of_every_step_is_not_a_pass(tmp_path):
    state, ran = run(tmp_path, skip=set(STEPS))
    assert ran == [] and exit_status(state) == EXIT_PARTIAL


def test_an_unknown_step_to_skip_is_refused(tmp_path):
    with pytest.raises(ValueError, match="unknown steps"):
        run(tmp_path, skip={"rign"})


# ------------------------------------------------------------------ one gate alone
def test_a_single_gate_runs_it_and_what_it_needs_and_exits_0(tmp_path):
    state, ran = run(tmp_path, gate="unseen")
    # unseen runs before liberty (a cell that misses is left out of the library)
    assert ran == ["characterise", "unseen"]
    assert exit_status(state) == EXIT_PASS
    line = status_line(state)
    assert line.startswith("elasticdelay unseen: only the unseen gate was run")
    assert "Only the unseen gate was asked for" in not_run_section(tmp_path)


def test_a_gate_on_the_written_library_runs_characterise_and_liberty_first(tmp_path):
    state, ran = run(tmp_path, gate="chain")
    assert ran == ["characterise", "liberty", "chain"]
    assert exit_status(state) == EXIT_PASS


def test_the_correlation_gate_alone_needs_no_model(tmp_path):
    state, ran = run(tmp_path, gate="correlate")
    assert ran == ["correlate"] and exit_status(state) == EXIT_PASS


@pytest.mark.parametrize("kw", [{"fail_in": {"ring"}}, {"raise_in": {"ring"}},
                                {"fail_in": {"liberty"}}, {"raise_in": {"characterise"}}],
                         ids=["gate_fails", "gate_crashes", "liberty_fails", "characterise_crashes"])
def test_a_single_gate_exits_1_when_a_gate_that_ran_failed(tmp_path, kw):
    state, _ = run(tmp_path, gate="ring", **kw)
    assert exit_status(state) == EXIT_FAILED


def test_gate_skip_leaves_out_all_but_the_gate_and_its_needs():
    assert gate_skip("chain") == set(STEPS) - {"characterise", "liberty", "chain"}
    assert gate_skip("correlate") == set(STEPS) - {"correlate"}
    with pytest.raises(ValueError):
        gate_skip("nosuchgate")


# ------------------------------------------------------------------ through the commands
@pytest.fixture
def patched_job(monkeypatch):
    """The commands' run_main with test steps and no SessionRunner."""
    holder = {}

    def set_steps(**kw):
        actions, ran = fake_actions(**kw)
        monkeypatch.setattr(main_job, "STEP_ACTIONS", actions)
        holder["ran"] = ran
        return holder
    monkeypatch.setattr(main_job, "SessionRunner", lambda kit, work=None, jobs=None: RUNNER)
    return set_steps


@pytest.mark.parametrize("kw, skip, code", [
    ({}, set(), 0),
    ({"raise_in": {"yosys"}}, set(), 1),
    ({"fail_in": {"reference"}}, set(), 1),
    ({}, {"correlate"}, 3),
    ({"raise_in": {"chain"}}, {"correlate"}, 1),
], ids=["pass", "crash", "fail", "skip", "crash_and_skip"])
def test_cmd_run_returns_the_exit_status_and_prints_it(tmp_path, patched_job, capsys, kw, skip, code):
    patched_job(**kw)
    assert cmd_run(config.KIT_NAME, tmp_path, CORNER, None, None, skip) == code
    out = capsys.readouterr().out.strip().splitlines()
    prefix = "elasticdelay run" + (f" --skip {','.join(sorted(skip))}" if skip else "") + ": "
    assert out[-1].startswith(prefix) and out[-1].endswith(f"exit {code}")
    assert f"- result: {out[-1]}" in report(tmp_path)


def test_cmd_gate_returns_0_and_says_only_that_gate_ran(tmp_path, patched_job, capsys):
    h = patched_job()
    assert cmd_gate(config.KIT_NAME, "yosys", tmp_path, CORNER, None, None) == 0
    assert h["ran"] == ["characterise", "liberty", "yosys"]
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert last.startswith("elasticdelay yosys: only the yosys gate was run")


def test_cmd_gate_returns_1_when_its_gate_crashes(tmp_path, patched_job, capsys):
    patched_job(raise_in={"yosys"})
    assert cmd_gate(config.KIT_NAME, "yosys", tmp_path, CORNER, None, None) == 1


# ------------------------------------------------------------------ one way only
def _imports(module_file) -> set:
    import ast
    tree = ast.parse(module_file.read_text())
    out = set()
    for n in ast.walk(tree):
        if isinstance(n, ast.ImportFrom):
            out |= {n.module or ""} | {f"{n.module or ''}.{a.name}".lstrip(".") for a in n.names}
        elif isinstance(n, ast.Import):
            out |= {a.name for a in n.names}
    return out


def test_imports_flow_one_way_pipeline_then_job_then_commands():
    from pathlib import Path

    import elasticdelay
    src = Path(elasticdelay.__file__).parent
    pipeline = _imports(src / "pipeline.py")
    job = _imports(src / "main_job.py")
    assert not {m for m in pipeline if m.split(".")[-1] in ("main_job", "commands", "cli")}, pipeline
    assert not {m for m in job if m.split(".")[-1] in ("commands", "cli")}, job
    assert "pipeline" in job



def test_the_ci_sample_leaves_eq2_to_the_main_job_and_says_so(tmp_path):
    """CI's sample runs every step but eq. 2, whose reason the report gives; the run
    is still a full pass of that sample (exit 0), and the full sample runs eq. 2."""
    actions, ran = fake_actions()
    state = run_main(config.KIT_NAME, tmp_path, CORNER, None, None, set(), actions=actions,
                     runner=RUNNER, sample="ci")
    assert ran == [s for s in STEPS if s != "eq2"]
    assert [n for n, _why in state.sample_left_out] == ["eq2"]
    assert state.not_run == [] and exit_status(state) == EXIT_PASS
    text = not_run_section(tmp_path)
    assert "- eq2: not run on this sample: left to the main job" in text
    assert "every other step ran" in text
    full_dir = tmp_path / "full"
    actions, ran = fake_actions()
    state = run_main(config.KIT_NAME, full_dir, CORNER, None, None, set(), actions=actions,
                     runner=RUNNER)
    assert ran == list(STEPS) and state.sample_left_out == []
