"""The specification's model form: per-grid-point quadratics in (Vdd, T), over the
whole sample or on (V, T) patches."""
import gzip

import numpy as np
import pytest

from elasticdelay.fit.model_file import load_model, save_model
from elasticdelay.fit.vt_quadratic import (I_V2, ModelError, VTModel, basis, fit_model,
                                           fit_patch, patch_of, patches)
from elasticdelay.liberty.tables import TABLES

V = [0.9, 1.0, 1.1, 1.3, 1.5, 1.6, 1.8]
T = [-30.0, 0.0, 30.0, 60.0, 120.0]
S = [0.01, 0.1, 1.0]
L = [0.001, 0.01, 0.1]


def quad(c, v, t):
    return c[0] + c[1] * v + c[2] * t + c[3] * v * v + c[4] * v * t + c[5] * t * t


def test_patches_share_their_ends():
    assert patches(V) == [(0, 2), (2, 4), (4, 6)]
    assert patches(T) == [(0, 2), (2, 4)]
    assert patches([1, 2, 3, 4]) == [(0, 2), (1, 3)]


def test_patch_of_boundary_and_range():
    assert patch_of(V, 0.95) == 0
    assert patch_of(V, 1.1) == 0          # a shared level belongs to the lower patch
    assert patch_of(V, 1.11) == 1
    assert patch_of(V, 1.8) == 2
    with pytest.raises(ModelError):
        patch_of(V, 1.81)
    with pytest.raises(ModelError):
        patch_of(T, -31)


def test_fit_patch_recovers_a_quadratic_and_names_its_vdd2_coefficient():
    c = [0.3, -0.2, 0.001, 0.05, -0.0004, 2e-6]
    vv, tt = np.meshgrid([1.0, 1.1, 1.2], [0.0, 20.0, 40.0], indexing="ij")
    y = quad(c, vv.ravel(), tt.ravel())
    got = fit_patch(vv.ravel(), tt.ravel(), y, 0.002)
    assert got == pytest.approx(c, rel=1e-8, abs=1e-12)
    assert got[I_V2] == pytest.approx(0.05)


def _samples(fn):
    return np.array([[[[fn(v, t, s, l) for l in L] for s in S] for t in T] for v in V])


def _model():
    # a different quadratic per table, each varying with slew and load
    fns = {
        "cell_rise": lambda v, t, s, l: 0.2 + 0.5 * s + 3 * l - 0.1 * v + 0.04 * v * v + 1e-4 * t,
        "cell_fall": lambda v, t, s, l: 0.1 + 0.3 * s + 2 * l - 0.05 * v + 0.03 * v * v + 1e-6 * t * t,
        "rise_transition": lambda v, t, s, l: 0.05 + 0.2 * s + 5 * l + 0.01 * v * t * 1e-2,
        "fall_transition": lambda v, t, s, l: 0.04 + 0.1 * s + 4 * l + 0.02 * v * v,
    }
    samples = {n: _samples(f) for n, f in fns.items()}
    caps = {"rise_capacitance": np.array([[0.002 + 1e-4 * v + 1e-7 * t for t in T] for v in V]),
            "fall_capacitance": np.array([[0.0019 + 1e-4 * v for t in T] for v in V])}
    return fit_model("INV_X1", "std", "A", "Y", "negative_unate", V, T, S, L, samples, caps), fns


def test_model_reproduces_quadratic_data_off_the_sample():
    m, fns = _model()
    for v, t in ((0.95, -10.0), (1.45, 100.0), (1.8, 120.0)):
        for n in TABLES:
            tab = m.table(n, v, t)
            want = np.array([[fns[n](v, t, s, l) for l in L] for s in S])
            assert tab == pytest.approx(want, rel=1e-9)
    assert m.pin_cap("rise_capacitance", 1.2, 50) == pytest.approx(0.002 + 1e-4 * 1.2 + 1e-7 * 50)


def test_model_refuses_a_corner_outside_the_fit():
    m, _ = _model()
    with pytest.raises(ModelError):
        m.tables(1.9, 25)
    with pytest.raises(ModelError):
        m.tables(1.2, 130)


def test_model_file_round_trip(tmp_path):
    m, _ = _model()
    for name in ("m.json", "m.json.gz"):
        p = tmp_path / name
        save_model(m, p)
        back = load_model(p, VTModel)
        for n in TABLES:
            assert back.table(n, 1.234, 56.7) == pytest.approx(m.table(n, 1.234, 56.7), rel=1e-12)


def test_garbled_or_missing_model_file_fails(tmp_path):
    with pytest.raises(ModelError):
        load_model(tmp_path / "none.json", VTModel)
    m, _ = _model()
    p = tmp_path / "m.json.gz"
    save_model(m, p)
    data = gzip.decompress(p.read_bytes())
    p2 = tmp_path / "cut.json"
    p2.write_bytes(data[: len(data) // 2])
    with pytest.raises(ModelError):
        load_model(p2, VTModel)
    p3 = tmp_path / "cut.json.gz"
    p3.write_bytes(p.read_bytes()[:100])
    with pytest.raises(ModelError):
        load_model(p3, VTModel)
    # a table missing (the digest made afresh, so the shape check is what refuses it)
    from elasticdelay.fit.model_file import model_bytes
    d = m.body()
    del d["coefs"]["cell_fall"]
    p4 = tmp_path / "lack.json"
    p4.write_bytes(model_bytes(d))
    with pytest.raises(ModelError, match="cell_fall"):
        load_model(p4, VTModel)


def test_non_finite_samples_fail():
    _m, fns = _model()
    samples = {n: _samples(f) for n, f in fns.items()}
    samples["cell_rise"][1, 1, 1, 1] = np.nan
    caps = {"rise_capacitance": np.ones((len(V), len(T))) * 0.002,
            "fall_capacitance": np.ones((len(V), len(T))) * 0.002}
    with pytest.raises(ModelError):
        fit_model("INV_X1", "std", "A", "Y", "negative_unate", V, T, S, L, samples, caps)


def test_a_pin_with_several_arcs_gets_the_larger_capacitance_in_both_orders():
    """cell_tables: one input pin in two arcs takes the larger measured rise and the
    larger measured fall capacitance, whichever arc comes first."""
    import dataclasses

    from elasticdelay.cells import INV_X1
    from elasticdelay.characterise import cell_tables
    from elasticdelay.config import Corner

    m1, _ = _model()
    m2 = dataclasses.replace(m1, cap_coefs={k: v.copy() for k, v in m1.cap_coefs.items()})
    m2.cap_coefs["rise_capacitance"][..., 0] += 0.001      # larger rise on m2
    m1.cap_coefs["fall_capacitance"][..., 0] += 0.002      # larger fall on m1
    c = Corner(1.2, 50.0)
    want_rise = m2.pin_cap("rise_capacitance", c.vdd, c.temp)
    want_fall = m1.pin_cap("fall_capacitance", c.vdd, c.temp)
    for order in ([m1, m2], [m2, m1]):
        ct = cell_tables(INV_X1, order, c)
        assert ct.input_caps["A"].rise == pytest.approx(want_rise)
        assert ct.input_caps["A"].fall == pytest.approx(want_fall)


def test_one_quadratic_over_the_whole_sample_is_the_specifications_form():
    """patch_levels None: one weighted quadratic per node over every (V, T) level; it
    reproduces a quadratic surface anywhere in the range, and a surface that is not
    one quadratic is not reproduced (the form is one quadratic, not patches)."""
    fns = {n: (lambda v, t, s, l, k=k: 0.1 * (k + 1) + s + l + 0.2 * v * v - 1e-3 * v * t + 1e-6 * t * t)
           for k, n in enumerate(TABLES)}
    samples = {n: _samples(f) for n, f in fns.items()}
    caps = {"rise_capacitance": np.full((len(V), len(T)), 0.002),
            "fall_capacitance": np.full((len(V), len(T)), 0.0019)}
    m = fit_model("INV_X1", "std", "A", "Y", "negative_unate", V, T, S, L, samples, caps,
                  patch_levels=None)
    assert m.coefs["cell_rise"].shape[:2] == (1, 1)
    for v, t in ((0.95, -10.0), (1.45, 100.0), (1.8, 120.0)):
        want = np.array([[fns["cell_fall"](v, t, s, l) for l in L] for s in S])
        assert m.table("cell_fall", v, t) == pytest.approx(want, rel=1e-9)
    cubic = {n: _samples(lambda v, t, s, l: 0.1 + s + l + 0.3 * v ** 3) for n in TABLES}
    m3 = fit_model("INV_X1", "std", "A", "Y", "negative_unate", V, T, S, L, cubic, caps,
                   patch_levels=None)
    patched = fit_model("INV_X1", "std", "A", "Y", "negative_unate", V, T, S, L, cubic, caps)
    v = 1.2
    want = 0.1 + S[0] + L[0] + 0.3 * v ** 3
    assert abs(m3.table("cell_rise", v, 0.0)[0, 0] - want) > 1e-4
    assert abs(patched.table("cell_rise", v, 0.0)[0, 0] - m3.table("cell_rise", v, 0.0)[0, 0]) > 1e-5


def test_the_patch_a_look_up_uses_differs_per_region():
    """A surface made of a different quadratic in each patch: a look-up in each patch,
    off the sample, and in the last interval of each axis, gets that patch's own."""
    pv, pt = patches(V), patches(T)
    rng = np.random.default_rng(3)
    C = rng.uniform(-1, 1, (len(pv), len(pt), 6)) * np.array([1, 1, 1e-2, 1, 1e-2, 1e-4])

    def f(v, t, s, l):
        return quad(C[patch_of(V, v), patch_of(T, t)], v, t) + s + l

    caps = {"rise_capacitance": np.full((len(V), len(T)), 0.002),
            "fall_capacitance": np.full((len(V), len(T)), 0.0019)}
    # fit each patch on its own quadratic: build the model patch by patch
    m = fit_model("INV_X1", "std", "A", "Y", "negative_unate", V, T, S, L,
                  {n: _samples(lambda v, t, s, l: s + l) for n in TABLES}, caps)
    for n in TABLES:
        for a in range(len(pv)):
            for b in range(len(pt)):
                m.coefs[n][a, b, :, :, :] = C[a, b]
                m.coefs[n][a, b, :, :, 0] += np.add.outer(np.asarray(S), np.asarray(L))
    for v in (0.95, 1.2, 1.55, 1.75):                 # each V patch; 1.75 in the last interval
        for t in (-10.0, 45.0, 100.0):                # each T patch; 100 in the last interval
            got = m.table("cell_rise", v, t)
            want = np.array([[f(v, t, s, l) for l in L] for s in S])
            assert got == pytest.approx(want, rel=1e-12)
