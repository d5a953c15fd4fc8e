"""The paper's eq. 2 (fit/eq2.py), without ngspice: the fit finds P and Q of values made
by the formula itself, whatever the points' order; the model's tables are the formula
on the written index at a corner; its file round-trips; a corner outside the fitted box,
a coefficient missing or not finite, a range that is not [low, high] are refused; the
operating points are the seed's and lie in the box."""
from __future__ import annotations

import numpy as np
import pytest

from elasticdelay.fit.eq2 import (CAPS, EQ2_POINTS, EQ2_SEED, THETA_UNITS, Eq2Model,
                                  build_eq2, eq2_value, fit_eq2, operating_points)
from elasticdelay.fit.errors import ModelError
from elasticdelay.fit.model_file import load_model, save_model
from elasticdelay.liberty.tables import TABLES

BOX = {"v": (0.9, 1.8), "t": (-30.0, 120.0), "slew": (0.01, 1.5), "load": (0.0005, 0.1725)}
I1 = (0.01, 0.05, 0.3, 1.5)
I2 = (0.0005, 0.004, 0.03, 0.1725)
#: made-up coefficients, one set a table, all positive values over the box
TRUE = {"cell_rise": ([0.05, 0.0004, 0.35, 4.0], [0.01, 0.000001, -0.02, 3.0]),
        "cell_fall": ([0.04, 0.0003, 0.30, 3.5], [0.012, 0.000002, -0.01, 2.0]),
        "rise_transition": ([0.03, 0.0002, 0.60, 7.0], [0.015, 0.000001, 0.02, 5.0]),
        "fall_transition": ([0.02, 0.0001, 0.55, 6.0], [0.01, 0.000003, 0.03, 4.0])}
TRUE_CAP = {"rise_capacitance": ([0.0015, 0.000001], [0.0001, 0.0]),
            "fall_capacitance": ([0.0014, 0.000002], [0.0002, 0.0])}


def _model():
    th = operating_points(200, 7, BOX["v"], BOX["t"], BOX["slew"], BOX["load"])
    samples = {n: eq2_value(*TRUE[n], th) for n in TABLES}
    cth = th[:, :2]
    caps = {n: eq2_value(*TRUE_CAP[n], cth) for n in CAPS}
    return build_eq2("INV_X1", "std", "A", "Y", "negative_unate", BOX, th, samples, cth, caps,
                     I1, I2, meta={"seed": 7})


def test_operating_points_are_the_seeds_and_lie_in_the_box():
    a = operating_points(EQ2_POINTS, EQ2_SEED, BOX["v"], BOX["t"], BOX["slew"], BOX["load"])
    b = operating_points(EQ2_POINTS, EQ2_SEED, BOX["v"], BOX["t"], BOX["slew"], BOX["load"])
    assert a.shape == (1000, 4) and np.array_equal(a, b)
    for j, (lo, hi) in enumerate((BOX["v"], BOX["t"], BOX["slew"], BOX["load"])):
        assert lo <= a[:, j].min() and a[:, j].max() <= hi
        # uniform over the range: its mean near the middle
        assert abs(a[:, j].mean() - (lo + hi) / 2) < 0.05 * (hi - lo)
    assert not np.array_equal(a, operating_points(1000, EQ2_SEED + 1, *BOX.values()))
    assert THETA_UNITS == {"vdd": "V", "temp": "C", "slew": "ns", "load": "pF"}


@pytest.mark.parametrize("order", [1, -1])
def test_the_fit_finds_p_and_q_of_the_formulas_own_values(order):
    th = operating_points(300, 3, BOX["v"], BOX["t"], BOX["slew"], BOX["load"])[::order]
    for n in TABLES:
        P, Q = fit_eq2(th, eq2_value(*TRUE[n], th))
        assert np.allclose(P, TRUE[n][0], rtol=1e-6, atol=1e-9)
        assert np.allclose(Q, TRUE[n][1], rtol=1e-6, atol=1e-9)


def test_no_constant_term():
    """Values with a constant added can't be fitted exactly: the form has no constant."""
    th = operating_points(300, 3, BOX["v"], BOX["t"], BOX["slew"], BOX["load"])
    y = eq2_value(*TRUE["cell_rise"], th) + 0.5
    P, Q = fit_eq2(th, y)
    assert np.max(np.abs(eq2_value(P, Q, th) - y)) > 1e-3


def test_a_table_is_the_formula_on_the_written_index_off_the_sample_in_both_axes():
    m = _model()
    for v, t in ((1.234, 37.5), (1.8, 120.0), (0.9, -30.0)):
        tab = m.tables(v, t)
        for n in TABLES:
            assert tab[n].shape == (len(I1), len(I2))
            for i, s in enumerate(I1):
                for j, l in enumerate(I2):
                    assert tab[n][i, j] == pytest.approx(eq2_value(*TRUE[n], [v, t, s, l]), rel=1e-6)
        for n in CAPS:
            assert m.pin_cap(n, v, t) == pytest.approx(eq2_value(*TRUE_CAP[n], [v, t]), rel=1e-6)


def test_a_corner_outside_the_box_is_refused():
    m = _model()
    for v, t in ((0.89, 25.0), (1.81, 25.0), (1.2, -30.5), (1.2, 121.0)):
        with pytest.raises(ModelError, match="outside the fitted box"):
            m.tables(v, t)
        with pytest.raises(ModelError, match="outside the fitted box"):
            m.pin_cap("rise_capacitance", v, t)


def test_the_model_file_round_trips_and_a_garbled_one_is_refused(tmp_path):
    m = _model()
    p = tmp_path / "m.eq2.model.json.gz"
    save_model(m, p)
    back = load_model(p, Eq2Model)
    assert back.body() == m.body()
    body = m.body()
    del body["coefs"]["cell_fall"]
    with pytest.raises(ModelError, match="cell_fall"):
        Eq2Model.from_body(body)
    body = m.body()
    body["coefs"]["rise_transition"]["Q"] = [1.0, float("nan"), 0.0, 0.0]
    with pytest.raises(ModelError, match="rise_transition"):
        Eq2Model.from_body(body)
    body = m.body()
    body["v_levels"] = [1.8, 0.9]
    with pytest.raises(ModelError, match="supply range"):
        Eq2Model.from_body(body)
    body = m.body()
    body["index_2"] = [0.0005, 0.2]
    with pytest.raises(ModelError, match="load index"):
        Eq2Model.from_body(body)


def test_too_few_points_or_a_value_not_finite_is_refused():
    th = operating_points(7, 3, BOX["v"], BOX["t"], BOX["slew"], BOX["load"])
    with pytest.raises(ModelError, match="can't fix 8"):
        fit_eq2(th, np.ones(7))
    th = operating_points(20, 3, BOX["v"], BOX["t"], BOX["slew"], BOX["load"])
    y = np.ones(20)
    y[4] = np.nan
    with pytest.raises(ModelError, match="finite"):
        fit_eq2(th, y)


def test_characterise_in_eq2_draws_the_seeds_points_over_the_familys_box(monkeypatch):
    """build_models(form="eq2") with the benches replaced by stubs that return the
    formula's values (no ngspice): the comb_arc bench gets fit.eq2.EQ2_POINTS points,
    the seed's, inside the family's box (characterise.eq2_box), driven by the driver
    measured at those points' (V, T); the pin-capacitance bench gets the shipped form's
    points, the family's (V, T) sample at its pin-capacitance condition, driven by the
    driver measured at the sample's (V, T); the fit recovers the formula's coefficients
    (the tables' from the comb_arc points, the capacitances' from the sample's); the
    model says how it was made."""
    from types import SimpleNamespace

    from elasticdelay import characterise as ch, config
    from elasticdelay.cells import get_cell
    fam = config.family_of("std")
    box = ch.eq2_box(fam)
    assert box == {"v": (0.9, 1.8), "t": (-30.0, 120.0), "slew": (fam.slew_index[0], fam.slew_index[-1]),
                   "load": (fam.load_index[0], fam.load_index[-1])}
    seen = {}
    measured = []       # the (V, T) of each drivers_at call; its answer is a marker

    def drivers(*a, **k):
        measured.append(list(a[3]))
        return {"marker": len(measured) - 1}

    def bench(kind, *a, **k):
        seen[("driver", kind)] = measured[k["driver"]["marker"]]
        return kind
    monkeypatch.setattr(ch, "drivers_at", drivers)
    monkeypatch.setattr(ch, "make_bench", bench)

    class Runner:
        work = None

        def run(self, bench, pts):
            seen[bench] = pts
            if bench == "pin_cap":
                return [{n: float(eq2_value(*TRUE_CAP[n], [p.vdd, p.temp])) for n in CAPS}
                        for p in pts]
            return [{n: float(eq2_value(*TRUE[n], [p.vdd, p.temp, p.slew, p.load])) for n in TABLES}
                    for p in pts]

    kit = SimpleNamespace(name="sky130A", model_identity=lambda: "id")
    header = SimpleNamespace(source="header")
    (m,) = ch.build_models(Runner(), get_cell("INV_X1"), "std", kit, header, form="eq2",
                           family=fam)
    pts = seen["comb_arc"]
    want = operating_points(EQ2_POINTS, EQ2_SEED, *box.values())
    assert len(pts) == 1000 and np.allclose([[p.vdd, p.temp, p.slew, p.load] for p in pts], want)
    assert sorted(seen[("driver", "comb_arc")]) == sorted({(p.vdd, p.temp) for p in pts})
    # the pin capacitance: characterise_arc's points, not eq. 2's operating points
    grid = [(float(v), float(t)) for v in fam.fit_vdd for t in fam.fit_temp]
    assert [(p.vdd, p.temp) for p in seen["pin_cap"]] == grid
    assert {(p.slew, p.load) for p in seen["pin_cap"]} == {(fam.pin_cap_slew, fam.pin_cap_load)}
    assert seen[("driver", "pin_cap")] == grid
    for n in TABLES:
        assert np.allclose(m.coefs[n]["P"], TRUE[n][0], rtol=1e-6, atol=1e-9)
        assert np.allclose(m.coefs[n]["Q"], TRUE[n][1], rtol=1e-6, atol=1e-9)
    for n in CAPS:
        assert np.allclose(m.cap_coefs[n]["P"], TRUE_CAP[n][0], rtol=1e-6, atol=1e-12)
        assert np.allclose(m.cap_coefs[n]["Q"], TRUE_CAP[n][1], rtol=1e-6, atol=1e-12)
    assert (m.meta["points"], m.meta["seed"]) == (EQ2_POINTS, EQ2_SEED)
    assert m.meta["pin_cap_states"] == [get_cell("INV_X1").arcs[0].label]
    assert list(m.index_1) == list(fam.slew_index) and list(m.index_2) == list(fam.load_index)
