"""The main job on CI's fixed sample (config.SAMPLES["ci"]: std INV X1 and hvt INV X1,
characterised afresh over their flavours' full (V, T) samples), end to end: every gate
must pass.  Its work folder is the one the tests share (conftest.ci_work).  Each flavour's committed sample (every cell of its
library) is checked against the independent reference by the same run.  The job runs
once (a session fixture); each test reads one gate's verdict."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from elasticdelay import config
from elasticdelay.config import Corner
from elasticdelay.main_job import run_main
from elasticdelay.report import SECTIONS

pytestmark = pytest.mark.ngspice

CORNER = Corner(*config.DEFAULT_CORNER)


@pytest.fixture(scope="session")
def state(tmp_path_factory, ci_work):
    out = tmp_path_factory.mktemp("main_job")
    return run_main(config.KIT_NAME, out, CORNER, None, ci_work, set(), sample="ci")


CI = config.SAMPLES["ci"]


def corner_of(state, flavour):
    from elasticdelay.main_job import make_plan
    return make_plan(CORNER, "ci").corner_of(flavour)


def _verdict(state, pattern):
    found = [v for v in state.verdicts if re.search(pattern, v.gate)]
    assert found, f"no verdict matching {pattern!r}; have {[v.gate for v in state.verdicts]}"
    return found


def _assert_pass(state, pattern):
    for v in _verdict(state, pattern):
        assert v.passed, v.text()


def test_every_step_ran(state):
    assert state.not_run == []
    bad = [v.gate for v in state.verdicts if "could not run" in v.gate]
    assert not bad, "\n".join(v.text() for v in state.verdicts if "could not run" in v.gate)


def test_liberty_parse_back(state):
    _assert_pass(state, r"^Liberty parse-back")


def test_opensta_reads_every_liberty(state):
    _assert_pass(state, r"^OpenSTA reads every Liberty")


def test_unseen_points(state):
    _assert_pass(state, r"^unseen points")
    from elasticdelay.cells import get_cell
    assert sorted(state.figures["unseen"]) == sorted(CI)
    for flavour, cells in CI.items():
        un = state.figures["unseen"][flavour]
        assert un["points"] >= 20 and un["seed"] == config.SEED_UNSEEN
        # every arc-state of every cell of the run was judged
        want = [f"{c}/{flavour} {a.label}" for c in cells for a in get_cell(c).arcs]
        assert [r["arc"] for r in un["per_arc"]] == want
        assert all(r["values"] == 4 * un["points"] for r in un["per_arc"])


def test_written_library_holds_every_cell_and_state_or_unmet_names_it(state):
    """Each cell of the run is in the written library with every arc-state (its `when`
    groups and one unconditional group per related pin), or it was left out by a gate
    and UNMET.md names it."""
    from elasticdelay.liberty.reader import read_library
    unmet = (Path(__file__).resolve().parents[1] / "UNMET.md").read_text()
    for flavour, cells in CI.items():
        c0 = corner_of(state, flavour)
        lib = read_library(state.libs[flavour][c0.name], state.header, c0)
        _holds_every_state(lib, flavour, cells, state, unmet)


def _holds_every_state(lib, flavour, cells, state, unmet):
    from elasticdelay.cells import get_cell
    written = {c.name: c for c in lib.cells}
    for name in cells:
        if (flavour, name) in state.left_out_cells:
            assert name not in written
            why = state.left_out_cells[(flavour, name)]
            assert name in unmet and flavour in unmet, \
                f"{name} ({flavour}) was left out ({why}) but UNMET.md does not name it"
            continue
        cell = get_cell(name)
        whens = sorted((a.related_pin, a.when or "") for a in written[name].arcs)
        want = sorted([(a.related_pin, a.when) for a in cell.arcs]
                      + [(p, "") for p in cell.inputs if any(a.when for a in cell.arcs if a.related_pin == p)])
        assert whens == want, name


def test_liberty_entries_vs_independent_simulation(state):
    for flavour in CI:
        _assert_pass(state, rf"^Liberty entries vs independent simulation \({flavour}\) at")


def test_committed_sample_vs_independent_simulation(state):
    # every flavour's committed library
    for flavour in config.LIBRARY_FLAVOURS:
        _assert_pass(state, rf"committed sample \({flavour}\)")


def test_calculator_vs_opensta_stage_by_stage(state):
    _assert_pass(state, r"^calculator vs OpenSTA")
    rows = state.figures["chain"]["rows"]
    assert len(rows) == 2 * config.CHAIN_STAGES


def test_chain_vs_ngspice(state):
    _assert_pass(state, r"^calculator vs ngspice over the whole chain")


def test_ring_vs_ngspice(state):
    _assert_pass(state, r"^ring period vs ngspice")
    assert sorted(state.figures["ring"]) == sorted(CI)
    for flavour in CI:
        assert len(state.figures["ring"][flavour]) == len(config.ring_corners(flavour))


def test_yosys_maps_and_opensta_times(state):
    _assert_pass(state, r"^Yosys maps")
    assert len(state.figures["yosys"]["cells"]) >= 3


def test_calculator_vs_opensta_along_the_mapped_adder(state):
    _assert_pass(state, r"^calculator vs OpenSTA along the mapped adder")
    rows = state.figures["yosys"]["rows"]
    assert {r["edge"] for r in rows} == {"rise", "fall"} and len(rows) >= 10


def test_kit_correlation(state):
    _assert_pass(state, r"^kit correlation")


def test_report_has_every_section(state):
    text = (state.out / "report.md").read_text()
    for s in SECTIONS:
        assert s in text, s


def test_committed_sample_matches_this_run(state):
    """Each flavour's committed sample equals what this run writes, to the digits
    written, for every cell the run characterised."""
    for flavour, cells in CI.items():
        _sample_matches(state, flavour, cells)


def _sample_matches(state, flavour, cells):
    from elasticdelay.liberty.reader import read_library
    from elasticdelay.main_job import sample_path
    c0 = corner_of(state, flavour)
    fresh = read_library(state.libs[flavour][c0.name], state.header, c0)
    sample = read_library(sample_path(flavour, c0), state.header, c0)
    import numpy as np
    assert [c.name for c in fresh.cells] == list(cells)
    assert [c.name for c in sample.cells] == list(config.family_of(flavour).cells)
    by_name = {c.name: c for c in sample.cells}
    for fc in fresh.cells:
        sc = by_name[fc.name]
        key = lambda a: (a.related_pin, a.pin, a.when)  # noqa: E731
        assert sorted(map(key, fc.arcs), key=str) == sorted(map(key, sc.arcs), key=str)
        sarcs = {key(a): a for a in sc.arcs}
        for a in fc.arcs:
            b = sarcs[key(a)]
            for n in a.tables:
                assert np.allclose(a.tables[n], b.tables[n], rtol=1e-6, atol=1e-9), (fc.name, a.name, n)
        for pin, cap in fc.input_caps.items():
            assert cap.rise == pytest.approx(sc.input_caps[pin].rise, rel=1e-6)
            assert cap.fall == pytest.approx(sc.input_caps[pin].fall, rel=1e-6)
        assert fc.max_capacitance == sc.max_capacitance
    # both declare the input waveform the tables were made with, the same one
    assert fresh.driver is not None and sample.driver is not None
    for edge in ("rise", "fall"):
        assert np.allclose(getattr(fresh.driver, edge), getattr(sample.driver, edge), atol=1e-9)
    assert np.allclose(fresh.driver.levels, sample.driver.levels)


def test_every_liberty_declares_its_driver_waveform(state):
    """Each written Liberty declares the waveform of its own corner, and the reference
    check ran with the waveform read back from the file."""
    from elasticdelay.liberty.reader import read_library
    from elasticdelay.main_job import declared_driver
    for flavour, libs in state.libs.items():
        shapes = {}
        for name, path in libs.items():
            lib = read_library(path, state.header)
            shapes[name] = declared_driver(lib)
            assert "read back" in shapes[name].source
        # the shape differs between corners (it is measured at each one)
        rises = [tuple(round(x, 6) for x in s.rise) for s in shapes.values()]
        assert len(set(rises)) == len(rises), flavour


def test_sdc_carries_the_bench_values(state, header):
    """The SDC given to OpenSTA holds the chain bench's input slew and load, in the
    library's units (the kit header's)."""
    sdc = (state.out / "sta" / "chain5.sdc").read_text()
    m = re.search(r"set_input_transition\s+(?:-\S+\s+)*([0-9.eE+-]+)", sdc)
    assert m and float(m.group(1)) == pytest.approx(config.CHAIN_SLEW)
    m = re.search(r"set_load\s+(?:-\S+\s+)*([0-9.eE+-]+)", sdc)
    assert m and float(m.group(1)) == pytest.approx(config.CHAIN_LOAD)
    assert re.search(r"set_units\s+.*-time\s+1ns", sdc) or "1ns" in sdc
    ch = state.figures["chain"]
    assert ch["slew"] == config.CHAIN_SLEW and ch["load"] == config.CHAIN_LOAD
