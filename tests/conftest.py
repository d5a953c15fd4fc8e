"""Shared fixtures.  Tests that run ngspice, sta, yosys or magic are marked `ngspice`;
none of them is skipped when a tool is missing: a check that can't run fails."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from elasticdelay.kit import get_kit
from elasticdelay.liberty.header import read_header

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
FIXTURES = REPO / "tests" / "fixtures"


@pytest.fixture(scope="session")
def kit():
    return get_kit()


@pytest.fixture(scope="session")
def header(kit):
    return read_header(kit.hd_liberty())


def worker_work(root: Path) -> Path:
    """The work folder of one pytest-xdist worker (scripts/test.sh runs several) under
    `root`: root/<worker>, whose run folders, netlists and reference folders are its
    own and whose `cache` is a link to root/cache, shared by every worker (a cache
    entry is written to a temporary name and renamed into place, so a worker reads
    either the whole entry or none)."""
    worker = os.environ["PYTEST_XDIST_WORKER"]
    shared = root / "cache"
    shared.mkdir(parents=True, exist_ok=True)
    mine = root / f"xdist-{worker}"
    mine.mkdir(parents=True, exist_ok=True)
    link = mine / "cache"
    if not link.is_symlink():
        link.symlink_to(shared, target_is_directory=True)
    return mine


def pytest_configure(config):
    """In an xdist worker, ELASTICDELAY_WORK (else the default work folder,
    config.work_root) becomes the worker's own folder under it with the cache shared
    (worker_work): two processes never run in one run folder, and a point one test
    ran is not run again by another worker's test."""
    if os.environ.get("PYTEST_XDIST_WORKER"):
        from elasticdelay.config import work_root
        os.environ["ELASTICDELAY_WORK"] = str(worker_work(work_root()))


@pytest.fixture(scope="session")
def ci_work(tmp_path_factory):
    """One work folder (run folders and point cache) shared by the tests that
    characterise points, the main job's run on CI's sample among them: a point two
    tests need is run once (the cache is keyed by the rendered deck, the netlist, the
    models and the ngspice version, so sharing it changes no value).
    ELASTICDELAY_WORK, when set, is used instead (with xdist's workers it is always
    set: pytest_configure)."""
    return Path(os.environ.get("ELASTICDELAY_WORK") or tmp_path_factory.mktemp("ci_work"))


@pytest.fixture(scope="session")
def ci_runner(kit, ci_work):
    """The session runner over ci_work (its workers: ELASTICDELAY_JOBS, else the cores)."""
    from elasticdelay.runner import SessionRunner
    return SessionRunner(kit, work=ci_work)


def assert_runner_agrees(tag: str, got: dict, ref, names, agree: float, capsys) -> None:
    """The product's runner values `got` against the reference measurement `ref`, each
    of `names` within `agree` (relative), printed; and the point tells the edges apart
    (a swap would show)."""
    diffs = {n: (got[n] - getattr(ref, n)) / getattr(ref, n) for n in names}
    with capsys.disabled():
        for n in names:
            print(f"\n  {tag}: {n}: runner {got[n]:.6g} reference {getattr(ref, n):.6g} "
                  f"difference {diffs[n] * 100:+.4f}%", end="")
        print()
    bad = {n: d for n, d in diffs.items() if abs(d) > agree}
    assert not bad, f"runner and reference differ by more than {agree:.0%}: {bad}"
    assert abs(ref.cell_rise - ref.cell_fall) / ref.cell_fall > 3 * agree
    assert abs(ref.rise_transition - ref.fall_transition) / ref.fall_transition > 3 * agree


#: the test files that take longest (wall time, measured with --durations on
#: 2026-12-20), started first, so that xdist's workers (scripts/test.sh) do not end on
#: one of them; the rest keep their order
FIRST = ("test_pipeline.py", "test_faults.py", "test_mux2_reduced_sample.py", "test_resume.py",
         "test_reference_library.py", "test_cells.py", "test_reference.py",
         "test_correlation.py", "test_cell_states_flow.py", "test_reference_flavours.py",
         "test_cli.py")


def pytest_collection_modifyitems(config, items):
    rank = {name: k for k, name in enumerate(FIRST)}
    items.sort(key=lambda it: rank.get(Path(str(it.fspath)).name, len(FIRST)))
