"""The main job on CI's fixed sample (config.CI_CELLS: INV X1 and NAND2 X1, every arc
and state, characterised afresh), end to end: every gate must pass.  The committed
sample (every cell of the library) is checked against the independent reference by the
same run.  The job runs once (a session fixture); each test reads one gate's verdict."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from elasticdelay import config
from elasticdelay.config import Corner
from elasticdelay.main_job import SAMPLE_DIR, run_main
from elasticdelay.report import SECTIONS

pytestmark = pytest.mark.ngspice

CORNER = Corner(*config.DEFAULT_CORNER)


@pytest.fixture(scope="session")
def state(tmp_path_factory):
    out = tmp_path_factory.mktemp("main_job")
    return run_main(config.KIT_NAME, out, CORNER, None, None, set(), cells=config.CI_CELLS)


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
    un = state.figures["unseen"]
    assert un["points"] >= 20 and un["seed"] == config.SEED_UNSEEN
    # every arc-state of every cell of the run was judged
    from elasticdelay.cells import get_cell
    want = [f"{c}/std {a.label}" for c in config.CI_CELLS for a in get_cell(c).arcs]
    assert [r["arc"] for r in un["per_arc"]] == want
    assert all(r["values"] == 4 * un["points"] for r in un["per_arc"])


def test_written_library_holds_every_cell_and_state_or_unmet_names_it(state):
    """Each cell of the run is in the written library with every arc-state (its `when`
    groups and one unconditional group per related pin), or it was left out by a gate
    and UNMET.md names it."""
    from elasticdelay.cells import get_cell
    from elasticdelay.liberty.reader import read_library
    lib = read_library(state.libs[CORNER.name], state.header, CORNER)
    unmet = (Path(__file__).resolve().parents[1] / "UNMET.md").read_text()
    written = {c.name: c for c in lib.cells}
    for name in config.CI_CELLS:
        if name in state.left_out_cells:
            assert name not in written
            assert name in unmet, f"{name} was left out ({state.left_out_cells[name]}) but UNMET.md does not name it"
            continue
        cell = get_cell(name)
        whens = sorted((a.related_pin, a.when or "") for a in written[name].arcs)
        want = sorted([(a.related_pin, a.when) for a in cell.arcs]
                      + [(p, "") for p in cell.inputs if any(a.when for a in cell.arcs if a.related_pin == p)])
        assert whens == want, name


def test_liberty_entries_vs_independent_simulation(state):
    _assert_pass(state, r"^Liberty entries vs independent simulation at")


def test_committed_sample_vs_independent_simulation(state):
    _assert_pass(state, r"committed sample")


def test_calculator_vs_opensta_stage_by_stage(state):
    _assert_pass(state, r"^calculator vs OpenSTA")
    rows = state.figures["chain"]["rows"]
    assert len(rows) == 2 * config.CHAIN_STAGES


def test_chain_vs_ngspice(state):
    _assert_pass(state, r"^calculator vs ngspice over the whole chain")


def test_ring_vs_ngspice(state):
    _assert_pass(state, r"^ring period vs ngspice")
    assert len(state.figures["ring"]) == len(config.RING_CORNERS)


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
    """The committed sample equals what this run writes, to the digits written."""
    from elasticdelay.liberty.reader import read_library
    fresh = read_library(state.libs[CORNER.name], state.header, CORNER)
    sample = read_library(SAMPLE_DIR / f"elasticdelay_std_{CORNER.name}.lib", state.header, CORNER)
    import numpy as np
    assert [c.name for c in fresh.cells] == list(config.CI_CELLS)
    assert [c.name for c in sample.cells] == list(config.LIBRARY_CELLS)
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
    shapes = {}
    for name, path in state.libs.items():
        lib = read_library(path, state.header)
        shapes[name] = declared_driver(lib)
        assert "read back" in shapes[name].source
    # the shape differs between corners (it is measured at each one)
    rises = [tuple(round(x, 6) for x in s.rise) for s in shapes.values()]
    assert len(set(rises)) == len(rises)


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
