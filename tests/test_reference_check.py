"""The Liberty-vs-independent-simulation verdict on synthetic tables: it must catch a
factor of 2, swapped edges, a wrong timing sense and a wrong capacitance."""
from types import SimpleNamespace

import numpy as np
import pytest

from elasticdelay.config import Corner
from elasticdelay.liberty.tables import ArcTables, CellTables, LibraryTables, PinCap
from elasticdelay.main_job import liberty_vs_reference

I1 = np.array([0.01, 0.1, 1.0])
I2 = np.array([0.001, 0.01, 0.1])
VALS = {"cell_rise": 0.30, "cell_fall": 0.20, "rise_transition": 0.35, "fall_transition": 0.25}


def lib(sense="negative_unate", tables=None, cap=PinCap(0.0021, 0.0019)):
    t = {n: np.full((3, 3), v) for n, v in (tables or VALS).items()}
    arc = ArcTables("A", "Y", sense, I1, I2, t)
    return LibraryTables("L", Corner(1.2, 55), None,
                         [CellTables("INV_X1", {"Y": "(!A)"}, {"A": cap}, [arc])])


def ref(**kw):
    d = dict(vdd=1.2, temp=55.0, slew=0.05, load=0.005, rise_capacitance=0.0021,
             fall_capacitance=0.0019, **VALS)
    d.update(kw)
    return SimpleNamespace(**d)


def v(L, refs):
    return liberty_vs_reference(L, Corner(1.2, 55), "INV_X1", refs)


def test_agreeing_values_pass():
    assert v(lib(), [ref(), ref(slew=0.5, load=0.05)]).passed


def test_no_reference_points_fails():
    assert not v(lib(), []).passed


@pytest.mark.parametrize("table", list(VALS))
def test_a_factor_of_two_on_any_table_is_caught_on_the_arc(table):
    t = dict(VALS)
    t[table] *= 2
    out = v(lib(tables=t), [ref()])
    assert not out.passed
    assert all("A->Y" in i.name for i in out.failures())


def test_swapped_edges_are_caught():
    t = dict(VALS)
    t["cell_rise"], t["cell_fall"] = t["cell_fall"], t["cell_rise"]
    assert not v(lib(tables=t), [ref()]).passed


def test_wrong_sense_is_caught_by_edge_and_value():
    out = v(lib(sense="positive_unate"), [ref()])
    assert not out.passed
    names = " ".join(i.name for i in out.failures())
    assert "output edge" in names and "delay" in names


def test_one_point_failing_among_passing_ones():
    out = v(lib(), [ref(), ref(slew=0.5, cell_fall=0.2 * 1.06), ref(slew=0.9)])
    assert not out.passed and len(out.failures()) == 1
    assert "input rise delay" in out.failures()[0].name


@pytest.mark.parametrize("cap", [PinCap(0.0042, 0.0019), PinCap(0.0021, 0.00095),
                                 PinCap(0.0019, 0.0021)])
def test_capacitance_factor_of_two_or_swapped_edges_is_caught(cap):
    assert not v(lib(cap=cap), [ref()]).passed
