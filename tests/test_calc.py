"""The calculator on synthetic tables: chains, rings, loads and the larger-of rules."""
import numpy as np
import pytest

from elasticdelay.calc.interp import bilinear
from elasticdelay.calc.paths import (PathError, chain_stages, propagate, ring_period,
                                     ring_stages)
from elasticdelay.config import Corner
from elasticdelay.liberty.tables import ArcTables, CellTables, LibraryTables, PinCap

I1 = np.array([0.01, 0.05, 0.2, 1.0])
I2 = np.array([0.001, 0.005, 0.02, 0.1])


def tab(a, b, c, d):
    return np.array([[a + b * s + c * l + d * s * l for l in I2] for s in I1])


def lib(sense="negative_unate", rise_cap=0.0021, fall_cap=0.0019, const=False):
    if const:
        t = {"cell_rise": tab(0.03, 0, 0, 0), "cell_fall": tab(0.02, 0, 0, 0),
             "rise_transition": tab(0.05, 0, 0, 0), "fall_transition": tab(0.04, 0, 0, 0)}
    else:
        t = {"cell_rise": tab(0.02, 0.3, 4.0, 1.0), "cell_fall": tab(0.015, 0.2, 2.5, 0.7),
             "rise_transition": tab(0.01, 0.25, 6.0, 0.5), "fall_transition": tab(0.008, 0.15, 4.0, 0.4)}
    arc = ArcTables("A", "Y", sense, I1, I2, t)
    cell = CellTables("INV_X1", {"Y": "(!A)"}, {"A": PinCap(rise_cap, fall_cap)}, [arc])
    return LibraryTables("L", Corner(1.2, 55), None, [cell])


def test_chain_by_hand():
    L = lib()
    arc = L.cells[0].arcs[0]
    st = chain_stages("INV_X1", 3, 0.01)
    res = propagate(L, st, "rise", 0.1)
    # step by step in the test: stage 1 falls into the next input's fall capacitance, stage 2 rises ...
    slew, t, edge = 0.1, 0.0, "rise"
    loads = [0.0019, 0.0021, 0.01]
    for k, r in enumerate(res):
        oe = "fall" if edge == "rise" else "rise"
        d = bilinear(I1, I2, arc.tables[f"cell_{oe}"], slew, loads[k])
        s = bilinear(I1, I2, arc.tables[f"{oe}_transition"], slew, loads[k])
        t += d
        assert r.out_edge == oe and r.load == pytest.approx(loads[k])
        assert r.delay == pytest.approx(d) and r.out_slew == pytest.approx(s)
        assert r.arrival == pytest.approx(t)
        slew, edge = s, oe


def test_edge_capacitance_follows_the_net_edge_in_both_orders():
    # unequal rise and fall capacitances, both ways round: the falling net uses fall_cap
    a = propagate(lib(rise_cap=0.003, fall_cap=0.001), chain_stages("INV_X1", 2, 0.0), "rise", 0.1)
    b = propagate(lib(rise_cap=0.001, fall_cap=0.003), chain_stages("INV_X1", 2, 0.0), "rise", 0.1)
    assert a[0].out_edge == "fall"
    assert a[0].load == pytest.approx(0.001) and b[0].load == pytest.approx(0.003)
    assert b[0].delay > a[0].delay


def test_positive_unate_keeps_the_edge_and_unknown_sense_fails():
    r = propagate(lib(sense="positive_unate"), chain_stages("INV_X1", 2, 0.0), "rise", 0.1)
    assert [x.out_edge for x in r] == ["rise", "rise"]
    with pytest.raises(PathError):
        propagate(lib(sense="non_unate"), chain_stages("INV_X1", 1, 0.0), "rise", 0.1)


def test_ring_with_constant_tables_is_n_times_rise_plus_fall():
    r = ring_period(lib(const=True), ring_stages("INV_X1", 5), 0.1)
    assert r.period == pytest.approx(5 * (0.03 + 0.02))


def test_ring_converges_to_its_own_slew():
    L = lib()
    r = ring_period(L, ring_stages("INV_X1", 5), 0.5)
    r2 = ring_period(L, ring_stages("INV_X1", 5), 0.02)
    assert r.period == pytest.approx(r2.period, rel=1e-8)
    # the period is the sum of each stage's rise and fall delay in the steady state
    assert r.period == pytest.approx(sum(x.delay for x in r.laps), rel=1e-12)


def test_even_ring_and_missing_cell_fail():
    with pytest.raises(PathError):
        ring_period(lib(), ring_stages("INV_X1", 4), 0.1)
    with pytest.raises(PathError):
        propagate(lib(), chain_stages("NAND2", 2, 0.0), "rise", 0.1)


def test_pin_capacitance_is_the_larger_in_both_orders():
    assert PinCap(0.002, 0.003).capacitance == 0.003
    assert PinCap(0.003, 0.002).capacitance == 0.003
