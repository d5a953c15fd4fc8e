"""The shipped model form: interpolating cubic splines in (u, T) through the (V, T)
sample (through the logarithm of each transition table whose sampled values are all
positive, through the values of each delay table) and in (ln slew, ln load) through the
simulated nodes, and its model file; and the earlier form (FORM_PLAIN: through the
values in every table), which is still read.

The reference values come from scipy's CubicSpline (not-a-knot, piecewise
polynomials), another code path than the model's weights (make_interp_spline), on
surfaces whose every interval differs: a look-up that picks the wrong interval or
axis, or drops the change of variable, misses by far more than the tolerance.
"""
import gzip
import json

import numpy as np
import pytest
from scipy.interpolate import CubicSpline

from elasticdelay.fit.axes import AxisError, transform, weights
from elasticdelay.fit.model_file import ModelError, load_model, save_model
from elasticdelay.fit.vt_spline import FORM, FORM_PLAIN, LOG_TABLES, SplineModel, build_model
from elasticdelay.liberty.tables import TABLES

V0 = 0.5
V = [0.9, 0.95, 1.05, 1.2, 1.35, 1.5, 1.65, 1.8]
T = [-30.0, -17.5, 7.5, 45.0, 82.5, 120.0]
S = [0.01, 0.04, 0.15, 0.5, 1.5]
L = [0.0005, 0.003, 0.02, 0.1725]
I1 = [0.01, 0.02, 0.07, 0.3, 1.0, 1.5]          # written index: off the nodes but the ends
I2 = [0.0005, 0.001, 0.01, 0.05, 0.1725]


def u(v):
    return -1.0 / (np.asarray(v, float) - V0)


def splines(xs, seed, n=2):
    """n not-a-knot cubic splines through random values at xs: each interval differs."""
    rng = np.random.default_rng(seed)
    return [CubicSpline(xs, rng.uniform(0.5, 2.0, len(xs))) for _ in range(n)]


GV = splines(u(V), 1)
GT = splines(T, 2)
GS = splines(np.log(S), 3)
GL = splines(np.log(L), 4)


def truth(v, t, s, l, k=0):
    """A surface in the tensor space of the four splines, different per table k."""
    a = GV[0](u(v)) * GT[0](t) * GS[0](np.log(s)) * GL[0](np.log(l))
    b = GV[1](u(v)) * GT[1](t) * GS[1](np.log(s)) * GL[1](np.log(l))
    return float(a + (k + 1) * 0.3 * b)


def samples():
    out = {}
    for k, n in enumerate(TABLES):
        out[n] = np.array([[[[truth(v, t, s, l, k) for l in L] for s in S] for t in T] for v in V])
    caps = {"rise_capacitance": np.array([[0.002 * GV[0](u(v)) * GT[1](t) for t in T] for v in V]),
            "fall_capacitance": np.array([[0.0015 * GV[1](u(v)) * GT[0](t) for t in T] for v in V])}
    return out, caps


def model(**kw):
    y, c = samples()
    return build_model("INV_X1", "std", "A", "Y", "negative_unate", V, T, S, L, y, c,
                       index_1=I1, index_2=I2, v0=V0, **kw)


def plain_model():
    """The earlier form on the same sample: the (u, T) spline through the values."""
    from dataclasses import replace
    return replace(model(), log_positive=False)


#: the transition table of log_model() that holds values below zero (no transition
#: does; the form's guard takes such a table through its values)
SIGNED = "fall_transition"
#: what is taken off SIGNED's surface: node values fall below zero
SHIFT = 0.8


def log_truth(v, t, s, l, k):
    """Node value of table k on log_model(): a transition's is the exponential of a
    surface in the (u, T) tensor space; a delay's, and SIGNED's (shifted below zero),
    a surface in that space itself."""
    if TABLES[k] == SIGNED:
        return truth(v, t, s, l, k) - SHIFT
    if TABLES[k] in LOG_TABLES:
        return float(np.exp(truth(v, t, s, l, k)))
    return truth(v, t, s, l, k)


def log_model():
    y = {n: np.array([[[[log_truth(v, t, s, l, k) for l in L] for s in S] for t in T] for v in V])
         for k, n in enumerate(TABLES)}
    _y, c = samples()
    return build_model("INV_X1", "std", "A", "Y", "negative_unate", V, T, S, L, y, c,
                       index_1=I1, index_2=I2, v0=V0)


def written(node_values):
    """The written index's table from node values at (S, L): not-a-knot cubic splines in
    ln slew, then in ln load (scipy's CubicSpline, not the model's weights)."""
    along_s = CubicSpline(np.log(S), node_values, axis=0)(np.log(I1))
    return CubicSpline(np.log(L), along_s, axis=1)(np.log(I2))


def mid(levels, i, f=0.37):
    return levels[i] + f * (levels[i + 1] - levels[i])


# ------------------------------------------------------------------ one axis
@pytest.mark.parametrize("kind,levels", [("inv_overdrive", V), ("linear", T), ("log", S)])
def test_weights_follow_the_not_a_knot_spline_in_every_interval(kind, levels):
    xs = transform(kind, levels, V0)
    ref = CubicSpline(xs, np.random.default_rng(9).uniform(-1, 1, len(levels)))
    y = ref(xs)
    for i in range(len(levels) - 1):                 # every interval, the last one too
        x = mid(levels, i)
        got = weights(levels, x, kind, V0) @ y
        assert got == pytest.approx(float(ref(transform(kind, x, V0))), abs=1e-12)


def test_weights_reproduce_the_sample_and_refuse_outside_it():
    for i, v in enumerate(V):
        w = weights(V, v, "inv_overdrive", V0)
        assert w == pytest.approx(np.eye(len(V))[i], abs=1e-12)
    with pytest.raises(AxisError):
        weights(V, 1.81, "inv_overdrive", V0)
    with pytest.raises(AxisError):
        weights(T, -30.5, "linear")
    with pytest.raises(AxisError):
        transform("inv_overdrive", [0.4], V0)


def test_the_change_of_variable_matters():
    """A spline in Vdd and a spline in u differ between levels: the test surface
    would catch a dropped transform."""
    x = mid(V, 0)
    y = GV[0](u(V))
    assert abs(weights(V, x, "linear") @ y - weights(V, x, "inv_overdrive", V0) @ y) > 1e-3


# ------------------------------------------------------------------ the model
def test_model_reproduces_every_sample_value():
    m = model()
    y, c = samples()
    for a, v in enumerate(V):
        for b, t in enumerate(T):
            for n in TABLES:
                assert m.node_table(n, v, t) == pytest.approx(y[n][a, b], rel=1e-11)
            assert m.pin_cap("rise_capacitance", v, t) == pytest.approx(c["rise_capacitance"][a, b], rel=1e-11)


@pytest.mark.parametrize("iv", range(len(V) - 1))
def test_plain_form_off_sample_in_every_supply_interval(iv):
    m = plain_model()
    t = mid(T, 2)
    v = mid(V, iv, 0.61)
    for k, n in enumerate(TABLES):
        tab = m.table(n, v, t)
        want = np.array([[truth(v, t, s, l, k) for l in I2] for s in I1])
        assert tab == pytest.approx(want, rel=1e-9)


@pytest.mark.parametrize("it", range(len(T) - 1))
def test_plain_form_off_sample_in_every_temperature_interval(it):
    m = plain_model()
    v = mid(V, len(V) - 2)                           # the last supply interval
    t = mid(T, it, 0.29)
    for k, n in enumerate(TABLES):
        tab = m.table(n, v, t)
        want = np.array([[truth(v, t, s, l, k) for l in I2] for s in I1])
        assert tab == pytest.approx(want, rel=1e-9)
    cap = m.pin_cap("fall_capacitance", v, t)
    assert cap == pytest.approx(0.0015 * GV[1](u(v)) * GT[0](t), rel=1e-9)


@pytest.mark.parametrize("iv", range(len(V) - 1))
def test_off_sample_in_every_supply_interval_through_the_logarithm(iv):
    """The shipped form: the all-positive transition table is the exponential of the
    (u, T) spline through the logarithm of its values; the delay tables (all positive
    here too) and SIGNED (values below zero) the spline through the values; each then
    the (ln slew, ln load) spline through the nodes."""
    m = log_model()
    t = mid(T, 2)
    v = mid(V, iv, 0.61)
    assert np.min(m.values[SIGNED]) < 0
    for k, n in enumerate(TABLES):
        assert m.through_log(n) == (n in LOG_TABLES and n != SIGNED)
        nodes = np.array([[log_truth(v, t, s, l, k) for l in L] for s in S])
        assert m.node_table(n, v, t) == pytest.approx(nodes, rel=1e-9)
        assert m.table(n, v, t) == pytest.approx(written(nodes), rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("it", range(len(T) - 1))
def test_off_sample_in_every_temperature_interval_through_the_logarithm(it):
    m = log_model()
    v = mid(V, len(V) - 2)                           # the last supply interval
    t = mid(T, it, 0.29)
    for k, n in enumerate(TABLES):
        nodes = np.array([[log_truth(v, t, s, l, k) for l in L] for s in S])
        assert m.table(n, v, t) == pytest.approx(written(nodes), rel=1e-9, abs=1e-12)


def test_the_logarithm_and_the_values_differ_between_levels():
    """The test surfaces tell the two forms apart: between levels the spline through
    the logarithm and the spline through the values differ by far more than the
    tolerance on each transition table, and agree on the sample; the delay tables (all
    positive on this surface) go through their values in both forms."""
    assert set(LOG_TABLES) == {"rise_transition", "fall_transition"}
    m = model()
    p = plain_model()
    assert all(np.all(m.values[n] > 0) for n in TABLES)
    v, t = mid(V, 0, 0.61), mid(T, 0, 0.29)
    for n in TABLES:
        assert m.through_log(n) == (n in LOG_TABLES) and not p.through_log(n)
        a, b = m.node_table(n, v, t), p.node_table(n, v, t)
        if n in LOG_TABLES:
            assert np.max(np.abs(a / b - 1)) > 1e-4, n
        else:
            assert np.array_equal(a, b), n
        assert m.node_table(n, V[2], T[3]) == pytest.approx(p.node_table(n, V[2], T[3]), rel=1e-11)


def test_a_table_with_a_value_at_zero_takes_the_values():
    """A transition value at exactly zero (no logarithm) sends that table through its
    values; the other transition table keeps the logarithm."""
    y, c = samples()
    y["rise_transition"][0, 0, 0, 0] = 0.0
    m = build_model("INV_X1", "std", "A", "Y", "negative_unate", V, T, S, L, y, c,
                    index_1=I1, index_2=I2, v0=V0)
    assert not m.through_log("rise_transition") and m.through_log("fall_transition")
    v, t = mid(V, 0, 0.61), mid(T, 0, 0.29)
    w = np.einsum("v,t,vtsl->sl", weights(V, v, "inv_overdrive", V0), weights(T, t, "linear"),
                  y["rise_transition"])
    assert m.node_table("rise_transition", v, t) == pytest.approx(w, rel=1e-12, abs=1e-15)


def test_the_written_index_is_the_spline_through_the_nodes_in_both_axes():
    """Written entries off the nodes in slew and in load, in the last interval of each."""
    m = model()
    v, t = V[3], T[2]                                # on the sample: only the slew/load part
    for k, n in enumerate(TABLES):
        tab = m.table(n, v, t)
        for i, s in enumerate(I1):
            for j, l in enumerate(I2):
                assert tab[i, j] == pytest.approx(truth(v, t, s, l, k), rel=1e-9)
    assert I1[-2] > S[-2] and I2[-2] < L[-1] and I2[-2] > L[-2]   # last intervals are used


def test_corner_outside_the_sample_is_refused():
    m = model()
    with pytest.raises(ModelError, match="outside"):
        m.tables(1.85, 25.0)
    with pytest.raises(ModelError, match="outside"):
        m.tables(1.2, 121.0)


def test_written_index_beyond_the_nodes_is_refused():
    y, c = samples()
    with pytest.raises(ModelError, match="index"):
        build_model("INV_X1", "std", "A", "Y", "negative_unate", V, T, S, L, y, c,
                    index_1=[0.005, 0.1, 1.5], index_2=I2, v0=V0)


def test_non_finite_or_misshapen_samples_are_refused():
    y, c = samples()
    y["cell_fall"][2, 3, 1, 1] = np.nan
    with pytest.raises(ModelError, match="cell_fall"):
        build_model("INV_X1", "std", "A", "Y", "negative_unate", V, T, S, L, y, c, v0=V0)
    y, c = samples()
    y["rise_transition"] = y["rise_transition"][:, :, :2]
    with pytest.raises(ModelError, match="rise_transition"):
        build_model("INV_X1", "std", "A", "Y", "negative_unate", V, T, S, L, y, c, v0=V0)


# ------------------------------------------------------------------ the file
def test_a_file_of_the_earlier_form_is_read_as_that_form(tmp_path):
    """A model file written before the logarithm (FORM_PLAIN) reads back with the spline
    through the values, and writes back byte for byte; the shipped form writes FORM."""
    p = tmp_path / "plain.model.json.gz"
    save_model(plain_model(), p)
    assert _doc(p)["model"]["form"] == FORM_PLAIN
    back = load_model(p, SplineModel)
    assert back.log_positive is False
    q = tmp_path / "again.model.json.gz"
    save_model(back, q)
    assert p.read_bytes() == q.read_bytes()
    for n in TABLES:
        assert np.array_equal(back.table(n, 1.234, 56.7), plain_model().table(n, 1.234, 56.7))
    r = tmp_path / "log.model.json.gz"
    save_model(model(), r)
    assert _doc(r)["model"]["form"] == FORM
    assert load_model(r).log_positive is True


def test_file_round_trip_is_exact_and_byte_identical(tmp_path):
    m = model()
    p1, p2 = tmp_path / "a.model.json.gz", tmp_path / "b.model.json.gz"
    save_model(m, p1)
    save_model(load_model(p1, SplineModel), p2)
    assert p1.read_bytes() == p2.read_bytes()
    back = load_model(p1)
    assert isinstance(back, SplineModel)
    for n in TABLES:
        assert np.array_equal(back.table(n, 1.234, 56.7), m.table(n, 1.234, 56.7))
    assert not list(tmp_path.glob("*.part*"))


def _doc(p):
    return json.loads(gzip.decompress(p.read_bytes()))


def _write(p, doc):
    p.write_bytes(gzip.compress(json.dumps(doc).encode()))


@pytest.mark.parametrize("change", ["times 1000", "negated", "one value"])
def test_a_changed_file_fails_its_digest(tmp_path, change):
    p = tmp_path / "m.model.json.gz"
    save_model(model(), p)
    doc = _doc(p)
    vals = np.asarray(doc["model"]["values"]["cell_rise"])
    if change == "times 1000":
        vals = vals * 1000
    elif change == "negated":
        vals = -vals
    else:
        vals[0, 0, 0, 0] *= 1.0001
    doc["model"]["values"]["cell_rise"] = vals.tolist()
    _write(p, doc)
    with pytest.raises(ModelError, match="digest"):
        load_model(p)


def test_missing_garbled_or_cut_files_fail(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        load_model(tmp_path / "none.model.json.gz")
    p = tmp_path / "m.model.json.gz"
    save_model(model(), p)
    cut = tmp_path / "cut.model.json.gz"
    cut.write_bytes(p.read_bytes()[:200])
    with pytest.raises(ModelError):
        load_model(cut)
    plain = tmp_path / "plain.model.json"
    plain.write_text("not json")
    with pytest.raises(ModelError):
        load_model(plain)
    # a digest that matches a body that is not a model
    from elasticdelay.fit.model_file import model_bytes
    odd = tmp_path / "odd.model.json"
    odd.write_bytes(model_bytes({"form": "nokit-form"}))
    with pytest.raises(ModelError, match="form"):
        load_model(odd)
    # a consistent file lacking a table
    body = model().body()
    del body["values"]["cell_fall"]
    lack = tmp_path / "lack.model.json"
    lack.write_bytes(model_bytes(body))
    with pytest.raises(ModelError, match="cell_fall"):
        load_model(lack)


def test_the_forms_do_not_import_the_model_file_back():
    """fit.model_file dispatches to each form's module by the name in the file
    (model_file.FORMS); no form module imports model_file (its imports read from its
    source), so there is no circle; each form is importable first, alone, in a fresh
    interpreter."""
    import ast
    import subprocess
    import sys

    from elasticdelay.fit import eq2, model_file, vt_local_quadratic, vt_quadratic, vt_spline
    for mod in (vt_spline, vt_quadratic, eq2, vt_local_quadratic):
        tree = ast.parse(open(mod.__file__).read())
        names = [("." * n.level) + (n.module or "") for n in ast.walk(tree)
                 if isinstance(n, ast.ImportFrom)]
        names += [a.name for n in ast.walk(tree) if isinstance(n, ast.Import) for a in n.names]
        assert not [x for x in names if "model_file" in x], (mod.__name__, names)
    assert model_file.FORMS == {vt_spline.FORM: vt_spline.SplineModel,
                                vt_spline.FORM_PLAIN: vt_spline.SplineModel,
                                vt_quadratic.FORM: vt_quadratic.VTModel, eq2.FORM: eq2.Eq2Model,
                                vt_local_quadratic.FORM: vt_local_quadratic.LocalQuadModel}
    for mod in ("elasticdelay.fit.vt_spline", "elasticdelay.fit.vt_quadratic", "elasticdelay.fit.eq2",
                "elasticdelay.fit.vt_local_quadratic",
                "elasticdelay.fit.model_file"):
        r = subprocess.run([sys.executable, "-c", f"import {mod}; print('ok')"],
                           capture_output=True, text=True)
        assert r.returncode == 0 and r.stdout.strip() == "ok", (mod, r.stderr)


def test_a_model_file_of_another_form_than_asked_is_refused(tmp_path):
    p = tmp_path / "m.model.json.gz"
    save_model(model(), p)
    from elasticdelay.fit.vt_quadratic import VTModel
    with pytest.raises(ModelError, match="holds a SplineModel, not a VTModel"):
        load_model(p, VTModel)
    with pytest.raises(ModelError, match="not a model form"):
        save_model(object(), tmp_path / "x.model.json")
    assert not (tmp_path / "x.model.json").exists()
