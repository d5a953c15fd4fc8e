"""The limits and the fit range the project uses, against the specification's own
words.  The specification is read from the shared references beside the repository;
if it is not there the test fails (a check that can't run fails).  The corners and
the chain and ring stage counts are the project's choices (the specification names
none); the last two tests check them against what is asked of them: corners inside
the range and held out of the fit sample (the specification's "held-out corners"),
an odd ring."""
import re
from pathlib import Path

import pytest

from elasticdelay import config

SPEC = Path(__file__).resolve().parents[2] / "shared" / "references" / "elasticdelay-specification.md"


@pytest.fixture(scope="module")
def spec():
    assert SPEC.exists(), f"the specification is not at {SPEC}"
    return " ".join(SPEC.read_text().split())


def _pct(spec, pattern):
    m = re.search(pattern, spec)
    assert m, f"the specification no longer says: {pattern}"
    return [float(g) / 100 if "." not in g and float(g) > 1 else float(g) for g in m.groups()]


def test_kit_median_limits(spec):
    ext, plain = _pct(spec, r"median error at most (\d+)% \(extracted netlists\) or (\d+)% \(plain\)")
    assert config.KIT_MEDIAN_EXTRACTED == ext
    assert config.KIT_MEDIAN_PLAIN == plain
    (plain2,) = _pct(spec, r"within a (\d+)% median error of the shipped tt tables")
    assert config.KIT_MEDIAN_PLAIN == plain2


def test_unseen_and_path_limits(spec):
    m = re.search(r"worst error, not the median, is at most (\d+)% or (\d+) ps, whichever is larger", spec)
    assert m
    assert config.UNSEEN_REL == int(m.group(1)) / 100
    assert config.UNSEEN_ABS_NS == pytest.approx(int(m.group(2)) * 1e-3)
    m = re.search(r"stays within (\d+)% or (\d+) ps", spec)
    assert m and config.UNSEEN_REL == int(m.group(1)) / 100
    m = re.search(r"and (\d+)% over whole timed paths", spec)
    assert m and config.PATH_REL == int(m.group(1)) / 100
    m = re.search(r"ring period must be within (\d+)% of an ngspice transient", spec)
    assert m and config.PATH_REL == int(m.group(1)) / 100


def test_wider_bound_cap(spec):
    assert re.search(r"twice this brief's at most", spec)
    assert config.WIDER_BOUND_MAX_FACTOR == 2.0
    # the one wider bound: the rising-output tables of extracted netlists, with its
    # measured reason in docs/correlation.md; at most twice the specification's own
    assert config.KIT_MEDIAN_EXTRACTED < config.KIT_MEDIAN_EXTRACTED_RISING_OUTPUT \
        <= config.WIDER_BOUND_MAX_FACTOR * config.KIT_MEDIAN_EXTRACTED
    wider = [n for n in dir(config) if n.startswith("KIT_MEDIAN_")]
    assert sorted(wider) == ["KIT_MEDIAN_EXTRACTED", "KIT_MEDIAN_EXTRACTED_RISING_OUTPUT",
                             "KIT_MEDIAN_PLAIN"]
    doc = (Path(__file__).resolve().parents[1] / "docs" / "correlation.md").read_text()
    assert "rising" in doc.lower()


def test_supply_and_temperature_ranges(spec, header):
    assert re.search(r"from the kit's nominal to about half of it", spec)
    assert re.search(r"-30 to 120 C", spec)
    assert config.V_RANGE == (header.nom_voltage / 2, header.nom_voltage)
    assert config.T_RANGE == (-30.0, 120.0)
    assert min(config.FIT_VDD) == config.V_RANGE[0] and max(config.FIT_VDD) == config.V_RANGE[1]
    assert min(config.FIT_TEMP) == config.T_RANGE[0] and max(config.FIT_TEMP) == config.T_RANGE[1]
    # seven supply levels at least
    assert len(config.FIT_VDD) >= 7


def test_corners_are_held_out_and_inside_the_range():
    for flavour in config.LIBRARY_FLAVOURS:
        fam = config.family_of(flavour)
        for v, t in (fam.default_corner, *config.ring_corners(flavour)):
            assert fam.v_range[0] < v < fam.v_range[1], (flavour, v, t)
            assert fam.t_range[0] < t < fam.t_range[1], (flavour, v, t)
            assert all(abs(v - x) > 1e-6 for x in fam.fit_vdd), (flavour, v, t)
            assert all(abs(t - x) > 1e-6 for x in fam.fit_temp), (flavour, v, t)


PAPER = SPEC.parent / "cross-layer-power-timing-evaluation-wide-voltage-scaling.md"


def test_every_family_samples_the_papers_seven_temperatures():
    """The specification: "over the paper's temperatures, -30 to 120 C"; the paper's
    Table I row "Temp (°C)" gives them."""
    assert PAPER.exists(), f"the paper is not at {PAPER}"
    row = next((ln for ln in PAPER.read_text().splitlines() if ln.startswith("| Temp")), None)
    assert row, "the paper's Table I no longer has its temperature row"
    paper = tuple(float(x) for x in row.split("|")[2:] if x.strip())
    assert paper == (-30.0, -5.0, 20.0, 45.0, 70.0, 95.0, 120.0)
    assert config.PAPER_TEMPS == paper
    for flavour in config.LIBRARY_FLAVOURS:
        assert set(paper) <= set(config.family_of(flavour).fit_temp), flavour


def test_chain_and_ring_counts():
    assert config.CHAIN_STAGES == 5 and config.RING_STAGES == 5
    assert config.RING_STAGES % 2 == 1
