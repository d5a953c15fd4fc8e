"""A point's deck values: the numbers its deck needs (input waveform, window, time
step, count limit, thresholds), and the rendered head and point block.  Runs nothing.
"""
from __future__ import annotations

import math
from string import Template

from .. import config
from ..cells import Cell
from .bench import EDGES, Bench, Knobs, Point
from .shapes import DRIVER_LEVELS
from .template import split_template, template_text


def fmt(x: float) -> str:
    """A number for a deck: at least 10 significant digits."""
    return f"{x:.12e}"



def estimate_edge_ns(cell: Cell, p: Point, time_unit_s: float, cap_unit_f: float,
                     flavour: str = "std", intrinsic: bool = False) -> float:
    """A rough output-edge time (ns), only to place a point's first step and window.

    Alpha-power law with a temperature-dependent threshold; its constants were set
    from INV X1 (std) runs over 0.9-1.8 V and -30..120 C, where the measured faster
    edge lay between 0.09 and 0.5 times this figure and the slower one below 3 times
    it.  Another flavour shifts the threshold by config.FLAVOUR_VT_SHIFT (0 for std, so
    the std decks are as before).  Each point's step and window are checked against its
    measured edges afterwards, and a window too short is doubled (a count of times).
    With `intrinsic`, the cell's inner stages (Cell.c_int_pf, their delay as a load on
    the output stage) are added: the figure that places the window, not the step.
    """
    vt = 0.55 + 0.0015 * (25.0 - p.temp) + config.FLAVOUR_VT_SHIFT.get(flavour, 0.0)
    r = cell.r_drive_kohm * ((1.8 - vt) / max(p.vdd - vt, 0.05)) ** 1.6
    r *= 1.0 + 0.002 * (p.temp - 25.0)
    c_pf = p.load * cap_unit_f / 1e-12 + cell.c_self_pf + (cell.c_int_pf if intrinsic else 0.0)
    slew_ns = p.slew * time_unit_s / 1e-9
    return max(2.2 * r * c_pf, 0.3 * slew_ns, 0.002)


#: the largest time step, est / STEPS_PER_EST: the step between edges, where nothing
#: moves.  Inside an edge the step is ngspice's own, set by its truncation-error control
#: at config.TRTOL (docs/model.md, "Time step": with est / 200 everywhere, as until
#: 2026-12-20, a point took about ten times the time steps for the same values)
STEPS_PER_EST = 5.0
#: the largest time step of the driver bench, est / DRIVER_STEPS_PER_EST (point_values)
DRIVER_STEPS_PER_EST = 200.0
#: segments each input ramp is written as (each vertex a breakpoint of the transient)
RAMP_VERTICES = 20


def trtol(knobs: Knobs = Knobs()) -> float:
    """ngspice's truncation-error tolerance of a point: config.TRTOL.  A retry makes
    the largest step finer (knobs.step_scale), never this tolerance: at a 125 times
    smaller one (2.4e-5) some lvt points crept (docs/model.md, "Time step")."""
    return config.TRTOL


def expected_steps(tstop: float, tmax: float, vertices: int) -> float:
    """The time points a point's transient is expected to take: tstop / tmax at the
    largest step between edges, and config.STEPS_PER_VERTEX for each vertex of the
    input waveform (each a breakpoint, where ngspice cuts its step; the output edges
    that follow the input's are counted in it too).  The count limit and the
    runner's ordering of sessions are set from it; nothing is read from it."""
    if not (tstop > 0 and tmax > 0):
        raise ValueError(f"expected_steps: tstop {tstop!r} and tmax {tmax!r} must be above zero")
    return tstop / tmax + config.STEPS_PER_VERTEX * vertices


def count_limit(tstop: float, tmax: float, vertices: int = 0) -> int:
    """The count of time points after which a deck's transient stops (ngspice's `stop
    after N`): config.COUNT_FACTOR times the count the point is expected to take
    (expected_steps), and at least config.COUNT_MIN.  A point that reaches it has
    crept (its step collapsed) and is a failed point (runner.reading.judge_point);
    config.COUNT_FACTOR gives the measured counts it was set from."""
    return max(config.COUNT_MIN,
               int(math.ceil(config.COUNT_FACTOR * expected_steps(tstop, tmax, vertices))))


def ramp(t_start: float, full: float, v_from: float, v_to: float, n: int | None = None) -> list:
    """A linear ramp as n segments: [(t, v), ...] from t_start to t_start + full."""
    n = n or RAMP_VERTICES
    return [(t_start + full * k / n, v_from + (v_to - v_from) * k / n) for k in range(n + 1)]


def point_values(bench: Bench, p: Point, idx: int, knobs: Knobs = Knobs()) -> dict:
    """All template values of one point (times in seconds, voltages in volts)."""
    h = bench.header
    tu, cu = h.time_unit_s, h.cap_unit_f
    (in1, out1), (in2, out2) = EDGES[bench.arc.sense]
    drv = bench.driver_at(p.vdd, p.temp)
    if drv is None:
        full1 = h.full_ramp(p.slew, in1) * tu
        full2 = h.full_ramp(p.slew, in2) * tu
    else:
        # the whole span of the shaped edge, from rail to rail
        full1 = drv.span(in1) * p.slew * h.slew_derate_from_library * tu
        full2 = drv.span(in2) * p.slew * h.slew_derate_from_library * tu
    est = estimate_edge_ns(bench.cell, p, tu, cu, bench.flavour) * 1e-9
    # Between edges the largest step est / STEPS_PER_EST; inside an edge ngspice's
    # truncation-error control (trtol, config.TRTOL) keeps the step fine, and each
    # point is checked afterwards against its measured output edges (judge_point: at
    # least config.MIN_POINTS_PER_EDGE time points between the slew thresholds of the
    # faster one, else a retry with a finer step).  The input edge is resolved by
    # breakpoints: a linear ramp is written as RAMP_VERTICES segments, a driver shape
    # as its sampled levels and the two rail ends (DriverShape.waveform), and ngspice
    # lands on every vertex.  docs/model.md, "Time step", has the study.
    tmax = est / STEPS_PER_EST / knobs.step_scale
    if bench.kind == "driver":
        # the driver waveform is every table's input: its crossing times at 41 levels
        # are sampled finer, at the largest step of the decks before (est / 200
        # everywhere): with est / 5 the lvt driver at 0.94 V, 13 C moved an AOI21 X1
        # cell_rise at a 1.43 ns input by 0.8% (docs/model.md, "Time step")
        tmax = est / DRIVER_STEPS_PER_EST / knobs.step_scale
    # a cell with stages inside (MUX2) adds its intrinsic delay to the window, never
    # to the step (Cell.c_int_pf; 0 for a single-stage cell, whose window is as before)
    est_delay = estimate_edge_ns(bench.cell, p, tu, cu, bench.flavour, intrinsic=True) * 1e-9
    window = (max(full1, full2) + 12.0 * est_delay + 20e-12) * knobs.window_scale
    t0 = 10e-12
    t1 = t0 + window            # second input edge starts
    tstop = t1 + window
    v = p.vdd
    lo_v, hi_v = (0.0, v) if in1 == "rise" else (v, 0.0)
    st = p.slew * h.slew_derate_from_library * tu    # slew-threshold time of the input
    if drv is None:
        pwl = [(0.0, lo_v)] + ramp(t0, full1, lo_v, hi_v) + ramp(t1, full2, hi_v, lo_v)
        # the input's slew-threshold crossings
        f1, f2 = h.slew_fraction(in1), h.slew_fraction(in2)
        win1 = (t0 + f1[0] * full1, t0 + f1[1] * full1)
        win2 = (t1 + (1 - f2[1]) * full2, t1 + (1 - f2[0]) * full2)
    else:
        d = drv
        pwl = ([(0.0, lo_v)] + d.waveform(in1, t0 + d.lead(in1) * st, st, lo_v, hi_v)
               + d.waveform(in2, t1 + d.lead(in2) * st, st, hi_v, lo_v))
        win1 = (t0 + d.lead(in1) * st, t0 + d.lead(in1) * st + st)
        win2 = (t1 + d.lead(in2) * st, t1 + d.lead(in2) * st + st)
    grid = config.family_of(bench.flavour).pwl_time_grid if bench.flavour in config.FLAVOUR_FAMILY else 0.0
    if grid:
        # the family's PWL vertices on a time grid (config.Family.pwl_time_grid)
        pwl = [(round(t / grid) * grid, x) for t, x in pwl]
        if any(b[0] <= a[0] for a, b in zip(pwl, pwl[1:])):
            raise ValueError(f"{bench.label}: input vertices closer than the {grid:g} s grid")

    def slew_pts(edge):
        lo, hi = h.slew_fraction(edge)
        return (lo * v, hi * v) if edge == "rise" else (hi * v, lo * v)

    a1, b1 = slew_pts(out1)
    a2, b2 = slew_pts(out2)
    sides = []
    alters = []
    for pin, level in bench.arc.side_inputs:
        sides.append(f"V{pin} n_{pin} 0 {fmt(v if level == 'vdd' else 0.0)}")
        alters.append(f"alter v{pin.lower()} dc={fmt(v if level == 'vdd' else 0.0)}")
    ports = []
    for port in bench.cell.ports:
        if port == bench.arc.related_pin:
            ports.append("in")
        elif port == bench.arc.pin:
            ports.append("out")
        elif port in ("VPWR", "VPB"):
            ports.append("vdd")
        elif port in ("VGND", "VNB"):
            ports.append("vss")
        else:
            ports.append(f"n_{port}")
    pwl_text = " ".join(f"{fmt(t)} {fmt(x)}" for t, x in pwl)
    vals = dict(
        idx=idx, cell=bench.cell.name, subckt=bench.cell.name,
        related_pin=bench.arc.related_pin, pin=bench.arc.pin, sense=bench.arc.sense,
        model_lib=bench.model_lib, process=bench.process, netlist=bench.netlist_file,
        options=bench.options, temp=fmt(p.temp), vdd=fmt(v), load=fmt(p.load * cu),
        pwl=pwl_text, pwl_vec=pwl_text,
        side_sources="\n".join(sides), alter_sides="\n".join(alters),
        ports=" ".join(ports),
        first_in_edge=in1, first_out_edge=out1, second_in_edge=in2, second_out_edge=out2,
        v_in_first=fmt(v * getattr(h, f"input_threshold_pct_{in1}") / 100),
        v_out_first=fmt(v * getattr(h, f"output_threshold_pct_{out1}") / 100),
        v_in_second=fmt(v * getattr(h, f"input_threshold_pct_{in2}") / 100),
        v_out_second=fmt(v * getattr(h, f"output_threshold_pct_{out2}") / 100),
        v_first_a=fmt(a1), v_first_b=fmt(b1), v_second_a=fmt(a2), v_second_b=fmt(b2),
        slew_lo_pct=f"{h.slew_lower_threshold_pct_rise:g}",
        slew_hi_pct=f"{h.slew_upper_threshold_pct_rise:g}",
        in_pct=f"{h.input_threshold_pct_rise:g}", out_pct=f"{h.output_threshold_pct_rise:g}",
        slew_ns=f"{p.slew:g}",
        tmax=fmt(tmax), tstop=fmt(tstop), trtol=fmt(trtol(knobs)),
        count_limit=count_limit(tstop, tmax, len(pwl)),
        t_settle_first=fmt(t1),
        t_settle_second=fmt(tstop - 0.5 * tmax),
        t_win1_from=fmt(win1[0]), t_win1_to=fmt(win1[1]),
        t_win2_from=fmt(win2[0]), t_win2_to=fmt(win2[1]),
    )
    if bench.kind == "driver":
        # X1 is driven by `in`; out = X2's output; the input edge 1 makes out move
        # the same way (two inversions)
        def ports(a, y):
            m = {bench.arc.related_pin: a, bench.arc.pin: y, "VPWR": "vdd", "VPB": "vdd",
                 "VGND": "vss", "VNB": "vss"}
            return " ".join(m[q] for q in bench.cell.ports)
        nodes = ["in", "n1", "out", "n3", "n4"]
        for k in range(4):
            vals[f"ports_{k + 1}"] = ports(nodes[k], nodes[k + 1])
        meas, prints = [], []
        # the last crossing of each level inside each edge's half of the run: a
        # fast input's kick through the gates' overlap capacitance can move node out
        # by a few percent before its real transition, and a first crossing would
        # catch that kick
        for k, lv in enumerate(DRIVER_LEVELS):
            for e, name, a, b in ((in1, "a", 0.0, t1), (in2, "b", t1, tstop)):
                meas.append(f"meas tran {name}_{k} when v(out)={fmt(lv * v if e == 'rise' else (1 - lv) * v)} "
                            f"{e}=LAST from={fmt(a)} to={fmt(b)}")
                prints.append(f"print {name}_{k}")
        # the time points inside each edge, between its slew thresholds (the first
        # crossing of the earlier threshold and the last of the later one, in the
        # edge's half of the run), checked against config.MIN_POINTS_PER_EDGE
        for e, name, a, b in ((in1, "a", 0.0, t1), (in2, "b", t1, tstop)):
            lo, hi = h.slew_fraction(e)
            first, last = (lo * v, hi * v) if e == "rise" else (hi * v, lo * v)
            meas.append(f"meas tran {name}_s0 when v(out)={fmt(first)} {e}=LAST from={fmt(a)} to={fmt(b)}")
            meas.append(f"meas tran {name}_s1 when v(out)={fmt(last)} {e}=LAST from={fmt(a)} to={fmt(b)}")
            meas.append(f"let w_{name} = (time ge {name}_s0) and (time le {name}_s1)")
            meas.append(f"let n_{name} = mean(w_{name}) * length(w_{name})")
            prints.append(f"print n_{name}")
        vals["level_meas"] = "\n".join(meas)
        vals["level_print"] = "\n".join(prints)
    # numbers the reader needs, not the template
    vals["_meta"] = dict(tmax=tmax, tstop=tstop, vdd=v, out1=out1, out2=out2,
                         count_limit=count_limit(tstop, tmax, len(pwl)),
                         expected_steps=expected_steps(tstop, tmax, len(pwl)),
                         trtol=trtol(knobs),
                         in1=in1, in2=in2, t1=t1,
                         swing1=(h.slew_fraction(in1)[1] - h.slew_fraction(in1)[0]) * v,
                         swing2=(h.slew_fraction(in2)[1] - h.slew_fraction(in2)[0]) * v)
    return vals


def render_point(bench: Bench, p: Point, idx: int, knobs: Knobs = Knobs()) -> tuple[str, str, dict]:
    """(circuit head, point block, meta) for one point."""
    head, block, _tail = split_template(template_text(bench.kind))
    vals = point_values(bench, p, idx, knobs)
    meta = vals.pop("_meta")
    return Template(head).substitute(vals), Template(block).substitute(vals), meta


def render_session(head: str, blocks: list[str], kind: str) -> str:
    _h, _b, tail = split_template(template_text(kind))
    return head + "".join(blocks) + tail
