"""The independent reference (every cell, inline devices) and the chain and ring benches.

The first part checks the waveform measurements on synthetic waveforms built here,
whose answers are known exactly, and how a deck is bounded by a count of time points
(its .control block, the limit's rule, a deck that can't be bounded).  The ngspice
part runs the reference against the main flow's session runner at one point per arc
(INV X1, both NAND2 X1 arcs, one AOI21 X1 state, and MUX2 X1: a data input
(positive unate) and S in its positive and its negative state; all with a linear
ramp), the count limit on real decks (a limit just under a deck's count of time points
fails naming the deck and what it measured, one just over passes; the product's rule
is far above a normal deck's count; a tiny rule stops a cell deck, the driver deck, the
chain and the ring, each failing by name), and the transistor-level chain and ring.
A check that can't run (no kit, no ngspice, a failed run) fails; nothing is skipped.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from conftest import assert_runner_agrees
from elasticdelay.kit import get_kit

from elasticdelay.reference import (NoCrossing, RefPoint, ReferenceFailure, Thresholds,
                                    crossing, crossings, edge_measure, input_capacitance,
                                    integrate, measure_cell, transition,
                                    transition_around, value_at)

NS = 1e-9

# thresholds with unequal values everywhere, so that a swapped or hard-coded
# threshold changes the answer
ODD = Thresholds(input_rise=0.45, input_fall=0.55, output_rise=0.4, output_fall=0.6,
                 slew_lower_rise=0.1, slew_upper_rise=0.9, slew_lower_fall=0.3,
                 slew_upper_fall=0.7, slew_derate=0.5)


def pwl(points, n_between=7):
    """A sampled piecewise-linear waveform through (t, v) corners, with n_between
    uneven samples inside each segment (linear interpolation is then exact)."""
    ts, vs = [], []
    fr = np.array([0.0, 0.03, 0.11, 0.3, 0.47, 0.62, 0.8, 0.97])[: n_between + 1]
    for (t0, v0), (t1, v1) in zip(points[:-1], points[1:]):
        for f in fr:
            ts.append(t0 + f * (t1 - t0))
            vs.append(v0 + f * (v1 - v0))
    ts.append(points[-1][0])
    vs.append(points[-1][1])
    return np.array(ts), np.array(vs)


# ------------------------------------------------------------------ crossings
def test_crossing_rise_and_fall_known_answers():
    t, v = pwl([(0, 0.0), (1 * NS, 0.0), (2 * NS, 1.8), (5 * NS, 1.8), (5.5 * NS, 0.0), (7 * NS, 0.0)])
    assert crossing(t, v, 0.9, "rise") == pytest.approx(1.5 * NS, rel=1e-12)
    assert crossing(t, v, 0.36, "rise") == pytest.approx(1.2 * NS, rel=1e-12)
    assert crossing(t, v, 0.9, "fall") == pytest.approx(5.25 * NS, rel=1e-12)
    assert crossing(t, v, 1.44, "fall") == pytest.approx(5.1 * NS, rel=1e-12)
    # 'after' selects a later edge
    assert crossing(t, v, 0.9, "fall", after=2 * NS) == pytest.approx(5.25 * NS, rel=1e-12)


def test_crossings_of_a_triangle_counts_each_edge_once():
    corners = [(0, 0.0)]
    for k in range(4):
        corners += [((2 * k + 1) * NS, 1.0), ((2 * k + 2) * NS, 0.0)]
    t, v = pwl(corners)
    up = crossings(t, v, 0.25, "rise")
    dn = crossings(t, v, 0.25, "fall")
    np.testing.assert_allclose(up, [(2 * k + 0.25) * NS for k in range(4)], rtol=1e-12)
    np.testing.assert_allclose(dn, [(2 * k + 1.75) * NS for k in range(4)], rtol=1e-12)
    # a sample exactly on the level counts once
    t2 = np.array([0.0, 1.0, 2.0, 3.0])
    v2 = np.array([0.0, 0.5, 1.0, 1.0])
    np.testing.assert_allclose(crossings(t2, v2, 0.5, "rise"), [1.0])


def test_linear_interpolation_between_coarse_samples():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 0.2, 1.0])
    # between samples 1 and 2: 0.2 + 0.4 * (t - 1) = 0.5 at t = 1.75
    assert crossing(t, v, 0.5, "rise") == pytest.approx(1.75, rel=1e-14)


def test_never_crossing_raises_and_names_the_point():
    t, v = pwl([(0, 0.0), (1 * NS, 0.0), (2 * NS, 1.2), (3 * NS, 1.2)])
    with pytest.raises(NoCrossing, match="point P7"):
        crossing(t, v, 1.5, "rise", what="point P7")        # never reaches the level
    with pytest.raises(NoCrossing, match="point P8"):
        crossing(t, v, 0.6, "fall", what="point P8")        # wrong direction
    with pytest.raises(NoCrossing):
        crossing(t, v, 0.6, "rise", after=2.5 * NS)         # only before 'after'
    with pytest.raises(NoCrossing):
        transition(t, v, 0.2, 1.5, "rise", what="x")       # upper level never reached
    with pytest.raises(NoCrossing):
        transition_around(t, v, 1.5 * NS, 0.2, 1.5, "rise", what="x")
    with pytest.raises(ValueError):
        crossing(t, v, 0.6, "up")


# ------------------------------------------------------------------ transitions
def test_transition_both_edges_known_answers():
    # rise 0 -> 1.8 over 1 ns, fall 1.8 -> 0 over 2 ns
    t, v = pwl([(0, 0.0), (1 * NS, 0.0), (2 * NS, 1.8), (4 * NS, 1.8), (6 * NS, 0.0), (7 * NS, 0.0)])
    assert transition(t, v, 0.36, 1.44, "rise") == pytest.approx(0.6 * NS, rel=1e-12)
    assert transition(t, v, 0.36, 1.44, "fall") == pytest.approx(1.2 * NS, rel=1e-12)
    assert transition_around(t, v, 1.5 * NS, 0.36, 1.44, "rise") == pytest.approx(0.6 * NS, rel=1e-12)
    assert transition_around(t, v, 5.0 * NS, 0.36, 1.44, "fall") == pytest.approx(1.2 * NS, rel=1e-12)
    with pytest.raises(ValueError):
        transition(t, v, 1.44, 0.36, "rise")


def test_edge_measure_uses_the_given_thresholds_for_both_edges():
    vdd = 1.0
    # input rises 1..2 ns; output falls 2..4 ns; input falls 10..11 ns; output rises 11..12 ns
    t, vin = pwl([(0, 0), (1 * NS, 0), (2 * NS, 1), (10 * NS, 1), (11 * NS, 0), (20 * NS, 0)])
    tout, vout = pwl([(0, 1), (2 * NS, 1), (4 * NS, 0), (11 * NS, 0), (12 * NS, 1), (20 * NS, 1)])
    grid = np.union1d(t, tout)
    vin = np.interp(grid, t, vin)
    vout = np.interp(grid, tout, vout)
    # input rise at 0.45 -> 1.45 ns; output fall at 0.6 -> 2.8 ns: delay 1.35 ns
    # fall transition 0.7 -> 0.3: 0.8 ns, over derate 0.5 -> 1.6 ns
    d, tr = edge_measure(grid, vin, vout, vdd, ODD, "rise", "fall", 0.0, "p")
    assert d == pytest.approx(1.35 * NS, rel=1e-12)
    assert tr == pytest.approx(1.6 * NS, rel=1e-12)
    # input fall at 0.55 -> 10.45 ns; output rise at 0.4 -> 11.4 ns: delay 0.95 ns
    # rise transition 0.1 -> 0.9: 0.8 ns, over derate 0.5 -> 1.6 ns
    d2, tr2 = edge_measure(grid, vin, vout, vdd, ODD, "fall", "rise", 5 * NS, "p")
    assert d2 == pytest.approx(0.95 * NS, rel=1e-12)
    assert tr2 == pytest.approx(1.6 * NS, rel=1e-12)
    # the same waveforms with 50% thresholds give other answers: nothing is hard-coded
    half = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
    d3, tr3 = edge_measure(grid, vin, vout, vdd, half, "rise", "fall", 0.0, "p")
    assert d3 == pytest.approx(1.5 * NS, rel=1e-12)
    assert tr3 == pytest.approx(1.2 * NS, rel=1e-12)


def test_edge_measure_raises_when_the_output_never_switches():
    t, vin = pwl([(0, 0), (1 * NS, 0), (2 * NS, 1), (10 * NS, 1)])
    vout = np.ones_like(t)
    with pytest.raises(NoCrossing, match="point Q"):
        edge_measure(t, vin, vout, 1.0, ODD, "rise", "fall", 0.0, "point Q")


# ------------------------------------------------------------------ charge
def test_integrate_and_input_capacitance_known_answers():
    # a triangular current pulse of -2 uA peak over 1 ns: charge -1 fC
    t, i = pwl([(0, 0), (1 * NS, 0), (1.5 * NS, -2e-6), (2 * NS, 0), (3 * NS, 0),
                (3.5 * NS, 3e-6), (4 * NS, 0), (5 * NS, 0)])
    assert integrate(t, i, 0.0, 2.5 * NS) == pytest.approx(-1e-15, rel=1e-12)
    assert integrate(t, i, 2.5 * NS, 5 * NS) == pytest.approx(1.5e-15, rel=1e-12)
    # a part of a segment: from 1.25 ns to 1.5 ns, area of a trapezoid -1 uA .. -2 uA
    assert integrate(t, i, 1.25 * NS, 1.5 * NS) == pytest.approx(-0.375e-15, rel=1e-12)
    assert input_capacitance(t, i, 0.5, 0.0, 2.5 * NS, "rise", "p") == pytest.approx(2e-15, rel=1e-12)
    assert input_capacitance(t, i, 0.5, 2.5 * NS, 5 * NS, "fall", "p") == pytest.approx(3e-15, rel=1e-12)
    with pytest.raises(ReferenceFailure, match="wrong sign"):
        input_capacitance(t, i, 0.5, 0.0, 2.5 * NS, "fall", "p")
    with pytest.raises(ValueError):
        integrate(t, i, 0.0, 9 * NS)
    assert value_at(t, i, 1.25 * NS) == pytest.approx(-1e-6, rel=1e-12)


# ------------------------------------------------------------------ thresholds
class _Header:
    input_threshold_pct_rise = 45.0
    input_threshold_pct_fall = 55.0
    output_threshold_pct_rise = 40.0
    output_threshold_pct_fall = 60.0
    slew_lower_threshold_pct_rise = 10.0
    slew_upper_threshold_pct_rise = 90.0
    slew_lower_threshold_pct_fall = 30.0
    slew_upper_threshold_pct_fall = 70.0
    slew_derate_from_library = 0.5


# ------------------------------------------------------------------ edge pairing
HALF = Thresholds(input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
                  slew_lower_rise=0.2, slew_upper_rise=0.8, slew_lower_fall=0.2,
                  slew_upper_fall=0.8, slew_derate=1.0)


def _stub_cell_run(sense, vdd, rise=(40e-12, 100e-12), fall=(25e-12, 60e-12)):
    """run_deck replaced: the deck's input PWL, and an output that follows it
    (positive_unate) or its complement (negative_unate); an output rise has its 50 %
    crossing rise[0] after the input's, rail to rail over rise[1]; a fall likewise by
    `fall`.  The input source draws the current of 2 fF."""
    import re

    def run(text, folder, prefix, tstop, what):
        xs = [float(x) for x in re.search(r"pwl\(([^)]*)\)", text).group(1).split()]
        pwl = list(zip(xs[0::2], xs[1::2]))
        t = np.union1d(np.array([a for a, _b in pwl]), np.linspace(0.0, pwl[-1][0], 40001))
        vin = np.interp(t, *zip(*pwl))
        up = crossing(t, vin, 0.5 * vdd, "rise")
        dn = crossing(t, vin, 0.5 * vdd, "fall")
        first, second = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
        pts = [(0.0, 0.0 if first == "rise" else vdd)]
        for tc, e in ((up, first), (dn, second)):
            d, full = rise if e == "rise" else fall
            a, b = (0.0, vdd) if e == "rise" else (vdd, 0.0)
            pts += [(tc + d - full / 2, a), (tc + d + full / 2, b)]
        pts.append((t[-1], pts[-1][1]))
        vout = np.interp(t, *zip(*pts))
        return {"time": t, "v(in)": vin, "v(out)": vout, "i(vin)": -2e-15 * np.gradient(vin, t)}
    return run


@pytest.mark.parametrize("state,sense", [({"A0": 0, "A1": 1}, "positive_unate"),
                                         ({"A0": 1, "A1": 0}, "negative_unate")])
def test_each_table_is_named_by_the_output_edge_in_either_sense(state, sense, tmp_path,
                                                               monkeypatch):
    """MUX2's S in its positive and its negative state, on made-up waveforms whose
    output rise is 40 ps after the input's crossing over 100 ps rail to rail, and its
    fall 25 ps over 60 ps: cell_rise is 40 ps and rise_transition 60 ps in both states,
    made by S rising in one and by S falling in the other; the output edges seen are
    the sense's.  A waveform whose output does not follow the state's function (the
    other sense) is refused."""
    from types import SimpleNamespace

    from elasticdelay.reference import measure
    from elasticdelay.reference.cells import get_cell
    vdd = 1.8
    p = measure.RefPoint(vdd, 25.0, 0.05, 0.005)
    args = (get_cell("MUX2_X1"), "std", "S", state, p, HALF,
            SimpleNamespace(combined_lib=get_kit().combined_lib), tmp_path, "tt", 1e-12, 0, 20, None, "ramp")
    monkeypatch.setattr(measure, "run_deck", _stub_cell_run(sense, vdd))
    m = measure._measure_point(*args)
    want_edges = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
    assert (m.out_edge_for_input_rise, m.out_edge_for_input_fall) == want_edges
    assert m.cell_rise == pytest.approx(0.040, rel=1e-6)
    assert m.cell_fall == pytest.approx(0.025, rel=1e-6)
    assert m.rise_transition == pytest.approx(0.060, rel=1e-6)
    assert m.fall_transition == pytest.approx(0.036, rel=1e-6)
    assert m.when == ("!A0 & A1" if sense == "positive_unate" else "A0 & !A1")
    other = "negative_unate" if sense == "positive_unate" else "positive_unate"
    monkeypatch.setattr(measure, "run_deck", _stub_cell_run(other, vdd))
    with pytest.raises(ReferenceFailure, match="function"):
        measure._measure_point(*args)


def test_thresholds_from_header_and_ramp():
    th = Thresholds.from_header(_Header)
    assert th == ODD
    # measured 10-90 time = index * derate: full ramp = 1 ns * 0.5 / 0.8
    assert th.full_ramp(1.0, "rise") == pytest.approx(0.625)
    assert th.full_ramp(1.0, "fall") == pytest.approx(1.25)
    with pytest.raises(ValueError):
        Thresholds(0.5, 0.5, 0.5, 0.5, 0.8, 0.2, 0.2, 0.8, 1.0)
    with pytest.raises(ValueError):
        Thresholds(50, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


def test_inv_x1_table_is_the_specified_inv_x1():
    from elasticdelay.reference import get_cell
    t = {d.name: d for d in get_cell("INV_X1").transistors}
    assert (t["MN"].kind, t["MN"].w, t["MN"].l) == ("n", 0.65, 0.15)
    assert (t["MP"].kind, t["MP"].w, t["MP"].l) == ("p", 1.0, 0.15)


# ------------------------------------------------------------------ ngspice
@pytest.fixture(scope="module")
def kit_and_header():
    from elasticdelay.kit import get_kit
    from elasticdelay.liberty.header import read_header
    kit = get_kit()
    return kit, read_header(kit.hd_liberty())


#: the point of the reference-vs-runner check: inside the fit range, in neither sample
#: list of the fit, unequal rise and fall
REF_POINT = RefPoint(vdd=1.25, temp=55.0, slew=0.15, load=0.02)
#: agreement asked of the two measuring paths (relative)
REF_AGREE = 0.01


#: the arcs of the check: (cell, related pin, state)
RUNNER_ARCS = (("INV_X1", "A", None), ("NAND2_X1", "A", {"B": 1}), ("NAND2_X1", "B", {"A": 1}),
               ("AOI21_X1", "B1", {"A1": 1, "A2": 0}),
               ("MUX2_X1", "A0", {"A1": 1, "S": 0}), ("MUX2_X1", "S", {"A0": 0, "A1": 1}),
               ("MUX2_X1", "S", {"A0": 1, "A1": 0}))
#: the output edge of an input rise and of an input fall, by the state's sense
EDGES_OF = {"negative_unate": ("fall", "rise"), "positive_unate": ("rise", "fall")}


@pytest.mark.ngspice
@pytest.mark.parametrize("cell,pin,state", RUNNER_ARCS,
                         ids=["-".join([c, p] + [f"{q}{v}" for q, v in (s or {}).items()])
                              for c, p, s in RUNNER_ARCS])
def test_reference_agrees_with_the_session_runner(kit_and_header, capsys, cell, pin, state):
    """The reference's own transistors and deck against the product's netlist, deck and
    session runner, both with a linear ramp, at one point."""
    from elasticdelay.cells import get_cell as product_cell
    from elasticdelay.decks import Point
    from elasticdelay.runner import SessionRunner, make_bench

    kit, h = kit_and_header
    th = Thresholds.from_header(h)
    (ref,) = measure_cell(cell, [REF_POINT], th, related_pin=pin, state=state, kit=kit,
                          driver="ramp")
    assert ref.driver == "linear ramp"
    # the output edges the waveform showed are the ones the reference's function gives,
    # and each table is named by the output edge (cell_rise: the output rising)
    from elasticdelay.reference import sense_of
    sense = sense_of(cell, pin, ref.state)
    assert (ref.out_edge_for_input_rise, ref.out_edge_for_input_fall) == EDGES_OF[sense]
    runner = SessionRunner(kit)
    pc = product_cell(cell)
    (arc,) = [a for a in pc.arcs if a.related_pin == pin and a.state == (state or {})]
    assert arc.sense == sense
    p = Point(*REF_POINT)
    (arc_vals,) = runner.run(make_bench("comb_arc", pc, arc, "std", kit, h), [p])
    (cap_vals,) = runner.run(make_bench("pin_cap", pc, arc, "std", kit, h), [p])
    got = {**arc_vals, **cap_vals}
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
             "rise_capacitance", "fall_capacitance")
    assert set(got) == set(names)
    assert_runner_agrees(f"{cell} {pin}", got, ref, names, REF_AGREE, capsys)


@pytest.mark.ngspice
def test_reference_refuses_a_step_too_coarse_for_the_edge(kit_and_header):
    kit, h = kit_and_header
    th = Thresholds.from_header(h)
    with pytest.raises(ReferenceFailure, match="fixed steps"):
        measure_cell("INV_X1", [RefPoint(1.8, 25.0, 0.05, 0.002)], th, related_pin="A", kit=kit,
                     driver="ramp", max_step_ps=5.0)


@pytest.mark.ngspice
def test_a_deck_ngspice_rejects_raises(tmp_path):
    from elasticdelay.reference.spice import run_deck
    deck = "* broken\nVDD vdd 0 1.8\nX1 a b nosuchcell\n.tran 1p 1n\n.end\n"
    with pytest.raises(ReferenceFailure, match="broken deck: ngspice exited"):
        run_deck(deck, tmp_path, "broken", 1e-9, "broken deck")


# ------------------------------------------------------------------ the count limit
def test_spice_numbers_and_the_tran_line():
    from elasticdelay.reference.spice import spice_number, tran_of
    assert spice_number("2.500000000000e-13") == 2.5e-13
    assert spice_number("1p") == pytest.approx(1e-12)
    assert spice_number("4.2n") == pytest.approx(4.2e-9)
    assert spice_number("10ps") == pytest.approx(1e-11)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("3m") == pytest.approx(3e-3)
    for bad in ("", "p1", "1.2.3", "x"):
        with pytest.raises(ValueError):
            spice_number(bad)
    # tstop and the largest step as the deck gives them; without tmax, ngspice's own:
    # the smaller of tstep and (tstop - tstart) / 50
    assert tran_of("* d\n.tran 2.5e-13 4e-9 0 2.5e-13\n.end\n") == (4e-9, 2.5e-13)
    assert tran_of(".TRAN 1p 1n\n") == (pytest.approx(1e-9), pytest.approx(1e-12))
    assert tran_of(".tran 1n 10n\n") == (pytest.approx(1e-8), pytest.approx(2e-10))
    for bad in ("* none\n.end\n", ".tran 1p 1n\n.tran 1p 2n\n", ".tran 1p\n"):
        with pytest.raises(ValueError):
            tran_of(bad)


def test_every_deck_gets_the_count_limit_before_its_end():
    from elasticdelay.reference.spice import with_count_limit
    deck = "* d\nVDD vdd 0 1.8\n.tran 1p 1n 0 1p\n.end\n"
    assert with_count_limit(deck, 20000, "d_0123.raw") == (
        "* d\nVDD vdd 0 1.8\n.tran 1p 1n 0 1p\n.control\nstop after 20000\nrun\n"
        "write d_0123.raw\nquit\n.endc\n.end\n")
    with pytest.raises(ValueError, match="control block of its own"):
        with_count_limit(deck.replace(".end", ".control\nrun\n.endc\n.end"), 10, "x.raw")
    with pytest.raises(ValueError, match="no .end"):
        with_count_limit("* d\n.tran 1p 1n\n", 10, "x.raw")


def test_a_deck_that_cant_be_bounded_fails_before_ngspice(tmp_path):
    """No .tran line, a .tran that ends elsewhere than the caller's transient, its own
    .control block: each raises naming what was measured, and no deck runs."""
    from elasticdelay.reference.spice import run_deck
    cases = (("* no tran\nVDD vdd 0 1.8\n.end\n", 1e-9, "0 .tran lines"),
             ("* short\nVDD vdd 0 1.8\n.tran 1p 1n 0 1p\n.end\n", 2e-9, "stops at"),
             ("* own\nVDD vdd 0 1.8\n.tran 1p 1n 0 1p\n.control\nrun\n.endc\n.end\n", 1e-9,
              "control block"))
    for k, (deck, tstop, why) in enumerate(cases):
        with pytest.raises(ReferenceFailure, match=f"deck {k}: deck .* can't be bounded .*{why}"):
            run_deck(deck, tmp_path, f"d{k}", tstop, f"deck {k}")
    assert not list(tmp_path.glob("*.spice")) and not list(tmp_path.glob("*.log"))


def _inv_deck(kit, h, point=RefPoint(1.8, 25.0, 0.05, 0.005), cell="INV_X1", pin="A", state=None):
    """A reference cell deck (reference.measure.cell_deck) at a fast point."""
    from elasticdelay.reference.cells import get_cell
    from elasticdelay.reference.measure import _settle_guess, cell_deck
    c = get_cell(cell)
    th = Thresholds.from_header(h)
    return cell_deck(c, "std", pin, state or {}, point, th, kit.combined_lib, "tt", 0.25e-12,
                     _settle_guess(c, point))


@pytest.mark.ngspice
def test_a_count_limit_just_under_a_decks_count_fails_and_just_over_passes(
        kit_and_header, tmp_path, monkeypatch):
    """The count of time points M that a reference deck takes, found by running it;
    the same deck with the limit M (the M-th point meets ngspice's `stop after M`)
    fails naming the deck, what it measured and the limit; with M + 1 it runs to its
    end with the same M points.  The product's rule gives this deck a limit far above
    M, and the deck run carries it."""
    from elasticdelay import config
    from elasticdelay.decks import count_limit
    from elasticdelay.reference import spice
    kit, h = kit_and_header
    text, tm = _inv_deck(kit, h)
    what = "INV_X1/std reference A->Y at V=1.8 T=25 slew=0.05ns load=0.005pF"
    w = spice.run_deck(text, tmp_path, "inv", tm["tstop"], what)
    m = w["time"].size
    rule = count_limit(tm["tstop"], 0.25e-12)
    assert rule == max(config.COUNT_MIN, math.ceil(config.COUNT_FACTOR * tm["tstop"] / 0.25e-12))
    assert rule > 2 * m, (rule, m)
    (deck,) = tmp_path.glob("inv_*.spice")
    assert f"\nstop after {rule}\nrun\nwrite {deck.with_suffix('.raw').name}\nquit\n" in deck.read_text()
    assert "condition met" not in deck.with_suffix(".log").read_text()
    for limit, fails in ((m, True), (m + 1, False)):
        monkeypatch.setattr(spice, "count_limit", lambda tstop, tmax, n=limit: n)
        if fails:
            with pytest.raises(ReferenceFailure) as e:
                spice.run_deck(text, tmp_path, "inv", tm["tstop"], what)
            msg = str(e.value)
            assert msg.startswith(what + ": deck ")
            assert str(deck) in msg and f"reached the count limit of {m} time points" in msg
        else:
            again = spice.run_deck(text, tmp_path, "inv", tm["tstop"], what)
            assert again["time"].size == m


@pytest.mark.ngspice
def test_a_tiny_count_rule_stops_every_kind_of_reference_deck_by_name(kit_and_header, tmp_path,
                                                                      monkeypatch):
    """config.COUNT_FACTOR 0.5 and COUNT_MIN 1: a limit of half the count a deck takes at
    its largest step.  A MUX2 state's deck, the driver deck, the chain and the ring each
    fail with "reached the count limit of N time points", naming cell, flavour, arc,
    state and point (the caller's `what`); nothing is measured from what they wrote."""
    from elasticdelay import config
    from elasticdelay.reference import measure_driver
    from elasticdelay.reference.benches import run_chain, run_ring
    kit, h = kit_and_header
    th = Thresholds.from_header(h)
    monkeypatch.setattr(config, "COUNT_FACTOR", 0.5)
    monkeypatch.setattr(config, "COUNT_MIN", 1)
    limit = r"reached the count limit of \d+ time points"
    with pytest.raises(ReferenceFailure,
                       match=r"MUX2_X1/std reference S->Y \[A0=1 A1=0\] at V=1\.8 T=25 "
                             r"slew=0\.05ns load=0\.005pF: deck .*mux2_x1_.*\.spice " + limit):
        measure_cell("MUX2_X1", [RefPoint(1.8, 25.0, 0.05, 0.005)], th, related_pin="S",
                     state={"A0": 1, "A1": 0}, kit=kit, driver="ramp", work=tmp_path, jobs=1)
    with pytest.raises(ReferenceFailure, match=r"reference driver edge \(std\) at V=1\.8 T=25: "
                                               r"deck .*driver_.*\.spice " + limit):
        measure_driver(1.8, 25.0, th, kit=kit, work=tmp_path)
    with pytest.raises(ReferenceFailure, match=r"INV_X1/std chain of 5 at V=1\.8 T=25 "
                                               r"slew=0\.1ns load=0\.01pF: deck .*chain5_.*\.spice " + limit):
        run_chain(1.8, 25.0, 0.1, 0.01, th, kit=kit, work=tmp_path)
    with pytest.raises(ReferenceFailure, match=r"INV_X1/std ring of 5 at V=1\.8 T=25 load=0pF: "
                                               r"deck .*ring5_.*\.spice " + limit):
        run_ring(1.8, 25.0, th, kit=kit, work=tmp_path)
    # each deck carried the block, with the limit of the patched rule
    for deck in tmp_path.rglob("*.spice"):
        if deck.name.startswith(("mux2_x1_", "driver_", "chain5_", "ring5_")):
            text = deck.read_text()
            assert "\n.control\nstop after " in text and f"write {deck.with_suffix('.raw').name}" in text
            assert "condition met" in deck.with_suffix(".log").read_text()


#: the corner of the chain and ring check: inside the fit range, not a sample point
BENCH_CORNER = (1.25, 55.0)


@pytest.mark.ngspice
def test_chain_and_ring_are_consistent(kit_and_header, capsys):
    from elasticdelay.reference.benches import run_chain, run_ring

    kit, h = kit_and_header
    th = Thresholds.from_header(h)
    vdd, temp = BENCH_CORNER
    chain = run_chain(vdd, temp, 0.1, 0.01, th, kit=kit)
    ring = run_ring(vdd, temp, th, kit=kit)
    with capsys.disabled():
        print(f"\n  chain at {BENCH_CORNER}, slew 0.1 ns, load 0.01 pF:")
        for e in ("rise", "fall"):
            print(f"    input {e}: arrivals (ns) {[round(x, 5) for x in chain.arrivals[e]]}"
                  f" slews (ns) {[round(x, 5) for x in chain.slews[e]]}")
        print(f"  ring: period {ring.period:.6g} ns, sum of stage delays "
              f"{ring.sum_of_delays:.6g} ns, spread {ring.period_spread:.2g}")
    flip = {"rise": "fall", "fall": "rise"}
    for e in ("rise", "fall"):
        arr = chain.arrivals[e]
        assert len(arr) == 5 and arr[0] > 0
        assert all(b > a for a, b in zip(arr, arr[1:])), f"arrivals not increasing: {arr}"
        assert chain.edges[e] == [flip[e], e, flip[e], e, flip[e]]
        assert all(s > 0 for s in chain.slews[e])
    # the ring: an edge travels round twice a period, so the period is the sum of
    # every stage's rise and fall delay
    assert len(ring.periods) == ring.measure_periods == 5
    assert ring.sum_of_delays == pytest.approx(ring.period, rel=0.03)
    assert ring.period_spread < 1e-3
    # every stage of the closed ring is the same in steady state
    for d in (ring.rise_delays, ring.fall_delays):
        assert max(d) - min(d) < 0.01 * np.mean(d)
    # the chain's inner stages (3 and 4: driven and loaded by stages like their own)
    # predict the ring: period ~ stages x (mean inner rise + mean inner fall delay)
    inner = {"rise": [], "fall": []}
    for e in ("rise", "fall"):
        for k in (2, 3):
            inner[chain.edges[e][k]].append(chain.stage_delays[e][k])
    predicted = 5 * (np.mean(inner["rise"]) + np.mean(inner["fall"]))
    with capsys.disabled():
        print(f"  ring period from the chain's inner stages {predicted:.6g} ns")
    assert predicted == pytest.approx(ring.period, rel=0.05)
