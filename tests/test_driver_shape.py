"""The driver-shape code without ngspice: DriverShape.waveform, .lead and .span on a
made-up shape, and the driver bench's crossing interpolation (runner.reading) on
made-up crossing times.  Every expected figure below is written out as a literal,
derived from the made-up numbers in closed form (the working is in the comments), not
computed by the code under test; rise and fall differ everywhere,
so a swapped edge or a swapped threshold gives other numbers."""
import math
import re
from types import SimpleNamespace

import pytest

from elasticdelay import config
from elasticdelay.cells import INV_X1
from elasticdelay.decks import DRIVER_LEVELS, Bench, DriverShape, Knobs, Point
from elasticdelay.liberty.header import KitHeader
from elasticdelay.runner import SimulationError, driver_edge, judge_point

# ---------------------------------------------------------------- DriverShape
# levels 0.05, 0.3, 0.7, 0.9 of the swing (not symmetric about 0.5); the slew
# thresholds (tau 0 and 1) at 0.3/0.7
SHAPE = DriverShape(levels=(0.05, 0.3, 0.7, 0.9),
                    rise=(-0.2, 0.0, 1.0, 1.4),
                    fall=(-0.5, 0.0, 1.0, 1.2))
# tails extended linearly to the rails:
#   rise: start -0.2 - 0.2 * 0.05 / 0.25 = -0.24; end 1.4 + 0.4 * 0.1 / 0.2 = 1.6
#   fall: start -0.5 - 0.5 * 0.05 / 0.25 = -0.6 ; end 1.2 + 0.2 * 0.1 / 0.2 = 1.3


def test_lead_is_the_time_from_the_start_to_the_lower_threshold():
    assert SHAPE.lead("rise") == pytest.approx(0.24, abs=1e-12)
    assert SHAPE.lead("fall") == pytest.approx(0.6, abs=1e-12)


def test_span_is_rail_to_rail():
    assert SHAPE.span("rise") == pytest.approx(1.84, abs=1e-12)   # 1.6 + 0.24
    assert SHAPE.span("fall") == pytest.approx(1.9, abs=1e-12)    # 1.3 + 0.6


def _check(points, expected):
    assert len(points) == len(expected)
    for (t, v), (te, ve) in zip(points, expected):
        assert t == pytest.approx(te, abs=1e-12) and v == pytest.approx(ve, abs=1e-12)


def test_waveform_of_a_rising_edge():
    # t = 1.0 + 2.0 * x ; v = 0 + 1.2 * y
    w = SHAPE.waveform("rise", t_lo=1.0, slew_time=2.0, v_from=0.0, v_to=1.2)
    _check(w, [(0.52, 0.0), (0.6, 0.06), (1.0, 0.36), (3.0, 0.84), (3.8, 1.08), (4.2, 1.2)])


def test_waveform_of_a_falling_edge_from_high_to_low():
    # t = 2.0 + 0.5 * x ; v = 1.8 - 1.8 * y
    w = SHAPE.waveform("fall", t_lo=2.0, slew_time=0.5, v_from=1.8, v_to=0.0)
    _check(w, [(1.7, 1.8), (1.75, 1.71), (2.0, 1.26), (2.5, 0.54), (2.6, 0.18), (2.65, 0.0)])
    # time rises, voltage falls, and the slew thresholds sit at t_lo and t_lo + slew_time
    assert all(b[0] > a[0] and b[1] < a[1] for a, b in zip(w, w[1:]))


def test_waveform_starts_at_minus_lead_and_lasts_span():
    for edge in ("rise", "fall"):
        w = SHAPE.waveform(edge, t_lo=0.0, slew_time=1.0, v_from=0.0, v_to=1.0)
        assert w[0][0] == pytest.approx(-SHAPE.lead(edge), abs=1e-12)
        assert w[-1][0] - w[0][0] == pytest.approx(SHAPE.span(edge), abs=1e-12)


# ------------------------------------------------- crossing interpolation
LV = DRIVER_LEVELS
# made-up crossing times (s): a rising edge t = (l + l^2) * 1e-10, a falling edge
# t = (2 l + l^3) * 1e-9 (l: the fraction of the swing)
RISE_TS = [(l + l * l) * 1e-10 for l in LV]
FALL_TS = [(2 * l + l ** 3) * 1e-9 for l in LV]

# rise thresholds 26 / 80 % of the supply: 0.26 lies between the levels 0.25 and 0.275
#   t(0.25) = 0.3125, t(0.275) = 0.350625 -> t_lo = 0.3125 + 0.4 * 0.038125 = 0.32775
#   t(0.8) = 0.8 + 0.64 = 1.44 -> slew time 1.44 - 0.32775 = 1.11225 (x 1e-10 s)
RISE_T_LO, RISE_ST = 0.32775e-10, 1.11225e-10
# fall thresholds 11 / 71 % of the supply: as fractions of the swing 0.29 and 0.89
#   0.29 lies between 0.275 and 0.3: t(0.275) = 0.55 + 0.020796875 = 0.570796875,
#   t(0.3) = 0.6 + 0.027 = 0.627 -> t_lo = 0.570796875 + 0.6 * 0.056203125 = 0.60451875
#   0.89 lies between 0.875 and 0.9: t(0.875) = 1.75 + 0.669921875 = 2.419921875,
#   t(0.9) = 1.8 + 0.729 = 2.529 -> t_hi = 2.419921875 + 0.6 * 0.109078125 = 2.48536875
#   -> slew time 2.48536875 - 0.60451875 = 1.88085 (x 1e-9 s)
FALL_T_LO, FALL_ST = 0.60451875e-9, 1.88085e-9
#: the thresholds above, as KitHeader percentages (rise lower, upper; fall lower, upper)
RISE_PCT, FALL_PCT = (26.0, 80.0), (11.0, 71.0)


def test_rising_edge_crossings_between_sampled_levels():
    tau, t_lo, st = driver_edge(RISE_TS, "rise", (0.26, 0.80))
    assert t_lo == pytest.approx(RISE_T_LO, rel=1e-12)
    assert st == pytest.approx(RISE_ST, rel=1e-12)
    k = {l: i for i, l in enumerate(LV)}
    assert tau[k[0.8]] == pytest.approx(1.0, rel=1e-12)
    assert tau[k[0.5]] == pytest.approx((0.75 - 0.32775) / 1.11225, rel=1e-12)
    assert tau[k[0.2]] == pytest.approx((0.24 - 0.32775) / 1.11225, rel=1e-12)


def test_falling_edge_thresholds_are_turned_into_fractions_of_the_swing():
    tau, t_lo, st = driver_edge(FALL_TS, "fall", (0.11, 0.71))
    assert t_lo == pytest.approx(FALL_T_LO, rel=1e-12)
    assert st == pytest.approx(FALL_ST, rel=1e-12)
    k = {l: i for i, l in enumerate(LV)}
    assert tau[k[0.3]] == pytest.approx((0.627 - 0.60451875) / 1.88085, rel=1e-12)
    assert tau[k[0.5]] == pytest.approx((1.125 - 0.60451875) / 1.88085, rel=1e-12)
    # read as a rising edge (no turning) the same times give other figures
    _tau, t_lo_r, st_r = driver_edge(FALL_TS, "rise", (0.11, 0.71))
    assert t_lo_r != pytest.approx(FALL_T_LO, rel=1e-3)
    assert st_r != pytest.approx(FALL_ST, rel=1e-3)


@pytest.mark.parametrize("bad", [3, 9, 16])
def test_non_monotonic_edge_raises(bad):
    ts = list(RISE_TS)
    ts[bad] = ts[bad - 1]                      # a flat step is not a crossing order
    with pytest.raises(SimulationError, match="not monotonic"):
        driver_edge(ts, "rise", (0.2, 0.8), where="INV_X1/std driver A->Y at here")
    ts[bad] = ts[bad - 1] - 1e-13              # nor is a step back
    with pytest.raises(SimulationError, match="INV_X1/std driver A->Y at here: the fall edge"):
        driver_edge(ts, "fall", (0.2, 0.8), where="INV_X1/std driver A->Y at here")


# -------------------------------------------- the whole driver reading of a point
HEADER = KitHeader(
    source="tests/test_driver_shape.py (made up)",
    input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0,
    output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0,
    slew_lower_threshold_pct_rise=26.0, slew_upper_threshold_pct_rise=80.0,
    slew_lower_threshold_pct_fall=11.0, slew_upper_threshold_pct_fall=71.0,
    slew_derate_from_library=0.5, time_unit_s=1e-9, cap_unit_f=1e-12, voltage_unit_v=1.0,
    nom_voltage=1.8, nom_temperature=25.0)
BENCH = Bench(kind="driver", cell=INV_X1, arc=INV_X1.arcs[0], flavour="std", header=HEADER,
              model_lib="(none)", process="tt", netlist_file="(none)")
VDD, TSTOP = 1.2, 1e-8


#: the count limit the fake points ran under, and the count of time points they took
LIMIT, NPTS = 50000, 10400


def _block(first_ts, second_ts, first_end, second_end, counts=(40, 40)):
    vals = {"tend": TSTOP, "npts": NPTS, "v_settle_first": first_end,
            "v_settle_second": second_end, "n_a": counts[0], "n_b": counts[1]}
    vals.update({f"a_{k}": t for k, t in enumerate(first_ts)})
    vals.update({f"b_{k}": t for k, t in enumerate(second_ts)})
    return {"values": vals, "errors": [], "complete": True}


def _job(in1, in2, tmax=1e-13, knobs=Knobs(), tries=0):
    meta = dict(tmax=tmax, tstop=TSTOP, vdd=VDD, in1=in1, in2=in2, out1=in2, out2=in1,
                count_limit=LIMIT)
    return SimpleNamespace(point=Point(VDD, 25.0, 0.03, 0.004), knobs=knobs, tries=tries, meta=meta)


def test_driver_reading_rise_first():
    verdict, out = judge_point(BENCH, _job("rise", "fall"), _block(RISE_TS, FALL_TS, VDD, 0.0))
    assert verdict == "ok"
    assert out["rise"] == pytest.approx([(t - RISE_T_LO) / RISE_ST for t in RISE_TS], rel=1e-12)
    assert out["fall"] == pytest.approx([(t - FALL_T_LO) / FALL_ST for t in FALL_TS], rel=1e-12)
    # table transition: slew time / derate, in the library's time unit (ns)
    assert out["rise_slew"] == pytest.approx(0.111225 / 0.5, rel=1e-12)
    assert out["fall_slew"] == pytest.approx(1.88085 / 0.5, rel=1e-12)


def test_driver_reading_fall_first_reads_the_first_edge_as_the_fall():
    # the first edge (a_k) is now the falling one: the same figures under their edge
    verdict, out = judge_point(BENCH, _job("fall", "rise"), _block(FALL_TS, RISE_TS, 0.0, VDD))
    assert verdict == "ok"
    assert out["fall"] == pytest.approx([(t - FALL_T_LO) / FALL_ST for t in FALL_TS], rel=1e-12)
    assert out["rise"] == pytest.approx([(t - RISE_T_LO) / RISE_ST for t in RISE_TS], rel=1e-12)
    assert out["fall_slew"] == pytest.approx(1.88085 / 0.5, rel=1e-12)


@pytest.mark.parametrize("counts", [(19, 40), (40, 19)])
def test_driver_reading_asks_for_a_finer_step_then_raises(counts):
    """An edge (either one) holding fewer than config.MIN_POINTS_PER_EDGE time points
    between its slew thresholds is a step too coarse: the step scale doubles, a count
    of times, then the point fails; at the limit the point is read."""
    assert config.MIN_POINTS_PER_EDGE == 20
    block = _block(RISE_TS, FALL_TS, VDD, 0.0, counts)
    verdict, knobs = judge_point(BENCH, _job("rise", "fall", knobs=Knobs(1.5, 2.0)), block)
    assert verdict == "retry"
    assert knobs == Knobs(step_scale=pytest.approx(3.0), window_scale=2.0)
    # a largest step coarser than the faster edge (rise, 1.11225e-10 s) over twice the
    # wanted count (1.11225e-10 / 40 = 2.7806e-12 s): the new one is that, 1e-11 s / 3.5964
    verdict, knobs = judge_point(BENCH, _job("rise", "fall", tmax=1e-11), block)
    assert knobs == Knobs(step_scale=pytest.approx(1e-11 / (1.11225e-10 / 40), rel=1e-9),
                          window_scale=1.0)
    with pytest.raises(SimulationError, match="still holds 19 time points"):
        judge_point(BENCH, _job("rise", "fall", tries=config.POINT_RETRIES), block)
    at = _block(RISE_TS, FALL_TS, VDD, 0.0, tuple(20 if c == 19 else c for c in counts))
    assert judge_point(BENCH, _job("rise", "fall"), at)[0] == "ok"
    missing = _block(RISE_TS, FALL_TS, VDD, 0.0)
    del missing["values"]["n_b" if counts[1] == 19 else "n_a"]
    with pytest.raises(SimulationError, match="no count of time points inside the output edges"):
        judge_point(BENCH, _job("rise", "fall"), missing)


def test_driver_reading_unsettled_output_widens_the_window():
    verdict, knobs = judge_point(BENCH, _job("rise", "fall"), _block(RISE_TS, FALL_TS, 0.9 * VDD, 0.0))
    assert verdict == "retry" and knobs == Knobs(1.0, 2.0)


def test_driver_reading_missing_level_raises_naming_the_point():
    block = _block(RISE_TS, FALL_TS, VDD, 0.0)
    del block["values"]["b_4"]
    with pytest.raises(SimulationError, match=r"INV_X1/std driver A->Y at V=1.2 .*b_4"):
        judge_point(BENCH, _job("rise", "fall"), block)


def test_driver_reading_non_monotonic_edge_raises():
    ts = list(FALL_TS)
    ts[5], ts[6] = ts[6], ts[5]
    with pytest.raises(SimulationError, match="the fall edge is not monotonic"):
        judge_point(BENCH, _job("rise", "fall"), _block(RISE_TS, ts, VDD, 0.0))


def test_a_failed_meas_with_the_edge_unfinished_widens_the_window_then_raises():
    """A level .meas that failed because the edge had not ended in its window (the
    output unsettled at the window's end: an hvt edge at 0.9 V, -30 C ran past the
    first window) doubles the window, a count of times; the same error with the output
    settled is the point's failure at once."""
    block = _block(RISE_TS, FALL_TS, VDD, 0.3)          # second edge unfinished
    block["errors"] = ["meas tran a_12 when v(out)=7.65e-01 rise=last ... failed!"]
    verdict, knobs = judge_point(BENCH, _job("rise", "fall"), block)
    assert verdict == "retry" and knobs == Knobs(step_scale=1.0, window_scale=2.0)
    with pytest.raises(SimulationError, match="not settled after"):
        judge_point(BENCH, _job("rise", "fall", tries=config.POINT_RETRIES), block)
    settled = _block(RISE_TS, FALL_TS, VDD, 0.0)
    settled["errors"] = ["meas tran a_3 ... failed!"]
    with pytest.raises(SimulationError, match="ngspice reported"):
        judge_point(BENCH, _job("rise", "fall"), settled)


def test_the_5v_family_writes_its_input_vertices_on_its_grid_and_std_as_computed():
    """config.Family.pwl_time_grid: the g5v0d10v5 benches' PWL vertices lie on the
    10 fs grid; a std bench's are written as computed (its decks, and so its cache
    keys, unchanged)."""
    from elasticdelay.cells import INV_X1_5V0
    from elasticdelay.decks import point_values
    # a linear edge: tau = (level - 0.2) / 0.6 at every sampled level
    taus = tuple((x - 0.2) / 0.6 for x in DRIVER_LEVELS)
    shape = DriverShape(DRIVER_LEVELS, taus, taus)

    def vertices(cell, flavour):
        b = Bench(kind="comb_arc", cell=cell, arc=cell.arcs[0], flavour=flavour, header=HEADER,
                  model_lib="(none)", process="tt", netlist_file="(none)", driver=shape)
        vals = point_values(b, Point(3.15, 7.5, 0.468006, 0.00561086), 0)
        return [float(x) for x in vals["pwl"].split()[0::2]]

    grid = config.family_of("g5v0d10v5").pwl_time_grid
    assert grid == 1e-14 and config.family_of("std").pwl_time_grid == 0.0
    g5 = vertices(INV_X1_5V0, "g5v0d10v5")
    assert all(abs(t / grid - round(t / grid)) < 1e-3 for t in g5)
    assert all(b > a for a, b in zip(g5, g5[1:]))
    std = vertices(INV_X1, "std")
    assert any(abs(t / grid - round(t / grid)) > 1e-2 for t in std)


def test_a_failed_point_names_cell_flavour_arc_state_and_point():
    from elasticdelay.cells import NAND2_X1
    b = Bench(kind="comb_arc", cell=NAND2_X1, arc=NAND2_X1.arcs[1], flavour="hvt",
              header=HEADER, model_lib="(none)", process="tt", netlist_file="(none)")
    with pytest.raises(SimulationError) as e:
        judge_point(b, _job("rise", "fall"), {"values": {}, "errors": [], "complete": False})
    msg = str(e.value)
    for part in ("NAND2_X1", "hvt", "B->Y", "[A=1]", "V=1.2", "T=25", "slew=0.03", "load=0.004"):
        assert part in msg, (part, msg)


# ---------------------------------------------------- the count limit of a point
def test_a_point_that_reached_the_count_limit_is_a_named_failed_point():
    """A point whose transient took as many time points as its count limit (ngspice's
    `stop after` halted it: the transient stops short, and the .meas after it fail)
    fails, naming cell, flavour, arc, state and point and the limit; never a retry or
    a value.  Just below the limit, the same block reads as before."""
    from elasticdelay.cells import NAND2_X1
    b = Bench(kind="driver", cell=NAND2_X1, arc=NAND2_X1.arcs[1], flavour="hvt",
              header=HEADER, model_lib="(none)", process="tt", netlist_file="(none)")
    block = _block(RISE_TS, FALL_TS, VDD, 0.0)
    block["values"]["npts"] = LIMIT
    block["values"]["tend"] = 0.3 * TSTOP
    block["errors"] = ["Error: measure  b_3  trig(TARG) : out of interval"]
    with pytest.raises(SimulationError, match="reached the count limit of 50000 time points") as e:
        judge_point(b, _job("rise", "fall"), block)
    for part in ("NAND2_X1", "hvt", "B->Y", "[A=1]", "V=1.2", "T=25", "slew=0.03", "load=0.004"):
        assert part in str(e.value), (part, str(e.value))
    # the same point one time point under the limit, every value there: read as usual
    ok = _block(RISE_TS, FALL_TS, VDD, 0.0)
    ok["values"]["npts"] = LIMIT - 1
    assert judge_point(BENCH, _job("rise", "fall"), ok)[0] == "ok"


@pytest.mark.parametrize("what", ["npts", "count_limit"])
def test_a_point_without_its_count_or_limit_fails(what):
    """A block with no count of time points, or a deck rendered with no count limit,
    is never read as a pass."""
    block = _block(RISE_TS, FALL_TS, VDD, 0.0)
    job = _job("rise", "fall")
    if what == "npts":
        del block["values"]["npts"]
    else:
        del job.meta["count_limit"]
    with pytest.raises(SimulationError, match="count"):
        judge_point(BENCH, job, block)


def test_every_session_deck_carries_its_count_limit():
    """Each of the three session templates stops its transient after the point's count
    limit (decks.count_limit: COUNT_FACTOR x the expected count, at least COUNT_MIN), prints
    the count it took, and deletes the stop before the next point."""
    from elasticdelay import decks
    from elasticdelay.decks import count_limit, split_template, template_text
    for kind in ("comb_arc", "pin_cap", "driver"):
        _h, block, _t = split_template(template_text(kind))
        lines = [ln.strip() for ln in block.splitlines()]
        i = lines.index("stop after ${count_limit}")
        assert lines[i - 1] == "option trtol=${trtol}", kind
        assert lines[i + 1].startswith("tran "), kind
        assert "let npts = length(time)" in lines and "print npts" in lines, kind
        assert lines.index("delete all") < lines.index("destroy all"), kind
    assert count_limit(1e-8, 1e-12) == int(config.COUNT_FACTOR * 1e4)
    assert count_limit(1e-8, 1e-12, 100) == math.ceil(
        config.COUNT_FACTOR * (1e4 + 100 * config.STEPS_PER_VERTEX))
    assert count_limit(1e-9, 1e-9) == config.COUNT_MIN
    for bad in ((0.0, 1e-12), (1e-9, 0.0), (-1e-9, 1e-12)):
        with pytest.raises(ValueError):
            count_limit(*bad)
    # the rendered point: its limit is count_limit of its own tstop and tmax
    b = Bench(kind="comb_arc", cell=INV_X1, arc=INV_X1.arcs[0], flavour="std", header=HEADER,
              model_lib="(none)", process="tt", netlist_file="(none)")
    head, blk, meta = decks.render_point(b, Point(1.2, 25.0, 0.1, 0.01), 0)
    vertices = len(re.search(r"alter vin pwl = \[ (.*) \]", blk).group(1).split()) // 2
    assert vertices > 40
    assert meta["count_limit"] == count_limit(meta["tstop"], meta["tmax"], vertices)
    assert meta["expected_steps"] == pytest.approx(meta["tstop"] / meta["tmax"]
                                                   + config.STEPS_PER_VERTEX * vertices)
    assert f"stop after {meta['count_limit']}" in blk


def test_an_output_short_of_its_rail_fails_naming_the_level_it_ended_at():
    """After the allowed retries, a point whose output did not reach its rail fails,
    naming the level each unsettled edge ended at, its rail and the tolerance (1% of
    the supply): a value, so that a cell whose output stops short (an nfet-only pass)
    is named by it.  The driver bench's node follows the input's edges."""
    from elasticdelay.runner.reading import settle_text
    block = _block(RISE_TS, FALL_TS, VDD, 0.3)
    with pytest.raises(SimulationError) as e:
        judge_point(BENCH, _job("rise", "fall", tries=config.POINT_RETRIES), block)
    msg = str(e.value)
    assert "output not settled after" in msg
    assert f"the second edge (fall) ended at v(out) = 0.3 V, its rail 0 V +- {0.01 * VDD:.6g} V" in msg
    assert "first edge" not in msg
    meta = dict(vdd=1.0, out1="rise", out2="fall")
    assert settle_text({"v_settle_first": 0.5, "v_settle_second": 0.0}, meta, ("out1", "out2"),
                       0.01) == "the first edge (rise) ended at v(out) = 0.5 V, its rail 1 V +- 0.01 V"
    assert "no value" in settle_text({"v_settle_second": 0.0}, meta, ("out1", "out2"), 0.01)
    assert settle_text({"v_settle_first": 0.995, "v_settle_second": 0.005}, meta,
                       ("out1", "out2"), 0.01) == "every edge within its rail's tolerance"
