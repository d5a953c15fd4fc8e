"""The shipped sample and the written index (config), as docs/model.md chose them."""
import numpy as np

from elasticdelay import config
from elasticdelay.main_job import points_per_arc

#: points per arc before the sparse sample (15 supplies x 9 temperatures x 13 x 13)
BEFORE = 15 * 9 * 13 * 13


class _M:
    v_levels, t_levels = config.FIT_VDD, config.FIT_TEMP
    slews, loads = config.SIM_SLEWS, config.SIM_LOADS


def test_points_per_arc_is_at_most_a_fifth_of_before():
    ppa = points_per_arc(_M)
    nvt = len(config.FIT_VDD) * len(config.FIT_TEMP)
    assert ppa["arc"] == nvt * len(config.SIM_SLEWS) * len(config.SIM_LOADS)
    assert ppa["total"] == ppa["arc"] + 2 * nvt
    assert ppa["total"] <= BEFORE / 5


def test_seven_supplies_from_nominal_to_half():
    assert len(config.FIT_VDD) == 7
    assert config.FIT_VDD[0] == config.V_RANGE[0] and config.FIT_VDD[-1] == config.V_RANGE[1]
    assert list(config.FIT_VDD) == sorted(set(config.FIT_VDD))
    assert list(config.FIT_TEMP) == sorted(set(config.FIT_TEMP))


def test_simulated_nodes_span_the_written_index():
    for nodes, index in ((config.SIM_SLEWS, config.SLEW_INDEX), (config.SIM_LOADS, config.LOAD_INDEX)):
        assert nodes[0] == index[0] and nodes[-1] == index[-1]
        assert np.all(np.diff(nodes) > 0) and np.all(np.diff(index) > 0)
        assert len(index) > len(nodes)


def test_reference_points_are_off_the_grid_and_reach_the_last_interval():
    s_idx, l_idx = np.array(config.SLEW_INDEX), np.array(config.LOAD_INDEX)
    for s, l in config.REFERENCE_SLEW_LOAD:
        assert np.min(np.abs(s / s_idx - 1)) > 0.01, s
        assert np.min(np.abs(l / l_idx - 1)) > 0.01, l
    s, l = config.REFERENCE_SLEW_LOAD[-1]
    assert s_idx[-2] < s < s_idx[-1] and l_idx[-2] < l < l_idx[-1]


def test_each_flavours_sample_is_its_familys_with_its_own_supplies_added():
    """std and lvt take the 1.8 V family's seven supplies and the paper's seven
    temperatures; hvt adds 0.925 and 1.0 V and -17.5 C (its pull-up near
    threshold: config.FLAVOUR_EXTRA_VDD, FLAVOUR_EXTRA_TEMP); the g5v0d10v5 inverter its
    own supplies.  Each flavour's supplies span its family's range, increase strictly and
    number seven at least; each flavour's temperatures hold the paper's seven and span
    -30..120 C."""
    assert config.PAPER_TEMPS == (-30.0, -5.0, 20.0, 45.0, 70.0, 95.0, 120.0)
    for f in ("std", "lvt"):
        assert config.family_of(f).fit_vdd == config.FIT_VDD
        assert config.family_of(f).fit_temp == config.PAPER_TEMPS
    assert config.family_of("hvt").fit_vdd == (0.90, 0.925, 0.95, 1.0, 1.05, 1.175, 1.40,
                                               1.60, 1.80)
    assert config.family_of("hvt").fit_temp == (-30.0, -17.5, -5.0, 20.0, 45.0, 70.0, 95.0, 120.0)
    assert set(config.FIT_VDD) < set(config.family_of("hvt").fit_vdd)
    for f in config.LIBRARY_FLAVOURS:
        fam = config.family_of(f)
        assert set(config.PAPER_TEMPS) <= set(fam.fit_temp)
        t = list(fam.fit_temp)
        assert t == sorted(set(t)) and (t[0], t[-1]) == (-30.0, 120.0)
        v = list(fam.fit_vdd)
        assert len(v) >= 7 and v == sorted(set(v))
        assert (v[0], v[-1]) == tuple(fam.v_range)
        # the family of every flavour is resolved once: the same object each time
        assert config.family_of(f) is fam
    assert config.family_of("hvt").name == config.family_of("std").name == "1v8"


def test_the_unseen_draw_of_each_flavour_keeps_off_its_own_levels():
    from elasticdelay.unseen import draw_unseen
    for f in config.LIBRARY_FLAVOURS:
        fam = config.family_of(f)
        pts = draw_unseen(v_levels=fam.fit_vdd, t_levels=fam.fit_temp, slews=fam.slew_index,
                          loads=fam.load_index, v_range=fam.v_range, t_range=fam.t_range,
                          sim_slews=fam.sim_slews, sim_loads=fam.sim_loads)
        for p in pts:
            assert all(abs(p.vdd / v - 1) > 0.01 for v in fam.fit_vdd), (f, p)
            assert all(abs(p.temp - t) > 1.0 for t in fam.fit_temp), (f, p)
