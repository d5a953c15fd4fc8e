"""The direction of slew_derate_from_library wherever the code applies it, without
ngspice, with derates 0.5 and 2.0 (the kit's is 1.0, so no kit figure shows the
direction).

Liberty's slew_derate_from_library d: a table's transition times d is the time
between the slew thresholds.  So an input of table transition s crosses its slew
thresholds s * d apart, and a measured threshold-to-threshold time t is the table
transition t / d.  Each test below fails when one place uses s / d (or t * d) in
place of s * d (or t / d): with d = 0.5 and d = 2.0 the two readings differ by a
factor of 4.

The product: KitHeader.full_ramp and .table_transition; the input PWL of the
comb_arc, pin_cap and driver decks (decks.point_values, rendered by
decks.render_point), with a linear ramp and with a DriverShape, read back from the
rendered deck text and measured between its slew-threshold crossings; the settle
window after each input edge (whole rail-to-rail span of the edge); the pin_cap
charge window; the comb_arc and driver readings (runner.judge_point).  The reference:
Thresholds.full_ramp, input_pwl (ramp and shape), edge_measure's output transition,
and, with run_deck replaced by a stub that returns made-up waveforms, the chain's and
the ring's output slews and the cell measurement's check that an output edge spans
enough fixed steps.
The Liberty writer's and checker's driver-waveform rows are in
tests/test_liberty_driver.py.

Every expected figure is written out from the made-up numbers here (the working is
in the comments).
"""
from __future__ import annotations

import re
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from elasticdelay.kit import get_kit
from elasticdelay.cells import INV_X1
from elasticdelay.decks import Bench, DriverShape, Knobs, Point, estimate_edge_ns, render_point
from elasticdelay.liberty.header import KitHeader
from elasticdelay.reference import Thresholds, edge_measure, input_pwl
from elasticdelay.runner import judge_point

DERATES = [0.5, 2.0]

# slew thresholds unlike for rise and fall, and not symmetric: rise 25/80 %, fall
# 12.5/70 % of the supply
HEADER = KitHeader(
    source="tests/test_slew_derate.py (made up)",
    input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0,
    output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0,
    slew_lower_threshold_pct_rise=25.0, slew_upper_threshold_pct_rise=80.0,
    slew_lower_threshold_pct_fall=12.5, slew_upper_threshold_pct_fall=70.0,
    slew_derate_from_library=1.0, time_unit_s=1e-9, cap_unit_f=1e-12, voltage_unit_v=1.0,
    nom_voltage=1.8, nom_temperature=25.0)

# a made-up driver shape whose tau 0 and 1 sit at the header's slew thresholds as
# fractions of the swing (rise 0.25 and 0.8; fall 0.3 and 0.875, i.e. 70 % and
# 12.5 % of the supply), as a shape measured with those thresholds does.  Its tails
# extended linearly to the rails:
#   rise: start -0.2 - 0.2 * 0.05 / 0.2 = -0.25; end 1.5 + 0.3 * 0.05 / 0.075 = 1.7;
#         span 1.95
#   fall: start -0.6 - 0.5 * 0.05 / 0.2 = -0.725; end 1.3 + 0.3 * 0.05 / 0.075 = 1.5;
#         span 2.225
SHAPE = DriverShape(levels=(0.05, 0.25, 0.3, 0.8, 0.875, 0.95),
                    rise=(-0.2, 0.0, 0.1, 1.0, 1.2, 1.5),
                    fall=(-0.6, -0.1, 0.0, 0.7, 1.0, 1.3))
SPAN = {"rise": 1.95, "fall": 2.225}

VDD, TEMP, SLEW, LOAD = 1.2, 55.0, 0.1, 0.01     # slew in ns (time unit 1 ns)


def _header(d: float) -> KitHeader:
    return replace(HEADER, slew_derate_from_library=d)


# ------------------------------------------------------------------ KitHeader
@pytest.mark.parametrize("d", DERATES)
def test_kit_header_full_ramp_is_slew_times_derate_over_the_threshold_span(d):
    h = _header(d)
    # rise 25-80 %: 0.55 of the swing; fall 12.5-70 %: 0.575
    want = {0.5: (0.1 * 0.5 / 0.55, 0.1 * 0.5 / 0.575), 2.0: (0.1 * 2.0 / 0.55, 0.1 * 2.0 / 0.575)}
    assert h.full_ramp(0.1, "rise") == pytest.approx(want[d][0], rel=1e-12)
    assert h.full_ramp(0.1, "fall") == pytest.approx(want[d][1], rel=1e-12)


@pytest.mark.parametrize("d", DERATES)
def test_kit_header_table_transition_is_the_measured_time_over_the_derate(d):
    want = {0.5: 0.06, 2.0: 0.015}     # 0.03 / d
    assert _header(d).table_transition(0.03) == pytest.approx(want[d], rel=1e-12)


# ------------------------------------------------------------------ rendered decks
def _bench(kind: str, d: float, driver=None, cell=INV_X1) -> Bench:
    return Bench(kind=kind, cell=cell, arc=cell.arcs[0], flavour="std", header=_header(d),
                 model_lib="(none)", process="tt", netlist_file="(none)", driver=driver)


_NUM = r"[-+0-9.eE]+"


def _pwl(head: str, block: str) -> np.ndarray:
    """The input PWL as the rendered deck holds it: the one in the point block (what
    each point runs), which must equal the one in the circuit head."""
    m = re.search(r"alter vin pwl = \[ ([^\]]*) \]", block)
    h = re.search(r"VIN in 0 pwl\(([^)]*)\)", head)
    assert m and h
    a = np.array([float(x) for x in m.group(1).split()]).reshape(-1, 2)
    assert np.array_equal(a, np.array([float(x) for x in h.group(1).split()]).reshape(-1, 2))
    return a


def _edges(pwl: np.ndarray):
    """(rising edge, falling edge) of the PWL as (t, v) arrays, each from its last
    vertex at the rail it leaves to its first vertex at the rail it reaches."""
    t, v = pwl[:, 0], pwl[:, 1]
    top = v.max()
    i_up0 = max(i for i in range(len(v)) if v[i] == 0.0 and i < np.argmax(v))
    i_up1 = int(np.argmax(v))
    i_dn0 = max(i for i in range(i_up1, len(v)) if v[i] == top and all(v[i_up1:i + 1] == top))
    i_dn1 = next(i for i in range(i_dn0, len(v)) if v[i] == 0.0)
    return (t[i_up0:i_up1 + 1], v[i_up0:i_up1 + 1]), (t[i_dn0:i_dn1 + 1], v[i_dn0:i_dn1 + 1])


def _cross(edge, level: float) -> float:
    t, v = edge
    if v[-1] < v[0]:
        t, v = t[::-1], v[::-1]
    return float(np.interp(level, v, t))


@pytest.mark.parametrize("kind", ["comb_arc", "pin_cap", "driver"])
@pytest.mark.parametrize("d", DERATES)
def test_a_linear_ramp_input_crosses_its_slew_thresholds_slew_times_derate_apart(kind, d):
    """Input transition 0.1 ns: 0.05 ns between the slew thresholds at d = 0.5, 0.2 ns
    at d = 2.0 (0.4 and 0.025 ns if the derate were divided)."""
    head, block, _meta = render_point(_bench(kind, d), Point(VDD, TEMP, SLEW, LOAD), 0)
    up, dn = _edges(_pwl(head, block))
    want = {0.5: 0.05e-9, 2.0: 0.2e-9}[d]
    assert _cross(up, 0.80 * VDD) - _cross(up, 0.25 * VDD) == pytest.approx(want, rel=1e-9)
    assert _cross(dn, 0.125 * VDD) - _cross(dn, 0.70 * VDD) == pytest.approx(want, rel=1e-9)
    # and rail to rail: 0.05 / 0.55 and 0.05 / 0.575 ns at d = 0.5 (x 4 at d = 2.0)
    assert up[0][-1] - up[0][0] == pytest.approx(want / 0.55, rel=1e-9)
    assert dn[0][-1] - dn[0][0] == pytest.approx(want / 0.575, rel=1e-9)


@pytest.mark.parametrize("per_corner", [False, True], ids=["one_shape", "shape_per_corner"])
@pytest.mark.parametrize("kind", ["comb_arc", "pin_cap"])
@pytest.mark.parametrize("d", DERATES)
def test_a_driver_shape_input_is_stretched_to_slew_times_derate(kind, d, per_corner):
    """The shape's tau 0 and 1, the slew thresholds (rise 25/80 %, fall 70/12.5 % of
    the supply), come 0.05 ns apart at d = 0.5 and 0.2 ns apart at d = 2.0, for an
    input transition of 0.1 ns; the whole edge lasts its span (rise 1.95, fall 2.225)
    times that."""
    drv = {(1.2, 55.0): SHAPE} if per_corner else SHAPE
    head, block, _meta = render_point(_bench(kind, d, drv), Point(VDD, TEMP, SLEW, LOAD), 0)
    up, dn = _edges(_pwl(head, block))
    want = {0.5: 0.05e-9, 2.0: 0.2e-9}[d]
    assert _cross(up, 0.80 * VDD) - _cross(up, 0.25 * VDD) == pytest.approx(want, rel=1e-9)
    assert _cross(dn, 0.125 * VDD) - _cross(dn, 0.70 * VDD) == pytest.approx(want, rel=1e-9)
    assert up[0][-1] - up[0][0] == pytest.approx(SPAN["rise"] * want, rel=1e-9)
    assert dn[0][-1] - dn[0][0] == pytest.approx(SPAN["fall"] * want, rel=1e-9)


def _values(text: str, name: str) -> float:
    m = re.search(rf"{name}=({_NUM})", text)
    assert m, name
    return float(m.group(1))


@pytest.mark.parametrize("driver", [None, SHAPE], ids=["ramp", "shape"])
@pytest.mark.parametrize("d", DERATES)
def test_the_settle_window_follows_the_input_edge_as_derated(d, driver):
    """The second input edge starts one window after the first (decks.point_values:
    the longer rail-to-rail span of the two edges + 12 x the output-edge estimate +
    20 ps): measured here from the PWL's own edges, so a span computed with the
    derate the other way round moves it."""
    bench = _bench("comb_arc", d, driver)
    p = Point(VDD, TEMP, SLEW, LOAD)
    head, block, meta = render_point(bench, p, 0)
    up, dn = _edges(_pwl(head, block))
    full = max(up[0][-1] - up[0][0], dn[0][-1] - dn[0][0])
    est = estimate_edge_ns(INV_X1, p, 1e-9, 1e-12) * 1e-9
    t0 = up[0][0]
    assert t0 == pytest.approx(10e-12, rel=1e-12)
    assert meta["t1"] == pytest.approx(t0 + full + 12.0 * est + 20e-12, rel=1e-12)
    assert dn[0][0] == pytest.approx(meta["t1"], rel=1e-12)


@pytest.mark.parametrize("driver", [None, SHAPE], ids=["ramp", "shape"])
@pytest.mark.parametrize("d", DERATES)
def test_the_pin_cap_charge_window_is_the_inputs_slew_threshold_crossings(d, driver):
    """The charge is integrated while the input is between its slew thresholds: the
    window of each edge starts and ends at the rendered PWL's crossings of the
    thresholds (rise 25/80 %, fall 70/12.5 % of the supply), slew x derate apart."""
    head, block, _meta = render_point(_bench("pin_cap", d, driver), Point(VDD, TEMP, SLEW, LOAD), 0)
    up, dn = _edges(_pwl(head, block))
    m1 = re.search(rf"q_first integ i\(vin\) from=({_NUM}) to=({_NUM})", block)
    m2 = re.search(rf"q_second integ i\(vin\) from=({_NUM}) to=({_NUM})", block)
    (a1, b1), (a2, b2) = map(float, m1.groups()), map(float, m2.groups())
    want = {0.5: 0.05e-9, 2.0: 0.2e-9}[d]
    assert b1 - a1 == pytest.approx(want, rel=1e-9) and b2 - a2 == pytest.approx(want, rel=1e-9)
    assert a1 == pytest.approx(_cross(up, 0.25 * VDD), rel=1e-9)
    assert b1 == pytest.approx(_cross(up, 0.80 * VDD), rel=1e-9)
    assert a2 == pytest.approx(_cross(dn, 0.70 * VDD), rel=1e-9)
    assert b2 == pytest.approx(_cross(dn, 0.125 * VDD), rel=1e-9)


# ------------------------------------------------------------------ readings
@pytest.mark.parametrize("d", DERATES)
def test_the_comb_arc_reading_divides_the_measured_transition_by_the_derate(d):
    """Measured: delays 40 ps (first edge, output fall) and 55 ps (second, output
    rise), threshold-to-threshold times 30 ps and 45 ps.  Table values (ns): the
    delays as they are, the transitions over d."""
    bench = _bench("comb_arc", d)
    vals = {"tend": 1e-8, "npts": 100005, "d_first": 40e-12, "t_first": 30e-12, "d_second": 55e-12,
            "t_second": 45e-12, "v_settle_first": 0.0, "v_settle_second": VDD,
            "n_first": 300, "n_second": 450}
    job = SimpleNamespace(point=Point(VDD, TEMP, SLEW, LOAD), knobs=Knobs(), tries=0,
                          meta=dict(tmax=1e-13, tstop=1e-8, vdd=VDD, in1="rise", in2="fall",
                                    out1="fall", out2="rise", count_limit=500000))
    verdict, out = judge_point(bench, job, {"values": vals, "errors": [], "complete": True})
    assert verdict == "ok"
    want = {0.5: (0.06, 0.09), 2.0: (0.015, 0.0225)}[d]     # 0.030 / d, 0.045 / d
    assert out["cell_fall"] == pytest.approx(0.04, rel=1e-12)
    assert out["cell_rise"] == pytest.approx(0.055, rel=1e-12)
    assert out["fall_transition"] == pytest.approx(want[0], rel=1e-12)
    assert out["rise_transition"] == pytest.approx(want[1], rel=1e-12)


@pytest.mark.parametrize("d", DERATES)
def test_the_driver_reading_divides_the_measured_slew_time_by_the_derate(d):
    """The driver bench's edges, crossing each level l at (l + l^2) x 1e-10 s (rise)
    and (2 l + l^3) x 1e-9 s (fall): slew times 1.11225e-10 s and 1.88085e-9 s between
    the 26/80 % and 11/71 % thresholds, each between two sampled levels (worked out in
    tests/test_driver_shape.py); their table transitions are those over d (ns)."""
    from test_driver_shape import FALL_PCT, FALL_ST, FALL_TS, RISE_PCT, RISE_ST, RISE_TS
    bench = _bench("driver", d)
    bench = replace(bench, header=replace(
        bench.header, slew_lower_threshold_pct_rise=RISE_PCT[0],
        slew_upper_threshold_pct_rise=RISE_PCT[1], slew_lower_threshold_pct_fall=FALL_PCT[0],
        slew_upper_threshold_pct_fall=FALL_PCT[1]))
    vals = {"tend": 1e-8, "npts": 100005, "v_settle_first": VDD, "v_settle_second": 0.0,
            "n_a": 1100, "n_b": 18000}
    vals.update({f"a_{k}": t for k, t in enumerate(RISE_TS)})
    vals.update({f"b_{k}": t for k, t in enumerate(FALL_TS)})
    job = SimpleNamespace(point=Point(VDD, TEMP, 0.03, 0.004), knobs=Knobs(), tries=0,
                          meta=dict(tmax=1e-13, tstop=1e-8, vdd=VDD, in1="rise", in2="fall",
                                    out1="fall", out2="rise", count_limit=500000))
    verdict, out = judge_point(bench, job, {"values": vals, "errors": [], "complete": True})
    assert verdict == "ok"
    assert (RISE_ST, FALL_ST) == (1.11225e-10, 1.88085e-9)
    want = {0.5: (0.22245, 3.7617), 2.0: (0.0556125, 0.940425)}[d]
    assert out["rise_slew"] == pytest.approx(want[0], rel=1e-12)
    assert out["fall_slew"] == pytest.approx(want[1], rel=1e-12)


# ------------------------------------------------------------------ the reference
def _th(d: float) -> Thresholds:
    # rise 25/80 %, fall 12.5/70 %, as the product's made-up header above
    return Thresholds(0.5, 0.5, 0.5, 0.5, 0.25, 0.80, 0.125, 0.70, d)


@pytest.mark.parametrize("d", DERATES)
def test_reference_full_ramp_is_slew_times_derate_over_the_threshold_span(d):
    want = {0.5: (0.1 * 0.5 / 0.55, 0.1 * 0.5 / 0.575), 2.0: (0.1 * 2.0 / 0.55, 0.1 * 2.0 / 0.575)}
    assert _th(d).full_ramp(0.1, "rise") == pytest.approx(want[d][0], rel=1e-12)
    assert _th(d).full_ramp(0.1, "fall") == pytest.approx(want[d][1], rel=1e-12)


@pytest.mark.parametrize("driver", [None, SHAPE], ids=["ramp", "shape"])
@pytest.mark.parametrize("d", DERATES)
def test_reference_input_crosses_its_slew_thresholds_slew_times_derate_apart(d, driver):
    """reference.input_pwl, with a ramp and with the shape: the input crosses its slew
    thresholds (rise 25/80 %, fall 70/12.5 % of the supply) 0.05 ns apart at d = 0.5,
    0.2 ns at d = 2.0, for an input transition of 0.1 ns."""
    pwl, t1, _tstop, full_r, full_f = input_pwl(VDD, SLEW, _th(d), 2e-11, 3e-10, driver)
    up, dn = _edges(np.array(pwl))
    want = {0.5: 0.05e-9, 2.0: 0.2e-9}[d]
    assert _cross(up, 0.80 * VDD) - _cross(up, 0.25 * VDD) == pytest.approx(want, rel=1e-9)
    assert _cross(dn, 0.125 * VDD) - _cross(dn, 0.70 * VDD) == pytest.approx(want, rel=1e-9)
    span_r, span_f = (1 / 0.55, 1 / 0.575) if driver is None else (SPAN["rise"], SPAN["fall"])
    assert full_r == pytest.approx(span_r * want, rel=1e-9)
    assert full_f == pytest.approx(span_f * want, rel=1e-9)
    assert up[0][-1] - up[0][0] == pytest.approx(full_r, rel=1e-9)
    assert dn[0][-1] - dn[0][0] == pytest.approx(full_f, rel=1e-9)
    assert dn[0][0] == pytest.approx(t1, rel=1e-12)


@pytest.mark.parametrize("d", DERATES)
def test_reference_output_transition_is_the_threshold_time_over_the_derate(d):
    """An output that falls 1.2 -> 0 V over 1 ns and rises over 2 ns: 0.575 ns between
    70 % and 12.5 % falling, 1.1 ns between 25 % and 80 % rising; over d."""
    ns = 1e-9
    # input rises 1..2 ns, output falls 2..3 ns; input falls 10..11 ns, output rises
    # 12..14 ns
    t = np.array([0, 1, 2, 3, 4, 10, 11, 12, 14, 20]) * ns
    vin = np.array([0, 0, VDD, VDD, VDD, VDD, 0, 0, 0, 0])
    vout = np.array([VDD, VDD, VDD, 0, 0, 0, 0, 0, VDD, VDD])
    _dl, tr_f = edge_measure(t, vin, vout, VDD, _th(d), "rise", "fall", 0.0, "p")
    _dl, tr_r = edge_measure(t, vin, vout, VDD, _th(d), "fall", "rise", 5 * ns, "p")
    want = {0.5: (1.15e-9, 2.2e-9), 2.0: (0.2875e-9, 0.55e-9)}[d]
    assert tr_f == pytest.approx(want[0], rel=1e-9)
    assert tr_r == pytest.approx(want[1], rel=1e-9)


# ------------------------------------- the reference's benches, run_deck replaced
# by a stub that returns made-up waveforms (no ngspice): the figures each bench
# measures on them
def _deck_pwl(text: str) -> list:
    m = re.search(r"pwl\(([^)]*)\)", text)
    xs = [float(x) for x in m.group(1).split()]
    return list(zip(xs[0::2], xs[1::2]))


def _wave(vertices, grid) -> np.ndarray:
    t, v = zip(*vertices)
    return np.interp(grid, t, v)


def _grid(*vertex_lists, end: float) -> np.ndarray:
    pts = {0.0, end} | {t for vs in vertex_lists for t, _v in vs}
    return np.union1d(np.array(sorted(pts)), np.linspace(0.0, end, 20001))


def _inverted(pwl, vdd, delay, fall_full, rise_full, end):
    """An output that falls (rail to rail over fall_full) `delay` after the input's
    first 50 % crossing and rises (over rise_full) `delay` after its second."""
    (up_t, up_v), (dn_t, dn_v) = _edges(np.array(pwl))
    c1 = float(np.interp(0.5 * vdd, up_v, up_t)) + delay
    c2 = float(np.interp(0.5 * vdd, dn_v[::-1], dn_t[::-1])) + delay
    return [(0.0, vdd), (c1 - fall_full / 2, vdd), (c1 + fall_full / 2, 0.0),
            (c2 - rise_full / 2, 0.0), (c2 + rise_full / 2, vdd), (end, vdd)]


@pytest.mark.parametrize("d", DERATES)
def test_reference_chain_slews_are_the_threshold_time_over_the_derate(d, tmp_path, monkeypatch):
    """A one-stage chain whose output falls over 50 ps and rises over 80 ps (rail to
    rail): 28.75 ps between 70 % and 12.5 %, 44 ps between 25 % and 80 %; the slews
    are those over d (ns)."""
    from elasticdelay.reference import benches

    def stub(text, folder, prefix, tstop, what):
        pwl = _deck_pwl(text)
        end = pwl[-1][0]
        out = _inverted(pwl, VDD, 30e-12, 50e-12, 80e-12, end)
        grid = _grid(pwl, out, end=end)
        return {"time": grid, "v(n0)": _wave(pwl, grid), "v(n1)": _wave(out, grid)}
    monkeypatch.setattr(benches, "run_deck", stub)
    r = benches.run_chain(VDD, TEMP, SLEW, LOAD, _th(d), stages=1, work=tmp_path,
                          kit=SimpleNamespace(combined_lib=get_kit().combined_lib))
    want = {0.5: (0.0575, 0.088), 2.0: (0.014375, 0.022)}[d]
    assert r.edges == {"rise": ["fall"], "fall": ["rise"]}
    assert r.slews["rise"][0] == pytest.approx(want[0], rel=1e-6)
    assert r.slews["fall"][0] == pytest.approx(want[1], rel=1e-6)


@pytest.mark.parametrize("d", DERATES)
def test_reference_ring_slews_are_the_threshold_time_over_the_derate(d, tmp_path, monkeypatch):
    """A three-stage ring, period 300 ps, each node rising over 30 ps and falling over
    20 ps (rail to rail): 16.5 ps between 25 % and 80 %, 11.5 ps between 70 % and
    12.5 %; the slews are those over d (ns)."""
    from elasticdelay.reference import benches
    period, step, rise_full, fall_full = 300e-12, 50e-12, 30e-12, 20e-12
    end = 20 * period

    def node(k):
        # n1 rises at 0, n2 falls at 50 ps, n3 rises at 100 ps, n1 falls at 150 ps, ...
        first = (k - 1) * step
        up = k % 2 == 1
        vs = [(0.0, 0.0 if up else VDD)]
        for m in range(-1, 21):
            a = first + m * period
            b = a + 3 * step
            e1, e2 = (rise_full, fall_full) if up else (fall_full, rise_full)
            lo, hi = (0.0, VDD) if up else (VDD, 0.0)
            vs += [(a - e1 / 2, lo), (a + e1 / 2, hi), (b - e2 / 2, hi), (b + e2 / 2, lo)]
        return [(t, v) for t, v in vs if 0.0 <= t <= end] + [(end, vs[-1][1])]

    def stub(text, folder, prefix, tstop, what):
        nodes = [node(k) for k in (1, 2, 3)]
        grid = _grid(*nodes, end=end)
        return {"time": grid, **{f"v(n{k})": _wave(nodes[k - 1], grid) for k in (1, 2, 3)}}
    monkeypatch.setattr(benches, "run_deck", stub)
    r = benches.run_ring(VDD, TEMP, _th(d), stages=3, work=tmp_path,
                         kit=SimpleNamespace(combined_lib=get_kit().combined_lib))
    assert r.period == pytest.approx(0.3, rel=1e-9)     # ns
    want = {0.5: (0.033, 0.023), 2.0: (0.00825, 0.00575)}[d]
    assert r.rise_slews == pytest.approx([want[0]] * 3, rel=1e-6)
    assert r.fall_slews == pytest.approx([want[1]] * 3, rel=1e-6)


@pytest.mark.parametrize("d", DERATES)
@pytest.mark.parametrize("fall_full,raises", [(60e-12, False), (30e-12, True)],
                         ids=["34.5ps_passes", "17.25ps_raises"])
def test_reference_step_check_counts_the_measured_threshold_time(d, fall_full, raises,
                                                                 tmp_path, monkeypatch):
    """The reference's cell measurement refuses an output edge that spans fewer than
    min_steps_per_edge (20) fixed steps (1 ps here) between its slew thresholds: the
    time it checks is the measured one (the transition times d), whatever d is.  An
    output falling over 60 ps rail to rail spends 34.5 ps between 70 % and 12.5 %
    (passes); over 30 ps, 17.25 ps (refused).  Its rise (100 ps: 55 ps) passes."""
    from elasticdelay.reference import measure
    from elasticdelay.reference.cells import get_cell

    def stub(text, folder, prefix, tstop, what):
        pwl = _deck_pwl(text)
        end = pwl[-1][0]
        out = _inverted(pwl, VDD, 30e-12, fall_full, 100e-12, end)
        grid = _grid(pwl, out, end=end)
        vin = _wave(pwl, grid)
        i = -2e-15 * np.gradient(vin, grid)          # a 2 fF input: charge of the edge's sign
        return {"time": grid, "v(in)": vin, "v(out)": _wave(out, grid), "i(vin)": i}
    monkeypatch.setattr(measure, "run_deck", stub)
    args = (get_cell("INV_X1"), "std", "A", {}, measure.RefPoint(VDD, TEMP, SLEW, LOAD), _th(d),
            SimpleNamespace(combined_lib=get_kit().combined_lib), tmp_path, "tt", 1e-12, 0, 20, None, "ramp")
    if raises:
        with pytest.raises(measure.ReferenceFailure, match="spans fewer than 20"):
            measure._measure_point(*args)
    else:
        m = measure._measure_point(*args)
        assert m.fall_transition == pytest.approx({0.5: 0.069, 2.0: 0.01725}[d], rel=1e-6)
