"""The per-grid-point quadratic read locally (fit/vt_local_quadratic.py), without
ngspice: which three levels of each axis it takes near a corner (in each interval, the
last interval, on a level, outside the sample), and its value off the sample in both
axes on a surface whose regions differ, against an independent least-squares fit of the
nine points the window should take; its file round-trips."""
from __future__ import annotations

import numpy as np
import pytest

from elasticdelay.fit.errors import ModelError
from elasticdelay.fit.model_file import load_model, save_model
from elasticdelay.fit.vt_local_quadratic import (LocalQuadModel, build_local_model,
                                                 local_weights, window)
from elasticdelay.liberty.tables import TABLES

V = (0.9, 0.95, 1.05, 1.175, 1.4, 1.6, 1.8)
T = (-30.0, -17.5, 7.5, 45.0, 82.5, 120.0)
S = (0.01, 0.1, 1.5)
L = (0.0005, 0.01, 0.1725)


@pytest.mark.parametrize("x,start", [
    (0.91, 0),          # first interval: the only window holding it starts at 0
    (0.96, 0),          # [0.95, 1.05]: windows 0 (middle 0.95) and 1 (middle 1.05): 0.95 nearer
    (1.04, 1),          # same interval, 1.05 nearer
    (1.0, 0),           # a tie between the middles 0.95 and 1.05 goes to the lower window
    (1.2, 2),           # [1.175, 1.4]: windows 2 (1.05, 1.175, 1.4; middle 1.175) and 3
                        # (1.175, 1.4, 1.6; middle 1.4): 1.175 is nearer
    (1.7, 4),           # the last interval: the last three levels
    (1.8, 4),           # the last level: the last interval
    (0.9, 0),           # the first level
    (1.175, 2),         # a level belongs to the interval above it: [1.175, 1.4]
])
def test_the_window_of_each_interval(x, start):
    assert window(V, x) == start


def test_the_window_in_every_interval_holds_the_corner_and_is_nearest():
    for a, b in zip(V, V[1:]):
        for x in (a + 0.1 * (b - a), a + 0.9 * (b - a)):
            s = window(V, x)
            assert V[s] <= x <= V[s + 2]
            others = [k for k in range(len(V) - 2) if V[k] <= x <= V[k + 2]]
            assert abs(V[s + 1] - x) == min(abs(V[k + 1] - x) for k in others)


def test_outside_the_sample_is_refused():
    for x in (0.89, 1.81):
        with pytest.raises(ModelError, match="outside"):
            window(V, x)
    with pytest.raises(ModelError, match="needs 3"):
        window((0.9, 1.8), 1.0)


def _surface(v, t):
    """A surface whose regions differ: a different quadratic below and above 1.2 V,
    and a cubic term in T that no single quadratic follows."""
    low = 2.0 - 1.5 * v + 0.6 * v * v + 0.002 * t + 1e-5 * t * t
    high = 0.4 + 0.1 * v + 0.05 * v * v + 0.004 * t - 2e-5 * v * t
    return np.where(v < 1.2, low, high) + 1e-7 * t ** 3


def _independent(v, t):
    """The value an independent least-squares fit of the nine expected points gives."""
    iv, it = window(V, v), window(T, t)
    pts = [(a, b) for a in V[iv:iv + 3] for b in T[it:it + 3]]
    A = np.array([[1, a, b, a * a, a * b, b * b] for a, b in pts])
    y = np.array([_surface(a, b) for a, b in pts])
    c, *_ = np.linalg.lstsq(A, y, rcond=None)
    return float(np.array([1, v, t, v * v, v * t, t * t]) @ c)


def _model():
    Vg, Tg, Sg, Lg = np.meshgrid(V, T, S, L, indexing="ij")
    base = _surface(Vg, Tg)
    samples = {n: base * (1 + k * 0.1) * (1 + Sg) * (1 + 10 * Lg) for k, n in enumerate(TABLES)}
    Vc, Tc = np.meshgrid(V, T, indexing="ij")
    caps = {"rise_capacitance": 0.001 * _surface(Vc, Tc), "fall_capacitance": 0.0011 * _surface(Vc, Tc)}
    return build_local_model("INV_X1", "std", "A", "Y", "negative_unate", V, T, S, L, samples,
                             caps, index_1=S, index_2=L)


def test_off_the_sample_in_both_axes_it_is_the_fit_of_its_window():
    m = _model()
    corners = [(0.93, -25.0), (1.0, 20.0), (1.3, 60.0), (1.7, 100.0), (1.79, 119.0),
               (1.1, -20.0), (1.5, 30.0)]
    for v, t in corners:
        want = _independent(v, t)
        nt = m.node_table("cell_rise", v, t)
        # node (slew 0.01, load 0.0005): the sample there is surface x (1.01)(1.005)
        assert nt[0, 0] == pytest.approx(want * 1.01 * 1.005, rel=1e-9)
        assert m.pin_cap("rise_capacitance", v, t) == pytest.approx(0.001 * want, rel=1e-9)
        # the whole table of another table: scaled the same way
        assert m.node_table("fall_transition", v, t)[2, 1] == pytest.approx(
            want * 1.3 * 2.5 * 1.1, rel=1e-9)


def test_on_a_sample_level_it_is_the_sample_where_the_window_is_exact():
    """Nine points of a single quadratic in (V, T): the local fit reproduces them; the
    weights sum to 1 (a constant is reproduced) anywhere."""
    for v, t in ((1.05, 7.5), (1.37, 99.0), (0.9, -30.0)):
        iv, it, w = local_weights(V, T, v, t)
        assert w.sum() == pytest.approx(1.0, abs=1e-12)
        q = lambda a, b: 1 + 2 * a + 0.01 * b + a * a - 0.003 * a * b + 1e-4 * b * b  # noqa: E731
        y = np.array([[q(a, b) for b in T[it:it + 3]] for a in V[iv:iv + 3]])
        assert float((w * y).sum()) == pytest.approx(q(v, t), rel=1e-10)


def test_the_model_file_round_trips_and_a_corner_outside_is_refused(tmp_path):
    m = _model()
    p = tmp_path / "m.local.model.json.gz"
    save_model(m, p)
    back = load_model(p, LocalQuadModel)
    assert back.body() == m.body()
    for n in TABLES:
        assert np.allclose(back.table(n, 1.3, 60.0), m.table(n, 1.3, 60.0))
    with pytest.raises(ModelError, match="outside"):
        m.tables(0.85, 25.0)
    body = m.body()
    body["v_levels"] = [0.9, 1.8]
    body["values"] = {n: np.asarray(body["values"][n])[[0, -1]].tolist() for n in TABLES}
    body["caps"] = {n: np.asarray(body["caps"][n])[[0, -1]].tolist() for n in body["caps"]}
    with pytest.raises(ModelError, match="needs 3"):
        LocalQuadModel.from_body(body)
