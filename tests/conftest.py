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


@pytest.fixture(scope="session")
def ci_work(tmp_path_factory):
    """One work folder (run folders and point cache) shared by the tests that
    characterise points: a point two tests need is run once (the cache is keyed by the
    rendered deck, the netlist, the models and the ngspice version, so sharing it
    changes no value).  ELASTICDELAY_WORK, when set, is used instead."""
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
