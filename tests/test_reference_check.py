"""The Liberty-vs-independent-simulation verdict (elasticdelay.refcheck) on synthetic
measurements, no ngspice: every cell of the reference, every state, every table.

The measurements are affine in (slew, load) with values that differ by table, state
and pin, so that a library whose tables hold the same affine functions looks them up
exactly (bilinear look-up is exact on affine tables) and passes; each planted change
(a factor of 2 on one table, a swapped edge, a swapped sense, two states' tables
exchanged, min for max, a wrong capacitance of each kind, a missing state group)
must fail by a value outside its tolerance on the named arc or pin.

MUX2 X1 is the cell whose states' senses differ: S is positive unate with A0 = 0,
A1 = 1 and negative unate with A0 = 1, A1 = 0, so its group with no condition is
non_unate and holds, table by table, the largest over the two states whichever input
edge made each output edge.  Its S states are made unequal in both orders (MUX_TILT:
the positive state the larger in cell_rise and fall_transition, the negative one in
cell_fall and rise_transition; and the same reversed), so that min for max, one
state's tables in place of the largest, a state's sense written the other way, the
non_unate sense written as a unate one and a unate group written non_unate are each
caught by a finite value outside its tolerance on the named group; and each of its
groups has a case just past the limit on each side.

The helpers here (library_from, caught_on) are also used by
tests/test_reference_library.py on measured values.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, replace

import numpy as np
import pytest

from elasticdelay import config
from elasticdelay.config import Corner
from elasticdelay.calc.interp import bilinear
from elasticdelay.liberty.tables import TABLES, ArcTables, CellTables, LibraryTables, PinCap
from elasticdelay.reference import (CellMeasurement, reference_cells, sense_of,
                                    sensitising_states, when_of)
from elasticdelay.reference.cells import get_cell
from elasticdelay.refcheck import liberty_vs_reference

CORNER = Corner(1.2, 55.0)
#: off the written index in both axes; the last in the last interval of each axis;
#: the first is the pin-capacitance condition (config.PIN_CAP_SLEW, PIN_CAP_LOAD)
POINTS = ((config.PIN_CAP_SLEW, config.PIN_CAP_LOAD), (0.07, 0.004), (0.6, 0.026), (1.2, 0.14))
I1, I2 = np.array(config.SLEW_INDEX), np.array(config.LOAD_INDEX)


def test_the_points_are_off_the_grid_and_reach_the_last_intervals():
    for s, l in POINTS:
        assert s not in config.SLEW_INDEX and l not in config.LOAD_INDEX
    assert I1[-2] < POINTS[-1][0] < I1[-1] and I2[-2] < POINTS[-1][1] < I2[-1]


# ------------------------------------------------------------------ builders
#: MUX2 X1's S states made unequal, in mixed order: {state index: {table: factor}}
#: (state 0: A0=0 A1=1, positive unate; state 1: A0=1 A1=0, negative unate)
MUX_TILT = {("MUX2_X1", "S"): {0: {"cell_rise": 1.25, "fall_transition": 1.25},
                               1: {"cell_fall": 1.25, "rise_transition": 1.25}}}
#: the same, each table's order reversed
MUX_TILT_REVERSED = {("MUX2_X1", "S"): {0: {"cell_fall": 1.25, "rise_transition": 1.25},
                                        1: {"cell_rise": 1.25, "fall_transition": 1.25}}}


def synthetic_refs(cells=None, corner=CORNER, points=POINTS, tilt=MUX_TILT) -> list:
    """Affine measurements of every arc-state of the reference's cells: each table's
    value grows with slew and load, and differs by cell, pin, state and edge; `tilt`
    scales some tables of some states ({(cell, pin): {state index: {table: factor}}})."""
    out = []
    for ci, name in enumerate(cells or reference_cells()):
        c = get_cell(name)
        for pi, pin in enumerate(c.inputs):
            for si, st in enumerate(sensitising_states(name, pin)):
                k = 1.0 + 0.11 * ci + 0.23 * pi + 0.31 * si
                neg = sense_of(name, pin, st) == "negative_unate"
                scale = tilt.get((name, pin), {}).get(si, {})
                for s, l in points:
                    v = {"cell_rise": 0.030 * k + 0.90 * s + 9.0 * l,
                         "cell_fall": 0.020 * k + 0.55 * s + 6.0 * l,
                         "rise_transition": 0.025 * k + 0.40 * s + 14.0 * l,
                         "fall_transition": 0.015 * k + 0.30 * s + 10.0 * l}
                    v = {t: x * scale.get(t, 1.0) for t, x in v.items()}
                    out.append(CellMeasurement(
                        cell=name, flavour="std", related_pin=pin, pin=c.output, state=dict(st),
                        when=when_of(st), vdd=corner.vdd, temp=corner.temp, slew=s, load=l,
                        out_edge_for_input_rise="fall" if neg else "rise",
                        out_edge_for_input_fall="rise" if neg else "fall",
                        **v, rise_capacitance=0.0017 * k + 0.0002 * s,
                        fall_capacitance=0.0015 * k + 0.0001 * s,
                        max_step_ps=0.25, settle_ns=1.0, driver="synthetic"))
    return out


def _affine_table(ms, table):
    """The affine function of (slew, load) through the measurements' values (least
    squares; exact through two or three points, or any count of affine values), on the
    written index."""
    A = np.array([[1.0, m.slew, m.load] for m in ms])
    y = np.array([getattr(m, table) for m in ms])
    c, *_ = np.linalg.lstsq(A, y, rcond=None)
    return c[0] + c[1] * I1[:, None] + c[2] * I2[None, :]


def largest_over_states(groups) -> ArcTables:
    """The group with no condition of one related pin, written here from the state
    groups (not by the product's writer): each table entry by entry the largest over
    the states; its timing_sense the states' common sense, non_unate when they
    differ."""
    g0 = groups[0]
    senses = {g.sense for g in groups}
    return ArcTables(g0.related_pin, g0.pin, g0.sense if len(senses) == 1 else "non_unate",
                     g0.index_1.copy(), g0.index_2.copy(),
                     {t: np.maximum.reduce([np.asarray(g.tables[t], float) for g in groups])
                      for t in TABLES})


def library_from(refs, corner=CORNER, cap_point=POINTS[0]) -> LibraryTables:
    """A library whose tables pass through the measured values: per arc-state, each
    table affine in (slew, load) through its measurements (written index), a group
    with `when` per state of a cell with side inputs and the entry-by-entry largest
    over the states with no condition (largest_over_states: non_unate where the
    states' senses differ); pin capacitances the largest over the states at
    cap_point."""
    cells = []
    names = list(dict.fromkeys(m.cell for m in refs))
    for name in names:
        c = get_cell(name)
        arcs, caps = [], {}
        for pin in c.inputs:
            states = sensitising_states(name, pin)
            groups = []
            for st in states:
                ms = [m for m in refs if m.cell == name and m.related_pin == pin and m.state == st]
                groups.append(ArcTables(pin, c.output, sense_of(name, pin, st), I1.copy(),
                                        I2.copy(), {t: _affine_table(ms, t) for t in TABLES},
                                        when=when_of(st), sdf_cond=when_of(st) and "cond"))
            if states == [{}]:
                g = groups[0]
                arcs.append(replace(g, when=None, sdf_cond=None))
            else:
                arcs += groups
                arcs.append(largest_over_states(groups))
            at = [m for m in refs if m.cell == name and m.related_pin == pin
                  and (m.slew, m.load) == tuple(cap_point)]
            caps[pin] = PinCap(max(m.rise_capacitance for m in at),
                               max(m.fall_capacitance for m in at))
        cells.append(CellTables(name, {c.output: c.function}, caps, arcs))
    return LibraryTables("synthetic", corner, None, cells)


def group(lib, cell, pin, when=None):
    c = next(x for x in lib.cells if x.name == cell)
    return next(a for a in c.arcs if a.related_pin == pin and a.when == when)


def cell_of(lib, name):
    return next(x for x in lib.cells if x.name == name)


def caught_on(verdict, *needles) -> list:
    """The failed items whose names hold every needle and whose error is a finite
    value outside its limit."""
    return [i for i in verdict.failures()
            if all(n in i.name for n in needles) and math.isfinite(i.error) and i.error > i.limit]


def judge(lib, refs, **kw):
    return liberty_vs_reference(lib, CORNER, refs, **kw)


@pytest.fixture(scope="module")
def refs():
    return synthetic_refs()


@pytest.fixture
def lib(refs):
    return library_from(refs)


# ------------------------------------------------------------------ the honest library
def test_the_honest_library_passes_every_entry_of_every_cell_and_state(refs, lib):
    v = judge(lib, refs, cells=reference_cells())
    assert v.passed, v.text()
    names = [i.name for i in v.items]
    # every group, input edge (or output edge, non_unate), table and point is an item;
    # every pin has three caps
    pairs = {"negative_unate": (("input rise", "cell_fall"), ("input fall", "cell_rise"),
                                ("input rise", "fall_transition"), ("input fall", "rise_transition")),
             "positive_unate": (("input rise", "cell_rise"), ("input fall", "cell_fall"),
                                ("input rise", "rise_transition"), ("input fall", "fall_transition")),
             "non_unate": (("output rise", "cell_rise"), ("output fall", "cell_fall"),
                           ("output rise", "rise_transition"), ("output fall", "fall_transition"))}
    for cell in reference_cells():
        c = get_cell(cell)
        for pin in c.inputs:
            states = sensitising_states(cell, pin)
            senses = [sense_of(cell, pin, st) for st in states]
            plain = senses[0] if len(set(senses)) == 1 else "non_unate"
            groups = [(f"{cell} {pin}->Y", plain)] if states == [{}] else (
                [(f"{cell} {pin}->Y when {when_of(st)} [", se) for st, se in zip(states, senses)]
                + [(f"{cell} {pin}->Y unconditional", plain)])
            for g, sense in groups:
                for e, t in pairs[sense]:
                    for s, l in POINTS:
                        hits = [n for n in names if n.startswith(g) and f"{e} " in n
                                and f" {t} " in n and f"slew={s:g} load={l:g}" in n]
                        assert len(hits) == 1, (g, e, t, s, l, hits)
                assert sum(n.startswith(g) for n in names) == 4 * len(POINTS), g
            for cap in ("rise_capacitance", "fall_capacitance", "capacitance (larger"):
                assert sum(f"{cell} pin {pin} {cap}" in n for n in names) == 1


def test_no_reference_measurements_fail(lib):
    assert not judge(lib, []).passed
    v = judge(lib, [], cells=["NAND2_X1"])
    assert not v.passed and "NAND2_X1" in v.failures()[0].name


def test_a_cell_named_but_not_measured_fails(refs, lib):
    v = judge(lib, [m for m in refs if m.cell != "NOR2_X1"], cells=reference_cells())
    bad = v.failures()
    assert not v.passed and len(bad) == 1 and "NOR2_X1" in bad[0].name


def test_a_cell_measured_but_not_in_the_library_fails(refs, lib):
    lib.cells = [c for c in lib.cells if c.name != "INV_X4"]
    v = judge(lib, refs)
    assert not v.passed and [i.name for i in v.failures()] == ["INV_X4"]


def test_a_measurement_off_the_corner_fails(refs, lib):
    v = judge(lib, refs + [replace(refs[0], vdd=1.25)])
    assert not v.passed and len(v.failures()) == 1


# ------------------------------------------------------------------ planted changes
CASES = [("INV_X1", "A", None), ("NAND2_X1", "B", "A"), ("AOI21_X1", "B1", "A1 & !A2"),
         ("AOI21_X1", "B1", None), ("NOR2_X1", "A", None),
         # MUX2: S's positive state, its negative state, its non_unate group; a data
         # input's state and its (positive unate) group with no condition
         ("MUX2_X1", "S", "!A0 & A1"), ("MUX2_X1", "S", "A0 & !A1"), ("MUX2_X1", "S", None),
         ("MUX2_X1", "A0", "A1 & !S"), ("MUX2_X1", "A1", None)]


def tag_of(cell, pin, when):
    """The start of the names of a group's items."""
    if when:
        return f"{cell} {pin}->Y when {when} ["
    return f"{cell} {pin}->Y" + (" unconditional" if cell not in ("INV_X1", "INV_X4") else "")


@pytest.mark.parametrize("cell,pin,when", CASES)
@pytest.mark.parametrize("table", TABLES)
def test_a_factor_of_two_on_one_table_is_caught_on_its_group(refs, lib, cell, pin, when, table):
    g = group(lib, cell, pin, when)
    g.tables[table] = g.tables[table] * 2
    v = judge(lib, refs)
    assert not v.passed
    tag = f"{cell} {pin}->Y " + (f"when {when} [" if when else "unconditional" if cell != "INV_X1" else "")
    assert caught_on(v, tag, f" {table} "), v.text()
    # nothing else is hit: only this group's items fail
    assert all(i.name.startswith(tag.rstrip()) for i in v.failures()), v.text()


@pytest.mark.parametrize("cell,pin,when", CASES)
def test_swapped_edges_are_caught(refs, lib, cell, pin, when):
    g = group(lib, cell, pin, when)
    g.tables["cell_rise"], g.tables["cell_fall"] = g.tables["cell_fall"], g.tables["cell_rise"]
    v = judge(lib, refs)
    assert not v.passed
    assert caught_on(v, tag_of(cell, pin, when), "delay cell_rise")
    assert caught_on(v, tag_of(cell, pin, when), "delay cell_fall")
    assert all(i.name.startswith(tag_of(cell, pin, when)) for i in v.failures()), v.text()


R_F, F_R = "delay cell_rise (reference cell_fall)", "delay cell_fall (reference cell_rise)"
#: (cell, pin, when, the sense written instead, the finite catch expected)
SENSE_CASES = [
    ("INV_X1", "A", None, "positive_unate", R_F),
    ("NAND2_X1", "B", "A", "positive_unate", R_F),
    ("AOI21_X1", "B1", "A1 & !A2", "positive_unate", R_F),
    ("AOI21_X1", "B1", None, "positive_unate", R_F),
    ("NOR2_X1", "A", None, "positive_unate", R_F),
    # a MUX2 state's sense written the other way
    ("MUX2_X1", "S", "!A0 & A1", "negative_unate", F_R),
    ("MUX2_X1", "S", "A0 & !A1", "positive_unate", R_F),
    ("MUX2_X1", "A0", "A1 & !S", "negative_unate", F_R),
    # the non_unate group written unate: each input edge meets the output edge the
    # other state makes
    ("MUX2_X1", "S", None, "positive_unate", R_F),
    ("MUX2_X1", "S", None, "negative_unate", F_R),
    # a unate group or state written non_unate: it claims the output edge the
    # reference never saw that input edge make
    ("MUX2_X1", "A1", None, "non_unate", F_R),
    ("MUX2_X1", "A0", "!A1 & !S", "non_unate", F_R),
    ("NAND2_X1", "A", "B", "non_unate", R_F),
    ("AOI21_X1", "B1", None, "non_unate", R_F),
]


@pytest.mark.parametrize("cell,pin,when,sense,needle", SENSE_CASES)
def test_a_swapped_sense_is_caught_by_edge_and_by_value(refs, lib, cell, pin, when, sense, needle):
    g = group(lib, cell, pin, when)
    assert g.sense != sense
    g.sense = sense
    v = judge(lib, refs)
    assert not v.passed
    tag = tag_of(cell, pin, when)
    edge_items = [i for i in v.failures() if "output edge" in i.name]
    assert edge_items and all(i.name.startswith(tag) for i in edge_items)
    assert all("Liberty gives output rise" in i.note or "Liberty gives output fall" in i.note
               for i in edge_items)
    assert all(f"timing_sense {sense}" in i.note for i in edge_items)
    assert caught_on(v, tag, needle), v.text()
    assert all(i.name.startswith(tag) for i in v.failures()), v.text()


def test_the_non_unate_sense_is_judged_against_the_states_senses(refs, lib):
    """S's group with no condition passes as non_unate (its states' senses differ) and
    fails as either unate sense; A0's (both states positive) passes as positive_unate
    and fails as non_unate or negative_unate."""
    for cell, pin, good in (("MUX2_X1", "S", "non_unate"), ("MUX2_X1", "A0", "positive_unate")):
        for sense in ("non_unate", "positive_unate", "negative_unate"):
            L = library_from(refs)
            g = group(L, cell, pin, None)
            assert g.sense == good
            g.sense = sense
            v = judge(L, refs)
            assert v.passed == (sense == good), (pin, sense, v.text())
            if sense != good:
                assert caught_on(v, tag_of(cell, pin, None), "delay cell_")


def test_two_states_exchanged_are_caught_on_both(refs, lib):
    a = group(lib, "AOI21_X1", "B1", "!A1 & !A2")
    b = group(lib, "AOI21_X1", "B1", "A1 & !A2")
    a.tables, b.tables = b.tables, a.tables
    v = judge(lib, refs)
    assert not v.passed
    assert caught_on(v, "AOI21_X1 B1->Y when !A1 & !A2 [A1=0 A2=0]")
    assert caught_on(v, "AOI21_X1 B1->Y when A1 & !A2 [A1=1 A2=0]")


def test_exchanged_conditions_are_caught_too(refs, lib):
    a = group(lib, "AOI21_X1", "B1", "!A1 & !A2")
    b = group(lib, "AOI21_X1", "B1", "!A1 & A2")
    a.when, b.when = b.when, a.when
    v = judge(lib, refs)
    assert caught_on(v, "AOI21_X1 B1->Y when !A1 & A2 [A1=0 A2=1]")
    assert caught_on(v, "AOI21_X1 B1->Y when !A1 & !A2 [A1=0 A2=0]")


@pytest.mark.parametrize("tilt", [MUX_TILT, MUX_TILT_REVERSED], ids=["tilt", "reversed"])
@pytest.mark.parametrize("cell,pin", [("AOI21_X1", "B1"), ("MUX2_X1", "S")])
def test_min_for_max_in_the_unconditional_group_is_caught(cell, pin, tilt):
    refs = synthetic_refs(tilt=tilt)
    lib = library_from(refs)
    assert judge(lib, refs).passed
    c = cell_of(lib, cell)
    states = [a for a in c.arcs if a.related_pin == pin and a.when]
    plain = group(lib, cell, pin, None)
    for t in TABLES:
        plain.tables[t] = np.minimum.reduce([a.tables[t] for a in states])
    v = judge(lib, refs)
    assert not v.passed
    for t in TABLES:
        assert caught_on(v, f"{cell} {pin}->Y unconditional", f" {t} "), t
    assert all(i.name.startswith(f"{cell} {pin}->Y unconditional") for i in v.failures())


@pytest.mark.parametrize("tilt", [MUX_TILT, MUX_TILT_REVERSED], ids=["tilt", "reversed"])
def test_the_non_unate_group_is_the_largest_per_table_whichever_state_holds_it(tilt):
    """MUX2's S: each state is the larger in two tables (in mixed order, and in the
    order reversed).  Either state's tables in the non_unate group are caught on the
    two tables it is the smaller in, and only those; the largest per table passes."""
    refs = synthetic_refs(tilt=tilt)
    lib = library_from(refs)
    larger = {t: si for si, ts in tilt[("MUX2_X1", "S")].items() for t in ts}
    states = [group(lib, "MUX2_X1", "S", w) for w in ("!A0 & A1", "A0 & !A1")]
    for si, st in enumerate(states):
        L = library_from(refs)
        p = group(L, "MUX2_X1", "S", None)
        for t in TABLES:
            p.tables[t] = st.tables[t].copy()
        v = judge(L, refs)
        assert not v.passed
        for t in TABLES:
            hit = caught_on(v, "MUX2_X1 S->Y unconditional", f" {t} ")
            assert bool(hit) == (larger[t] != si), (si, t, v.text())
        assert all(i.name.startswith("MUX2_X1 S->Y unconditional") for i in v.failures())


def test_the_non_unate_largest_is_over_opposite_input_edges():
    """S's cell_rise in the non_unate group is the larger of the positive state's
    (made by S rising) and the negative state's (made by S falling): the reference's
    values, read from the measurements by their output edge."""
    refs = synthetic_refs()
    lib = library_from(refs)
    p = group(lib, "MUX2_X1", "S", None)
    for s, l in POINTS:
        pos, neg = (next(m for m in refs if (m.cell, m.related_pin, m.state, m.slew, m.load)
                         == ("MUX2_X1", "S", st, s, l))
                    for st in ({"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}))
        assert (pos.out_edge_for_input_rise, neg.out_edge_for_input_fall) == ("rise", "rise")
        for t in TABLES:
            got = bilinear(p.index_1, p.index_2, p.tables[t], s, l)
            assert got == pytest.approx(max(getattr(pos, t), getattr(neg, t)), rel=1e-9)
            assert getattr(pos, t) != pytest.approx(getattr(neg, t), rel=0.1)


def test_the_unconditional_group_is_the_largest_not_any_one_state(refs, lib):
    """With three unequal states, each one state's tables in the unconditional group
    are caught unless that state is the largest at every entry (it is, here: the
    synthetic values grow with the state's index)."""
    c = cell_of(lib, "AOI21_X1")
    states = [a for a in c.arcs if a.related_pin == "B1" and a.when]
    for k, s in enumerate(states):
        L = library_from(refs)
        p = group(L, "AOI21_X1", "B1", None)
        for t in TABLES:
            p.tables[t] = s.tables[t].copy()
        v = judge(L, refs)
        assert v.passed == (k == len(states) - 1), (s.when, v.text())


@dataclass
class WrittenCap:
    """A pin's capacitances as a file may write them: `capacitance` on its own."""
    rise: float
    fall: float
    capacitance: float


@pytest.mark.parametrize("what", ["capacitance", "rise_capacitance", "fall_capacitance"])
@pytest.mark.parametrize("cell,pin", [("INV_X1", "A"), ("AOI21_X1", "B1"), ("NAND2_X1", "A")])
def test_a_wrong_capacitance_of_each_kind_is_caught_on_its_pin(refs, lib, what, cell, pin):
    c = cell_of(lib, cell)
    cap = c.input_caps[pin]
    r, f, cc = cap.rise, cap.fall, cap.capacitance
    if what == "capacitance":
        c.input_caps[pin] = WrittenCap(r, f, cc * 1.2)
    elif what == "rise_capacitance":
        c.input_caps[pin] = WrittenCap(r * 0.8, f, cc)
    else:
        c.input_caps[pin] = WrittenCap(r, f * 0.8, cc)
    v = judge(lib, refs)
    assert not v.passed
    bad = v.failures()
    assert len(bad) == 1 and caught_on(v, f"{cell} pin {pin} {what}"), v.text()


def test_swapped_capacitances_are_caught(refs, lib):
    c = cell_of(lib, "AOI21_X1")
    cap = c.input_caps["A1"]
    c.input_caps["A1"] = PinCap(cap.fall, cap.rise)
    v = judge(lib, refs)
    assert caught_on(v, "AOI21_X1 pin A1 rise_capacitance")
    assert caught_on(v, "AOI21_X1 pin A1 fall_capacitance")


def test_the_pin_capacitance_is_the_largest_over_states(refs, lib):
    """B1 of AOI21 has three states with unequal capacitances: the smallest written
    is caught."""
    ms = [m for m in refs if m.cell == "AOI21_X1" and m.related_pin == "B1"
          and (m.slew, m.load) == POINTS[0]]
    lo = PinCap(min(m.rise_capacitance for m in ms), min(m.fall_capacitance for m in ms))
    cell_of(lib, "AOI21_X1").input_caps["B1"] = lo
    v = judge(lib, refs)
    assert caught_on(v, "AOI21_X1 pin B1 rise_capacitance (largest over")


def test_caps_need_a_measurement_at_the_pin_capacitance_condition(refs, lib):
    v = judge(lib, [m for m in refs if (m.slew, m.load) != POINTS[0]])
    bad = v.failures()
    assert not v.passed and bad and all("capacitances at" in i.name for i in bad)
    assert len(bad) == sum(len(get_cell(c).inputs) for c in reference_cells())


# ------------------------------------------------------------------ conditions
def test_conditions_are_matched_as_functions_not_text(refs, lib):
    for when, text in (("A2 & !B1", "!B1 & A2"), ("!A1 & A2", "(A2 * A1')"),
                       ("A1 & !A2", "!(A2 | !A1)")):
        for a in cell_of(lib, "AOI21_X1").arcs:
            if a.when == when:
                a.when = text
    v = judge(lib, refs)
    assert v.passed, v.text()


@pytest.mark.parametrize("when", ["!A1", "A1 & A2", "A1 & !A2 & B1", "!A1 & !A2 | A1 & !A2",
                                  "A1 & !A2 & Q", "A1 & & A2"])
def test_a_condition_that_is_no_measured_state_fails(refs, lib, when):
    a = group(lib, "AOI21_X1", "B1", "A1 & !A2")
    a.when = when
    v = judge(lib, refs)
    assert not v.passed
    assert any(f"when {when}" in i.name and not math.isfinite(i.error) for i in v.failures())
    # and the state A1=1 A2=0 has now no group of its own
    assert any("B1->Y [A1=1 A2=0]" in i.name for i in v.failures())


def test_a_state_with_no_measurement_fails_never_skipped(refs, lib):
    v = judge(lib, [m for m in refs if not (m.cell == "AOI21_X1" and m.state == {"A1": 0, "A2": 1})])
    bad = [i.name for i in v.failures()]
    assert any("when !A1 & A2" in n and "no measurement in this state" in
               next(i.note for i in v.failures() if i.name == n) for n in bad)
    # the largest over the states is unknown at every point
    assert sum("B1->Y unconditional" in n for n in bad) == len(POINTS)


def test_a_missing_state_group_or_unconditional_group_fails(refs, lib):
    c = cell_of(lib, "NOR2_X1")
    c.arcs = [a for a in c.arcs if not (a.related_pin == "B" and a.when == "!A")]
    v = judge(lib, refs)
    assert [i.name for i in v.failures()] == ["NOR2_X1 B->Y [A=0]"]
    L = library_from(refs)
    c = cell_of(L, "NOR2_X1")
    c.arcs = [a for a in c.arcs if not (a.related_pin == "B" and a.when is None)]
    v = judge(L, refs)
    assert [i.name for i in v.failures()] == ["NOR2_X1 B->Y unconditional"]


# ------------------------------------------------------------------ single-item cases
def test_one_point_failing_among_passing_ones_just_past_the_limit(refs):
    """One value 1.06 x its reference (the limit is 5%) fails alone; 1.04 x passes."""
    for factor, passes in ((1.06, False), (1.04, True), (0.94, False), (0.96, True)):
        bumped = [replace(m, cell_fall=m.cell_fall * factor)
                  if (m.cell, m.related_pin, m.slew) == ("INV_X1", "A", 0.6) else m for m in refs]
        v = judge(library_from(refs), bumped)
        assert v.passed == passes, (factor, v.text())
        if not passes:
            assert len(v.failures()) == 1
            assert "INV_X1 A->Y input rise delay cell_fall at V=1.2 T=55 slew=0.6" in v.failures()[0].name


def set_lookup(g, table, slew, load, target) -> None:
    """Change the one entry of g.tables[table] that weighs most in the bilinear look-up
    at (slew, load), so that the look-up there gives `target`; the other entries stay."""
    def bracket(axis, x):
        i = min(max(int(np.searchsorted(axis, x, side="right") - 1), 0), len(axis) - 2)
        return i, (x - axis[i]) / (axis[i + 1] - axis[i])
    i, f = bracket(np.asarray(g.index_1, float), slew)
    j, h = bracket(np.asarray(g.index_2, float), load)
    corners = {(i, j): (1 - f) * (1 - h), (i + 1, j): f * (1 - h),
               (i, j + 1): (1 - f) * h, (i + 1, j + 1): f * h}
    (a, b), w = max(corners.items(), key=lambda kv: kv[1])
    now = bilinear(g.index_1, g.index_2, g.tables[table], slew, load)
    t = np.array(g.tables[table], float)
    t[a, b] += (target - now) / w
    g.tables[table] = t
    assert bilinear(g.index_1, g.index_2, t, slew, load) == pytest.approx(target, rel=1e-12)


#: one MUX2 entry per group: (pin, when, table, point); the positive and negative state
#: of S, its non_unate group, a data input's state and its group with no condition
MUX_ONE_ITEM = [("S", "!A0 & A1", "cell_rise", POINTS[2]), ("S", "A0 & !A1", "cell_rise", POINTS[1]),
                ("S", None, "cell_fall", POINTS[2]), ("S", None, "rise_transition", POINTS[1]),
                ("A0", "A1 & !S", "fall_transition", POINTS[2]), ("A1", None, "cell_rise", POINTS[1])]


@pytest.mark.parametrize("pin,when,table,point", MUX_ONE_ITEM)
def test_one_mux_entry_just_past_the_limit_on_each_side_fails_alone(refs, pin, when, table, point):
    """One look-up of one MUX2 group 1.06 or 0.94 times the reference (the limit is 5%)
    fails, alone, on that group, table and point; 1.04 and 0.96 times pass."""
    s, l = point
    for factor, passes in ((1.06, False), (1.04, True), (0.94, False), (0.96, True)):
        L = library_from(refs)
        g = group(L, "MUX2_X1", pin, when)
        ref = bilinear(g.index_1, g.index_2, g.tables[table], s, l)
        set_lookup(g, table, s, l, factor * ref)
        v = judge(L, refs)
        assert v.passed == passes, (factor, v.text())
        if not passes:
            (bad,) = v.failures()
            assert bad.name.startswith(tag_of("MUX2_X1", pin, when)), bad.name
            assert f" {table} " in bad.name and f"slew={s:g} load={l:g}" in bad.name, bad.name
            assert math.isfinite(bad.error) and bad.error == pytest.approx(abs(factor - 1), rel=1e-6)


@pytest.mark.parametrize("state,table,larger", [({"A0": 0, "A1": 1}, "cell_rise", True),
                                                ({"A0": 1, "A1": 0}, "cell_rise", False),
                                                ({"A0": 1, "A1": 0}, "cell_fall", True)])
def test_one_mux_measurement_just_past_the_limit_on_each_side(refs, state, table, larger):
    """One reference value of an S state moved 1.06 or 0.94 times (the limit is 5%): its
    state group fails at that point; the non_unate group too when that state holds the
    largest of the table (moved up or down, the largest moves with it), and not when it
    is the smaller (its largest is the other state's); 1.04 and 0.96 times pass."""
    lib = library_from(refs)
    s, l = POINTS[2]
    when = when_of(state)
    for factor, passes in ((1.06, False), (1.04, True), (0.94, False), (0.96, True)):
        bumped = [replace(m, **{table: getattr(m, table) * factor})
                  if (m.cell, m.related_pin, m.state, m.slew) == ("MUX2_X1", "S", state, s) else m
                  for m in refs]
        v = judge(lib, bumped)
        assert v.passed == passes, (factor, v.text())
        if not passes:
            names = sorted(i.name for i in v.failures())
            assert all(f" {table} " in n and f"slew={s:g} load={l:g}" in n for n in names), names
            assert sum(n.startswith(f"MUX2_X1 S->Y when {when} [") for n in names) == 1, names
            assert sum(n.startswith("MUX2_X1 S->Y unconditional") for n in names) == int(larger), names
            assert len(names) == 1 + int(larger), names
            assert all(math.isfinite(i.error) and i.error > i.limit for i in v.failures())


def test_the_absolute_floor_holds_small_values(refs):
    """A delay of 10 ps off by 1.5 ps (15%) is within the 2 ps floor; by 2.5 ps it is not."""
    base = [replace(m, cell_fall=0.010) if m.cell == "INV_X1" else m for m in refs]
    lib = library_from(base)
    for off, passes in ((0.0015, True), (0.0025, False)):
        bumped = [replace(m, cell_fall=m.cell_fall + off)
                  if (m.cell, m.slew) == ("INV_X1", 0.6) else m for m in base]
        assert judge(lib, bumped).passed == passes
