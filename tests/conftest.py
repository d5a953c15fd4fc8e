"""Shared fixtures.  Tests that run ngspice, sta, yosys or magic are marked `ngspice`;
none of them is skipped when a tool is missing: a check that can't run fails."""
from __future__ import annotations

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
