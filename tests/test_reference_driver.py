"""The reference's own driver edge (elasticdelay.reference.driver) and the input
waveforms it builds.

Pure part: the normalisation on a synthetic edge with a kick, the input waveform
built from a shape (the same PWL as the product's DriverShape gives, so the chain and
ring benches run as before), shapes with and without rail points, and refusals.
ngspice part: the reference's own edge at 1.2 V, 55 C against the waveform the
committed Liberty sample declares (normalized_driver_waveform, written by the
product at that corner), and at 0.95 V, -10 C against the product's driver bench run
now, in std and in the lvt and hvt flavours (each flavour's own INV_X1 driving an
INV_X1 of the same flavour); tau at each of the product's levels within TAU_AGREE
(units of the edge's slew-threshold time).
"""
from __future__ import annotations

import numpy as np
import pytest

from elasticdelay.reference import DriverEdge, Thresholds, input_pwl, measure_driver
from elasticdelay.reference.driver import LEVELS, normalise_edge, tau_at
from elasticdelay.reference.inputs import lead, rail_points, span

from conftest import REPO

SAMPLE = REPO / "samples" / "elasticdelay_std_tt_055C_1v20.lib"
TH = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
#: the agreement asked of the two measurements of the driver edge: tau at each level
#: within 0.03 of the edge's slew-threshold time
TAU_AGREE = 0.03


# ------------------------------------------------------------------ pure
def test_normalise_edge_known_answers_and_the_kick_is_passed_over():
    # a rising edge 0 -> 1 V from 1 to 2 ns, after a dip to -0.05 V (a kick) at 0.5 ns;
    # then a falling edge 1 -> 0 V from 5 to 7 ns, after a bump to 1.04 V
    t = np.array([0, 0.4, 0.5, 0.6, 1.0, 2.0, 4.0, 4.5, 5.0, 7.0, 9.0]) * 1e-9
    v = np.array([0.0, 0.0, -0.05, 0.0, 0.0, 1.0, 1.0, 1.04, 1.0, 0.0, 0.0])
    tau, st = normalise_edge(t, v, 1.0, TH, "rise", 0.0, 4e-9, levels=(0.01, 0.2, 0.5, 0.8, 0.99))
    assert st == pytest.approx(0.6e-9)
    np.testing.assert_allclose(tau, [(0.01 - 0.2) / 0.6, 0, 0.5, 1, (0.99 - 0.2) / 0.6], rtol=1e-12)
    # the falling edge: a swing fraction f sits at 1 - f volts; 20-80% of the swing is
    # 0.8 V -> 0.2 V, 1.2 ns
    tau, st = normalise_edge(t, v, 1.0, TH, "fall", 4e-9, 9e-9, levels=(0.01, 0.2, 0.5, 0.99))
    assert st == pytest.approx(1.2e-9)
    np.testing.assert_allclose(tau, [(0.01 - 0.2) / 0.6, 0, 0.5, (0.99 - 0.2) / 0.6], rtol=1e-12)


def test_unequal_slew_thresholds_are_used_for_each_edge():
    th = Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.3, 0.7, 1.0)
    t = np.array([0, 1, 2, 5, 6, 8]) * 1e-9
    v = np.array([0, 0, 1, 1, 0, 0.0])
    _tau, st_r = normalise_edge(t, v, 1.0, th, "rise", 0, 4e-9, levels=(0.5,))
    _tau, st_f = normalise_edge(t, v, 1.0, th, "fall", 4e-9, 8e-9, levels=(0.5,))
    assert st_r == pytest.approx(0.8e-9) and st_f == pytest.approx(0.4e-9)


def test_input_pwl_of_a_shape_is_the_products_driver_shape_pwl():
    """The chain and ring benches pass the product's DriverShape: the PWL built here
    must be the one DriverShape.waveform gives, number for number."""
    from elasticdelay.decks import DriverShape
    from elasticdelay.liberty.reader import read_library
    d = read_library(SAMPLE, check=False).driver.without_rails()
    ds = DriverShape(tuple(d.levels), tuple(d.rise), tuple(d.fall))
    v, slew, t0, settle = 1.2, 0.1, 2e-11, 3e-10
    st = slew * TH.slew_derate * 1e-9
    pwl, t1, tstop, fr, ff = input_pwl(v, slew, TH, t0, settle, ds)
    want = ([(0.0, 0.0)] + ds.waveform("rise", t0 + ds.lead("rise") * st, st, 0.0, v)
            + ds.waveform("fall", t1 + ds.lead("fall") * st, st, v, 0.0) + [(tstop, 0.0)])
    assert pwl == want
    assert (fr, ff) == (ds.span("rise") * st, ds.span("fall") * st)
    for e in ("rise", "fall"):
        assert lead(ds, e) == ds.lead(e) and span(ds, e) == ds.span(e)
    # the same waveform read back with its rail points gives the same edges
    pwl2, *_ = input_pwl(v, slew, TH, t0, settle, read_library(SAMPLE, check=False).driver)
    np.testing.assert_allclose(np.array(pwl2), np.array(pwl), rtol=0, atol=1e-20)


def test_a_shape_is_stretched_to_the_input_transition():
    shape = DriverEdge((0.1, 0.2, 0.8, 0.9), (-0.2, 0.0, 1.0, 1.5), (-0.1, 0.0, 1.0, 1.2))
    th = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 0.5)
    pwl, t1, tstop, fr, ff = input_pwl(1.0, 0.4, th, 1e-9, 2e-9, shape)
    st = 0.4 * 0.5 * 1e-9
    t = np.array([p[0] for p in pwl])
    x = np.array([p[1] for p in pwl])
    up = slice(0, len(pwl) // 2)
    # the rising edge crosses 0.2 and 0.8 of the supply one slew-threshold time apart
    c = lambda lv, sl: np.interp(lv, x[sl], t[sl])  # noqa: E731
    assert c(0.8, up) - c(0.2, up) == pytest.approx(st)
    assert rail_points(shape, "rise")[0] == (pytest.approx(-0.4), 0.0)
    assert rail_points(shape, "rise")[-1] == (pytest.approx(2.0), 1.0)
    # rail to rail: rise from tau -0.4 to 2.0; fall from -0.2 to 1.4 (tails extended linearly)
    assert fr == pytest.approx(2.4 * st) and ff == pytest.approx(1.6 * st)


@pytest.mark.parametrize("shape", [
    DriverEdge((0.1,), (0.0,), (0.0,)),
    DriverEdge((0.1, 0.2), (0.0, 1.0), (0.0,)),
    DriverEdge((0.2, 0.1), (0.0, 1.0), (0.0, 1.0)),
    DriverEdge((0.1, 0.2), (1.0, 0.0), (0.0, 1.0)),
    DriverEdge((-0.1, 0.2), (0.0, 1.0), (0.0, 1.0)),
])
def test_a_shape_that_cant_be_an_edge_is_refused(shape):
    with pytest.raises(ValueError):
        input_pwl(1.0, 0.1, TH, 1e-9, 1e-9, shape)


def test_the_reference_levels_hold_the_products():
    from elasticdelay.decks import DRIVER_LEVELS
    assert set(DRIVER_LEVELS) <= set(LEVELS)


# ------------------------------------------------------------------ ngspice
def _agreement(mine, theirs) -> dict:
    """{edge: (largest |tau difference| over the levels of `theirs`, at which level)}."""
    out = {}
    for e in ("rise", "fall"):
        lv = np.asarray(theirs.levels, float)
        d = np.abs(tau_at(mine, e, lv) - np.asarray(getattr(theirs, e), float))
        k = int(np.argmax(d))
        out[e] = (float(d[k]), float(lv[k]))
    return out


@pytest.mark.ngspice
def test_own_driver_edge_agrees_with_the_committed_liberty_sample(kit, header, tmp_path, capsys):
    from elasticdelay.liberty.reader import read_library
    lib = read_library(SAMPLE, check=False)
    assert (lib.corner.vdd, lib.corner.temp) == (1.2, 55.0)
    declared = lib.driver.without_rails()
    th = Thresholds.from_header(header)
    mine = measure_driver(1.2, 55.0, th, kit=kit)
    agree = _agreement(mine, declared)
    with capsys.disabled():
        print(f"\n  own driver edge vs {SAMPLE.name}: largest |tau difference| "
              + ", ".join(f"{e} {d:.4g} at level {lv:g}" for e, (d, lv) in agree.items()))
        print(f"  own: {mine.source}\n  declared: {lib.driver.source}")
    for e, (d, lv) in agree.items():
        assert d <= TAU_AGREE, f"{e} edge: tau differs by {d:.4g} at level {lv:g}"
    # the same check can tell the two edges apart: rise and fall differ beyond it
    d_rf = np.max(np.abs(np.asarray(mine.rise) - np.asarray(mine.fall)))
    assert d_rf > 5 * TAU_AGREE


@pytest.mark.ngspice
def test_own_driver_edge_agrees_with_the_products_driver_bench(kit, header, tmp_path, capsys):
    """At a corner in no sample list and far from the Liberty sample's: 0.95 V, -10 C."""
    from elasticdelay.characterise import driver_shape
    from elasticdelay.runner import SessionRunner
    th = Thresholds.from_header(header)
    theirs = driver_shape(SessionRunner(kit), kit, header, 0.95, -10.0)
    mine = measure_driver(0.95, -10.0, th, kit=kit)
    agree = _agreement(mine, theirs)
    with capsys.disabled():
        print("\n  own driver edge vs the product's driver bench at 0.95 V, -10 C: largest "
              "|tau difference| " + ", ".join(f"{e} {d:.4g} at level {lv:g}"
                                              for e, (d, lv) in agree.items()))
    for e, (d, lv) in agree.items():
        assert d <= TAU_AGREE, f"{e} edge: tau differs by {d:.4g} at level {lv:g}"


@pytest.mark.ngspice
@pytest.mark.parametrize("flavour", ("lvt", "hvt"))
def test_own_driver_edge_of_a_flavour_agrees_with_the_products_driver_bench(kit, header, flavour,
                                                                            capsys):
    """The driver edge of the lvt and hvt libraries: the flavour's own INV_X1 driving
    an INV_X1 of the same flavour, by the reference's deck (its own devices and
    sizes) and by the product's driver bench (the product's netlist rendered in the
    flavour), at 0.95 V, -10 C.  The flavour's edge differs from std's beyond the
    agreement asked, so a driver of the wrong flavour would show."""
    from elasticdelay.cells import get_cell
    from elasticdelay.runner import SessionRunner, measure_driver as product_driver
    th = Thresholds.from_header(header)
    theirs = product_driver(SessionRunner(kit), get_cell("INV_X1"), flavour, kit, header,
                            0.95, -10.0)
    mine = measure_driver(0.95, -10.0, th, kit=kit, flavour=flavour)
    std = measure_driver(0.95, -10.0, th, kit=kit)
    assert mine.source.startswith(f"INV_X1/{flavour} driven by INV_X1")
    agree = _agreement(mine, theirs)
    apart = _agreement(std, theirs)
    with capsys.disabled():
        print(f"\n  own {flavour} driver edge vs the product's driver bench at 0.95 V, -10 C: "
              "largest |tau difference| " + ", ".join(f"{e} {d:.4g} at level {lv:g}"
                                                      for e, (d, lv) in agree.items())
              + "; std's edge against it: " + ", ".join(f"{e} {d:.4g}"
                                                       for e, (d, _lv) in apart.items()))
    for e, (d, lv) in agree.items():
        assert d <= TAU_AGREE, f"{e} edge: tau differs by {d:.4g} at level {lv:g}"
    assert max(d for d, _lv in apart.values()) > TAU_AGREE
