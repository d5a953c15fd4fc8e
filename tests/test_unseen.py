"""Unseen points: drawn with a fixed seed, off the sample and the grid; judged worst."""
import pytest

from elasticdelay import config
from elasticdelay.decks import Point
from elasticdelay.gates import reported_worst
from elasticdelay.unseen import draw_unseen, judge_unseen


def test_draw_is_fixed_by_its_seed_and_off_the_sample():
    a = draw_unseen()
    assert a == draw_unseen()
    assert len(a) == config.N_UNSEEN >= 20
    for p in a:
        assert config.V_RANGE[0] <= p.vdd <= config.V_RANGE[1]
        assert config.T_RANGE[0] <= p.temp <= config.T_RANGE[1]
        assert config.SLEW_INDEX[0] <= p.slew <= config.SLEW_INDEX[-1]
        assert config.LOAD_INDEX[0] <= p.load <= config.LOAD_INDEX[-1]
        assert all(abs(p.vdd - v) > 0.005 for v in config.FIT_VDD)
        assert all(abs(p.temp - t) >= 1.0 for t in config.FIT_TEMP)
        assert all(abs(p.slew / s - 1) > 0.02 for s in config.SLEW_INDEX)
        assert all(abs(p.load / l - 1) > 0.02 for l in config.LOAD_INDEX)
    assert draw_unseen(seed=1) != a


def test_draw_that_cannot_fill_fails():
    with pytest.raises(ValueError):
        draw_unseen(n=5, max_draws=3, v_levels=[x / 1000 for x in range(900, 1801)])


PTS = [Point(1.0, 0.0, 0.1, 0.01), Point(1.5, 80.0, 0.5, 0.05), Point(1.7, -20.0, 0.02, 0.002)]
SIM = [{"cell_rise": 0.3, "cell_fall": 0.2, "rise_transition": 0.35, "fall_transition": 0.25},
       {"cell_rise": 0.5, "cell_fall": 0.4, "rise_transition": 0.6, "fall_transition": 0.45},
       {"cell_rise": 0.03, "cell_fall": 0.02, "rise_transition": 0.025, "fall_transition": 0.015}]


def _model(scale_at=None, table="cell_fall", factor=1.0, add=0.0):
    out = []
    for k, s in enumerate(SIM):
        d = dict(s)
        if k == scale_at:
            d[table] = d[table] * factor + add
        out.append(d)
    return out


def test_all_equal_passes_and_empty_fails():
    assert judge_unseen("x", PTS, _model(), SIM).passed
    assert not judge_unseen("x", [], [], []).passed


@pytest.mark.parametrize("k", [0, 1])
@pytest.mark.parametrize("factor", [1 + config.UNSEEN_REL * 1.002, 1 - config.UNSEEN_REL * 1.002])
def test_one_point_just_past_the_relative_limit_fails(k, factor):
    v = judge_unseen("x", PTS, _model(k, "rise_transition", factor), SIM)
    assert not v.passed and len(v.failures()) == 1
    assert "rise_transition" in v.failures()[0].name


@pytest.mark.parametrize("add", [config.UNSEEN_ABS_NS * 1.002, -config.UNSEEN_ABS_NS * 1.002])
def test_one_point_just_past_the_absolute_limit_fails(add):
    v = judge_unseen("x", PTS, _model(2, "fall_transition", add=add), SIM)
    assert not v.passed and len(v.failures()) == 1


@pytest.mark.parametrize("add", [config.UNSEEN_ABS_NS * 0.998, -config.UNSEEN_ABS_NS * 0.998])
def test_just_inside_the_absolute_limit_passes(add):
    assert judge_unseen("x", PTS, _model(2, "fall_transition", add=add), SIM).passed


def test_a_missing_value_fails():
    m = _model()
    del m[1]["cell_rise"]
    assert not judge_unseen("x", PTS, m, SIM).passed
    assert not judge_unseen("x", PTS[:2], _model(), SIM).passed


def _unequal():
    """Point 0's cell_rise (0.3 ns) off by 4%: 0.8 of its 5% limit.  Point 2's
    fall_transition (0.015 ns) off by 1.5 ps, 10% of it: the 2 ps floor rules there, so
    that is 0.75 of its limit.  The larger raw error is not the worse one."""
    m = _model(0, "cell_rise", 1.04)
    m[2]["fall_transition"] += 0.0015
    return m


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_reported_worst_is_by_error_over_limit_in_both_orders(order):
    m = _unequal()
    v = judge_unseen("x", [PTS[k] for k in order], [m[k] for k in order], [SIM[k] for k in order])
    assert v.passed
    w = reported_worst(v)
    assert w.name == f"x cell_rise at {PTS[0].label()}"
    assert w.error == pytest.approx(0.04)
    assert w.limit == pytest.approx(config.UNSEEN_REL)
    assert w.ratio == pytest.approx(0.8)
    assert f"worst {w.name}:" in v.summary
    # the raw largest error is point 2's, at 0.75 of its own limit
    raw = max(v.items, key=lambda i: i.error)
    assert raw.name == f"x fall_transition at {PTS[2].label()}"
    assert raw.error == pytest.approx(0.1) and raw.error / raw.limit == pytest.approx(0.75)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_reported_worst_is_a_missing_value(order):
    m = _unequal()
    del m[1]["cell_rise"]
    v = judge_unseen("x", [PTS[k] for k in order], [m[k] for k in order], [SIM[k] for k in order])
    assert not v.passed
    w = reported_worst(v)
    assert w.name == f"x cell_rise at {PTS[1].label()}" and w.error == float("inf")


# ------------------------------------------------------------------ every arc-state
def _arc_verdicts(bad_cell=None, table="cell_fall", point=1, factor=1.0, add=0.0, order=1):
    """Three cells' arc-states judged at PTS; one value of one arc-state of `bad_cell`
    moved by `factor` / `add`."""
    from elasticdelay.unseen import judge_unseen
    arcs = [("INV_X1", "INV_X1/std A->Y"), ("NAND2_X1", "NAND2_X1/std A->Y [B=1]"),
            ("NAND2_X1", "NAND2_X1/std B->Y [A=1]"), ("AOI21_X1", "AOI21_X1/std B1->Y [A1=0 A2=1]")]
    out = {}
    for cell, label in arcs[::order]:
        model = [dict(s) for s in SIM]
        if cell == bad_cell and label.endswith("[A=1]") or (cell == bad_cell and "NAND2" not in cell):
            model[point][table] = model[point][table] * factor + add
        out[label] = (cell, judge_unseen(label, PTS, model, SIM))
    return out


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("bad_cell", ["INV_X1", "NAND2_X1", "AOI21_X1"])
@pytest.mark.parametrize("how", [
    dict(point=1, factor=1.0501),          # relative term, model above
    dict(point=1, factor=0.9499),          # relative term, model below
    dict(point=2, add=0.00201),            # absolute term (2 ps floor), above
    dict(point=2, add=-0.00201),           # absolute term, below
])
def test_one_cell_just_past_the_bound_fails_the_gate_and_is_left_out(bad_cell, how, order):
    from elasticdelay.unseen import judge_unseen_cells
    v, left = judge_unseen_cells(_arc_verdicts(bad_cell, order=order, **how))
    assert not v.passed
    assert set(left) == {bad_cell}
    assert bad_cell in left[bad_cell] or "cell_fall" in left[bad_cell]
    assert all(bad_cell in i.name for i in v.failures())


@pytest.mark.parametrize("how", [
    dict(point=1, factor=1.0499), dict(point=1, factor=0.9501),
    dict(point=2, add=0.00199), dict(point=2, add=-0.00199),
])
def test_every_cell_just_inside_the_bound_passes(how):
    from elasticdelay.unseen import judge_unseen_cells
    v, left = judge_unseen_cells(_arc_verdicts("NAND2_X1", **how))
    assert v.passed and left == {}
    assert len(v.items) == 4 * 4 * len(PTS)


def test_an_arc_state_with_nothing_judged_fails_and_leaves_its_cell_out():
    from elasticdelay.unseen import judge_unseen, judge_unseen_cells
    vs = _arc_verdicts()
    vs["NOR2_X1/std A->Y [B=0]"] = ("NOR2_X1", judge_unseen("NOR2_X1/std A->Y [B=0]", PTS, SIM[:2], SIM))
    v, left = judge_unseen_cells(vs)
    assert not v.passed and set(left) == {"NOR2_X1"}
    v, left = judge_unseen_cells({})
    assert not v.passed
