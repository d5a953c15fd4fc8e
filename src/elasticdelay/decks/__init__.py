"""Deck templates: one ngspice deck template per arc, one for pin capacitance and one
for the driver waveform (run through the session runner), and the chain and ring
templates (rendered by elasticdelay.reference.benches).

A session template (comb_arc, pin_cap, driver) holds the circuit (rendered with a
point's values) and, inside its ``.control`` block, a point block between ``*>>> point`` and ``*<<< point`` that a
session repeats once per point.  Every value a point uses is altered inside its block.

This module turns a point into the numbers its deck needs (input waveform, window,
time step, thresholds) and renders the text.  It runs nothing.
"""
from __future__ import annotations

from dataclasses import dataclass
from importlib import resources
from string import Template

from .. import config
from ..cells import Arc, Cell
from ..liberty.header import KitHeader

BEGIN, END = "*>>> point", "*<<< point"


def template_text(kind: str) -> str:
    return resources.files(__package__).joinpath(f"{kind}.spice").read_text()


def split_template(text: str) -> tuple[str, str, str]:
    """(head, point block, tail) of a deck template."""
    i, j = text.index(BEGIN), text.index(END)
    head = text[:i]
    block = text[i + len(BEGIN): j].strip("\n") + "\n"
    tail = text[j + len(END):].lstrip("\n")
    return head, block, tail


def fmt(x: float) -> str:
    """A number for a deck: at least 10 significant digits."""
    return f"{x:.12e}"


@dataclass(frozen=True)
class Point:
    """An operating point: supply (V), temperature (C), input slew (library time
    unit) and output load (library capacitance unit)."""

    vdd: float
    temp: float
    slew: float
    load: float

    def label(self) -> str:
        return f"V={self.vdd:.4g} T={self.temp:.4g} slew={self.slew:.4g} load={self.load:.4g}"


#: the levels (fractions of the swing) at which the driver waveform is sampled
DRIVER_LEVELS = (0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9,
                 0.95, 0.98, 0.99)


@dataclass(frozen=True)
class DriverShape:
    """The normalized shape of the input waveform a bench applies.

    For each input edge, tau[k] is the time at which the waveform crosses
    levels[k] of its swing, in units of its lower-to-upper slew-threshold time and
    counted from its lower-threshold crossing (so the slew thresholds sit at tau 0
    and 1).  The project measures it with ngspice (the `driver` bench: an INV_X1
    driving an INV_X1, driven by one) so that a table's input transition means the
    transition of a real gate's output, not of a linear ramp; the source says where
    it was measured.
    """

    levels: tuple
    rise: tuple
    fall: tuple
    source: str = ""

    def waveform(self, edge: str, t_lo: float, slew_time: float, v_from: float,
                 v_to: float) -> list:
        """[(t, v)] of one edge whose lower slew-threshold crossing is at t_lo and
        whose threshold-to-threshold time is slew_time; the tails are extended
        linearly from the outermost samples to the rails."""
        lv = list(self.levels)
        tau = list(getattr(self, edge))
        t_first = tau[0] - (tau[1] - tau[0]) * lv[0] / (lv[1] - lv[0])
        t_last = tau[-1] + (tau[-1] - tau[-2]) * (1 - lv[-1]) / (lv[-1] - lv[-2])
        pts = [(t_first, 0.0)] + list(zip(tau, lv)) + [(t_last, 1.0)]
        return [(t_lo + x * slew_time, v_from + (v_to - v_from) * y) for x, y in pts]

    def lead(self, edge: str) -> float:
        """Time from the waveform's start to its lower slew-threshold crossing, in
        units of the slew time."""
        tau = getattr(self, edge)
        lv = self.levels
        return -(tau[0] - (tau[1] - tau[0]) * lv[0] / (lv[1] - lv[0]))

    def span(self, edge: str) -> float:
        """Whole rail-to-rail time in units of the slew time."""
        w = self.waveform(edge, 0.0, 1.0, 0.0, 1.0)
        return w[-1][0] - w[0][0]

    def to_json(self) -> dict:
        return {"levels": list(self.levels), "rise": list(self.rise), "fall": list(self.fall),
                "source": self.source}

    @classmethod
    def from_json(cls, d: dict) -> "DriverShape":
        return cls(tuple(d["levels"]), tuple(d["rise"]), tuple(d["fall"]), d.get("source", ""))


def vt_key(vdd: float, temp: float) -> tuple:
    """The key of a (supply, temperature) pair in a dict of driver waveforms."""
    return (round(float(vdd), 9), round(float(temp), 9))


@dataclass(frozen=True)
class Bench:
    """What a session needs to render and read one kind of deck for one arc."""

    kind: str                 # comb_arc | pin_cap | driver
    cell: Cell
    arc: Arc
    flavour: str
    header: KitHeader
    model_lib: str
    process: str
    netlist_file: str         # rendered netlist, outside the repository
    options: str = "method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7"
    #: the input waveform: None for the linear ramp the kit's header names
    #: (driver_waveform "ramp"); a DriverShape for one shape at every point; or a
    #: dict {(vdd, temp): DriverShape}, the shape measured at each point's supply and
    #: temperature (what the characterisation uses)
    driver: object = None

    def driver_at(self, vdd: float, temp: float):
        if self.driver is None or isinstance(self.driver, DriverShape):
            return self.driver
        key = vt_key(vdd, temp)
        if key not in self.driver:
            raise KeyError(f"{self.label}: no driver waveform measured at {vdd:g} V, {temp:g} C")
        return self.driver[key]

    @property
    def label(self) -> str:
        return f"{self.cell.name}/{self.flavour} {self.kind} {getattr(self.arc, 'label', self.arc.name)}"


@dataclass(frozen=True)
class Knobs:
    """Per-point run settings that a retry may change (by count, never by time)."""

    step_scale: float = 1.0    # divides the first estimate of the time step
    window_scale: float = 1.0  # multiplies the settle window


EDGES = {"negative_unate": (("rise", "fall"), ("fall", "rise")),
         "positive_unate": (("rise", "rise"), ("fall", "fall"))}

#: measured names -> Liberty table names, by the output edge they belong to
TABLE_OF_EDGE = {"fall": ("cell_fall", "fall_transition"), "rise": ("cell_rise", "rise_transition")}


def estimate_edge_ns(cell: Cell, p: Point, time_unit_s: float, cap_unit_f: float,
                     flavour: str = "std") -> float:
    """A rough output-edge time (ns), only to place a point's first step and window.

    Alpha-power law with a temperature-dependent threshold; its constants were set
    from INV X1 (std) runs over 0.9-1.8 V and -30..120 C, where the measured faster
    edge lay between 0.09 and 0.5 times this figure and the slower one below 3 times
    it.  Another flavour shifts the threshold by config.FLAVOUR_VT_SHIFT (0 for std, so
    the std decks are as before).  Each point's step and window are checked against its
    measured edges afterwards, and a window too short is doubled (a count of times).
    """
    vt = 0.55 + 0.0015 * (25.0 - p.temp) + config.FLAVOUR_VT_SHIFT.get(flavour, 0.0)
    r = cell.r_drive_kohm * ((1.8 - vt) / max(p.vdd - vt, 0.05)) ** 1.6
    r *= 1.0 + 0.002 * (p.temp - 25.0)
    c_pf = p.load * cap_unit_f / 1e-12 + cell.c_self_pf
    slew_ns = p.slew * time_unit_s / 1e-9
    return max(2.2 * r * c_pf, 0.3 * slew_ns, 0.002)


#: steps per estimated output edge (the largest time step is est / STEPS_PER_EST)
STEPS_PER_EST = 200.0
#: segments each input ramp is written as (each vertex a breakpoint of the transient)
RAMP_VERTICES = 20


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
    # The step is tied to the output edge: the faster measured edge may be down to
    # 0.09 x est, of which the step est / STEPS_PER_EST is 1/18; each point is checked
    # against its measured edges afterwards (judge_point: at most config.STEP_PER_EDGE
    # = 1/20 of the faster edge, else a retry with a finer step).  The input edge is
    # resolved by breakpoints, not by the step: a linear ramp is written as
    # RAMP_VERTICES segments, a driver shape as its sampled levels and the two rail
    # ends (DriverShape.waveform), and ngspice lands on every vertex.  With a ramp
    # resolved by neither, a fast input into a slow output moved cell_fall by 0.6%
    # (INV X1, 1.09 V, 87 C, slew 0.04 ns, load 0.1 pF: 0.9552 ns at 20 steps per
    # output edge, 0.9611 ns with a step five times finer); docs/model.md has the step
    # study.
    tmax = est / STEPS_PER_EST / knobs.step_scale
    window = (max(full1, full2) + 12.0 * est + 20e-12) * knobs.window_scale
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
    vals = dict(
        idx=idx, cell=bench.cell.name, subckt=bench.cell.name,
        related_pin=bench.arc.related_pin, pin=bench.arc.pin, sense=bench.arc.sense,
        model_lib=bench.model_lib, process=bench.process, netlist=bench.netlist_file,
        options=bench.options, temp=fmt(p.temp), vdd=fmt(v), load=fmt(p.load * cu),
        pwl=" ".join(f"{fmt(t)} {fmt(x)}" for t, x in pwl),
        pwl_vec=" ".join(f"{fmt(t)} {fmt(x)}" for t, x in pwl),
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
        tmax=fmt(tmax), tstop=fmt(tstop), t_settle_first=fmt(t1),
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
        vals["level_meas"] = "\n".join(meas)
        vals["level_print"] = "\n".join(prints)
    # numbers the reader needs, not the template
    vals["_meta"] = dict(tmax=tmax, tstop=tstop, vdd=v, out1=out1, out2=out2,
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
