"""The reference measured with ngspice on every cell and state of the library, and the
Liberty check (elasticdelay.refcheck) on a library made from those measurements.

At 1.2 V, 55 C, every arc-state of INV X1, INV X4, NAND2 X1, NOR2 X1, AOI21 X1 and
MUX2 X1 (17) is measured by the reference with its own driver edge at two points off
the written index: (0.05 ns, 0.005 pF), the pin-capacitance condition, and (1.2 ns,
0.14 pF), in the last interval of both axes.  A library whose tables pass through those
values (each table affine in slew and load through them on the written index;
library_from in tests/test_reference_check.py: MUX2's S group with no condition
non_unate, the largest over its two states table by table) must pass; each planted
change must fail by a value outside its tolerance on the named group or pin: a factor
of 2 on one table, a swapped edge, a swapped sense, two AOI21 B1 states' tables
exchanged, min for max in the unconditional group, a wrong capacitance,
rise_capacitance and fall_capacitance; and on MUX2: a factor of 2 on a table of each
kind of group, a swapped edge in one state, a state's sense written the other way,
the non_unate sense written as a unate one, and the smaller value written for the
larger in its non_unate group.
"""
from __future__ import annotations

import numpy as np
import pytest

from elasticdelay import config
from elasticdelay.config import Corner
from elasticdelay.liberty.tables import TABLES, PinCap
from elasticdelay.reference import Thresholds, measure_every_state

from test_reference_check import (WrittenCap, caught_on, cell_of, group, library_from, tag_of)

pytestmark = pytest.mark.ngspice

#: the 1.8 V cells (the reference also describes the g5v0d10v5 inverter, of another
#: family and supply)
CELLS_1V8 = ("INV_X1", "INV_X4", "NAND2_X1", "NOR2_X1", "AOI21_X1", "MUX2_X1")
#: MUX2 X1's arc-states whose senses are positive unate (the rest are negative)
POSITIVE = {("MUX2_X1", "A0"), ("MUX2_X1", "A1")}

CORNER = Corner(1.2, 55.0)
CAP_POINT = (config.PIN_CAP_SLEW, config.PIN_CAP_LOAD)
POINTS = (CAP_POINT, (1.2, 0.14))
REL = config.UNSEEN_REL


def judge(lib, refs, **kw):
    from elasticdelay.refcheck import liberty_vs_reference
    return liberty_vs_reference(lib, CORNER, refs, cap_slew=CAP_POINT[0], cap_load=CAP_POINT[1], **kw)


@pytest.fixture(scope="module")
def refs(kit, header):
    th = Thresholds.from_header(header)
    pts = [(CORNER.vdd, CORNER.temp, s, l) for s, l in POINTS]
    return measure_every_state(CELLS_1V8, pts, th, kit=kit, driver="own")


@pytest.fixture
def lib(refs):
    return library_from(refs, CORNER, cap_point=CAP_POINT)


def _m(refs, cell, pin, state, point):
    (m,) = [x for x in refs if (x.cell, x.related_pin, x.state, (x.slew, x.load))
            == (cell, pin, state, point)]
    return m


def test_every_arc_state_was_measured_with_the_own_driver_edge(refs, capsys):
    assert len(refs) == 17 * len(POINTS)
    with capsys.disabled():
        print()
        for m in refs:
            print(f"  {m.cell} {m.related_pin} [{m.state_text}] slew={m.slew:g} load={m.load:g}: "
                  f"cell_rise {m.cell_rise:.5g} cell_fall {m.cell_fall:.5g} rise_transition "
                  f"{m.rise_transition:.5g} fall_transition {m.fall_transition:.5g} "
                  f"rise_capacitance {m.rise_capacitance:.5g} fall_capacitance {m.fall_capacitance:.5g}")
    for m in refs:
        assert m.driver.startswith("own driver edge: INV_X1/std driven by INV_X1")
        assert "at 1.2 V, 55 C" in m.driver
        positive = (m.cell, m.related_pin) in POSITIVE or (
            (m.cell, m.related_pin) == ("MUX2_X1", "S") and m.state == {"A0": 0, "A1": 1})
        assert (m.out_edge_for_input_rise, m.out_edge_for_input_fall) == (
            ("rise", "fall") if positive else ("fall", "rise")), m
        assert min(m.cell_rise, m.cell_fall, m.rise_transition, m.fall_transition) > 0
        assert m.rise_capacitance > 0 and m.fall_capacitance > 0
    # physics the description implies: INV X4 has four times INV X1's widths, so about
    # four times its input capacitance, and is faster into the same large load
    x1 = _m(refs, "INV_X1", "A", {}, CAP_POINT)
    x4 = _m(refs, "INV_X4", "A", {}, CAP_POINT)
    assert 3.5 < x4.rise_capacitance / x1.rise_capacitance < 4.5
    big = POINTS[1]
    assert _m(refs, "INV_X4", "A", {}, big).cell_rise < 0.7 * _m(refs, "INV_X1", "A", {}, big).cell_rise


def test_the_honest_library_passes(refs, lib, capsys):
    v = judge(lib, refs, cells=list(CELLS_1V8))
    with capsys.disabled():
        print(f"\n  {v.summary}")
    assert v.passed, v.text()
    # 27 groups (17 states, of which INV X1 and INV X4 have no condition, and 10
    # unconditional groups of the pins with side inputs, MUX2's S non_unate), 12 input
    # pins; every group has four items per point (two input edges by delay and
    # transition; the non_unate group two output edges by delay and transition)
    assert len(v.items) == 4 * len(POINTS) * (17 + 10) + 3 * 12
    assert group(lib, "MUX2_X1", "S", None).sense == "non_unate"


def test_the_committed_liberty_sample_passes(refs, header, capsys):
    """The committed sample (written by the product at 1.2 V, 55 C on the full written
    index) against the reference, for every cell it holds: every timing group, edge,
    table and pin capacitance at the two points."""
    from elasticdelay.liberty.reader import read_library
    from conftest import REPO
    sample = read_library(REPO / "samples" / "elasticdelay_std_tt_055C_1v20.lib", header, CORNER)
    names = [c.name for c in sample.cells]
    v = judge(sample, refs, cells=names)
    with capsys.disabled():
        print(f"\n  committed sample ({', '.join(names)}): {v.summary}")
    assert v.passed, v.text()


@pytest.mark.parametrize("table", TABLES)
def test_a_factor_of_two_on_one_table(refs, lib, table):
    g = group(lib, "AOI21_X1", "B1", "A1 & !A2")
    g.tables[table] = g.tables[table] * 2
    v = judge(lib, refs)
    assert not v.passed
    assert caught_on(v, "AOI21_X1 B1->Y when A1 & !A2 [A1=1 A2=0]", f" {table} "), v.text()


@pytest.mark.parametrize("cell,pin,when", [("INV_X1", "A", None),
                                           ("AOI21_X1", "B1", "!A1 & !A2")])
def test_a_swapped_edge(refs, lib, cell, pin, when):
    state = {} if when is None else {"A1": 0, "A2": 0}
    # rise and fall differ by more than the tolerance at one point at least (the
    # specification's fault: "on an arc where they differ by more than the tolerance")
    diffs = [abs(_m(refs, cell, pin, state, p).cell_rise / _m(refs, cell, pin, state, p).cell_fall - 1)
             for p in POINTS]
    assert max(diffs) > REL, diffs
    g = group(lib, cell, pin, when)
    g.tables["cell_rise"], g.tables["cell_fall"] = g.tables["cell_fall"], g.tables["cell_rise"]
    v = judge(lib, refs)
    assert not v.passed
    assert caught_on(v, f"{cell} {pin}->Y", "delay cell_")
    assert all(f"{cell} {pin}->Y" in i.name for i in v.failures())


def test_a_swapped_sense(refs, lib):
    g = group(lib, "NAND2_X1", "A", "B")
    g.sense = "positive_unate"
    v = judge(lib, refs)
    assert not v.passed
    assert any("output edge" in i.name for i in v.failures())
    assert caught_on(v, "NAND2_X1 A->Y when B [B=1]", "delay cell_rise (reference cell_fall)")


def test_a_swapped_state(refs, lib):
    a = group(lib, "AOI21_X1", "B1", "!A1 & !A2")
    b = group(lib, "AOI21_X1", "B1", "A1 & !A2")
    a.tables, b.tables = b.tables, a.tables
    v = judge(lib, refs)
    assert not v.passed
    assert caught_on(v, "AOI21_X1 B1->Y when !A1 & !A2 [A1=0 A2=0]", "cell_rise")
    assert caught_on(v, "AOI21_X1 B1->Y when A1 & !A2 [A1=1 A2=0]", "cell_rise")


def test_min_for_max(refs, lib):
    c = cell_of(lib, "AOI21_X1")
    states = [a for a in c.arcs if a.related_pin == "B1" and a.when]
    plain = group(lib, "AOI21_X1", "B1", None)
    for t in TABLES:
        plain.tables[t] = np.minimum.reduce([a.tables[t] for a in states])
    v = judge(lib, refs)
    assert not v.passed
    assert caught_on(v, "AOI21_X1 B1->Y unconditional", "cell_rise")
    assert all("AOI21_X1 B1->Y unconditional" in i.name for i in v.failures())


@pytest.mark.parametrize("what", ["capacitance", "rise_capacitance", "fall_capacitance"])
def test_a_wrong_capacitance(refs, lib, what):
    c = cell_of(lib, "AOI21_X1")
    cap = c.input_caps["B1"]
    r, f, cc = cap.rise, cap.fall, cap.capacitance
    c.input_caps["B1"] = {"capacitance": WrittenCap(r, f, cc * 1.2),
                          "rise_capacitance": WrittenCap(r * 0.8, f, cc),
                          "fall_capacitance": WrittenCap(r, f * 0.8, cc)}[what]
    v = judge(lib, refs)
    assert not v.passed
    assert len(v.failures()) == 1 and caught_on(v, f"AOI21_X1 pin B1 {what}"), v.text()
    assert isinstance(cap, PinCap)


# ------------------------------------------------------------------ MUX2 X1
S_POS, S_NEG = {"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}


def test_the_mux_states_differ_beyond_the_tolerance(refs, capsys):
    """The planted MUX2 changes below are caught only where the values they exchange
    differ by more than the tolerance; they do, measured: rise against fall in each S
    state, and the two S states against each other (for min for max)."""
    for p in POINTS:
        pos, neg = _m(refs, "MUX2_X1", "S", S_POS, p), _m(refs, "MUX2_X1", "S", S_NEG, p)
        with capsys.disabled():
            print(f"\n  MUX2_X1 S at slew={p[0]:g} load={p[1]:g}: " + "; ".join(
                f"{t} {getattr(pos, t):.5g} (A0=0 A1=1) {getattr(neg, t):.5g} (A0=1 A1=0)"
                for t in TABLES), end="")
    diffs = {t: max(abs(getattr(_m(refs, "MUX2_X1", "S", S_POS, p), t)
                        / getattr(_m(refs, "MUX2_X1", "S", S_NEG, p), t) - 1) for p in POINTS)
             for t in ("cell_rise", "cell_fall")}
    assert min(diffs.values()) > REL, diffs
    for st in (S_POS, S_NEG):
        d = max(abs(_m(refs, "MUX2_X1", "S", st, p).cell_rise
                    / _m(refs, "MUX2_X1", "S", st, p).cell_fall - 1) for p in POINTS)
        assert d > REL, (st, d)


@pytest.mark.parametrize("pin,when,table", [("S", "!A0 & A1", "cell_rise"),
                                            ("S", "A0 & !A1", "fall_transition"),
                                            ("S", None, "cell_fall"), ("A1", None, "rise_transition")])
def test_a_factor_of_two_on_a_mux_table(refs, lib, pin, when, table):
    g = group(lib, "MUX2_X1", pin, when)
    g.tables[table] = g.tables[table] * 2
    v = judge(lib, refs)
    assert not v.passed
    tag = tag_of("MUX2_X1", pin, when)
    assert caught_on(v, tag, f" {table} "), v.text()
    assert all(i.name.startswith(tag) for i in v.failures()), v.text()


@pytest.mark.parametrize("when", ["!A0 & A1", "A0 & !A1"])
def test_a_swapped_edge_in_one_mux_state(refs, lib, when):
    g = group(lib, "MUX2_X1", "S", when)
    g.tables["cell_rise"], g.tables["cell_fall"] = g.tables["cell_fall"], g.tables["cell_rise"]
    v = judge(lib, refs)
    assert not v.passed
    tag = tag_of("MUX2_X1", "S", when)
    assert caught_on(v, tag, "delay cell_"), v.text()
    assert all(i.name.startswith(tag) for i in v.failures()), v.text()


@pytest.mark.parametrize("when,sense,needle", [
    ("!A0 & A1", "negative_unate", "delay cell_fall (reference cell_rise)"),
    ("A0 & !A1", "positive_unate", "delay cell_rise (reference cell_fall)"),
    (None, "positive_unate", "delay cell_rise (reference cell_fall)"),
    (None, "negative_unate", "delay cell_fall (reference cell_rise)")])
def test_a_mux_sense_written_the_other_way(refs, lib, when, sense, needle):
    g = group(lib, "MUX2_X1", "S", when)
    g.sense = sense
    v = judge(lib, refs)
    assert not v.passed
    tag = tag_of("MUX2_X1", "S", when)
    assert any("output edge" in i.name for i in v.failures())
    assert caught_on(v, tag, needle), v.text()
    assert all(i.name.startswith(tag) for i in v.failures()), v.text()


def test_min_for_max_in_the_mux_non_unate_group(refs, lib):
    states = [group(lib, "MUX2_X1", "S", w) for w in ("!A0 & A1", "A0 & !A1")]
    plain = group(lib, "MUX2_X1", "S", None)
    for t in TABLES:
        plain.tables[t] = np.minimum.reduce([a.tables[t] for a in states])
    v = judge(lib, refs)
    assert not v.passed
    assert caught_on(v, "MUX2_X1 S->Y unconditional", "cell_rise"), v.text()
    assert caught_on(v, "MUX2_X1 S->Y unconditional", "cell_fall"), v.text()
    assert all(i.name.startswith("MUX2_X1 S->Y unconditional") for i in v.failures())
