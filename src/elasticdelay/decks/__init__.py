"""Deck templates: one ngspice deck template per arc (and one for pin capacitance).

A template holds the circuit (rendered with a point's values) and, inside its
``.control`` block, a point block between ``*>>> point`` and ``*<<< point`` that a
session repeats once per point.  Every value a point uses is altered inside its block.

This module turns a point into the numbers its deck needs (ramp, window, time step,
thresholds) and renders the text.  It runs nothing.
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace
from importlib import resources
from string import Template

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


@dataclass(frozen=True)
class Bench:
    """What a session needs to render and read one kind of deck for one arc."""

    kind: str                 # comb_arc | pin_cap
    cell: Cell
    arc: Arc
    flavour: str
    header: KitHeader
    model_lib: str
    process: str
    netlist_file: str         # rendered netlist, outside the repository
    options: str = "method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7"

    @property
    def label(self) -> str:
        return f"{self.cell.name}/{self.flavour} {self.kind} {self.arc.name}"


@dataclass(frozen=True)
class Knobs:
    """Per-point run settings that a retry may change (by count, never by time)."""

    step_scale: float = 1.0    # divides the first estimate of the time step
    window_scale: float = 1.0  # multiplies the settle window


EDGES = {"negative_unate": (("rise", "fall"), ("fall", "rise")),
         "positive_unate": (("rise", "rise"), ("fall", "fall"))}

#: measured names -> Liberty table names, by the output edge they belong to
TABLE_OF_EDGE = {"fall": ("cell_fall", "fall_transition"), "rise": ("cell_rise", "rise_transition")}


def estimate_edge_ns(cell: Cell, p: Point, time_unit_s: float, cap_unit_f: float) -> float:
    """A rough output-edge time (ns), only to place a point's first step and window.

    Alpha-power law with a temperature-dependent threshold; its constants were set
    from INV X1 runs over 0.9-1.8 V and -30..120 C, where the measured faster edge
    lay between 0.09 and 0.5 times this figure and the slower one below 3 times it.
    Each point's step and window are checked against its measured edges afterwards.
    """
    vt = 0.55 + 0.0015 * (25.0 - p.temp)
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
    full1 = h.full_ramp(p.slew, in1) * tu
    full2 = h.full_ramp(p.slew, in2) * tu
    est = estimate_edge_ns(bench.cell, p, tu, cu) * 1e-9
    # The step is tied to the output edge: the faster measured edge may be down to
    # 0.09 x est, and the step est / STEPS_PER_EST keeps it under 1/20 of that (each
    # point is checked against its measured edges afterwards).  The input ramp is
    # resolved by breakpoints, not by the step: the ramp is written as RAMP_VERTICES
    # segments, and ngspice lands on every vertex.  With the ramp resolved by neither,
    # a fast input into a slow output moved cell_fall by 0.7% (INV X1, 1.09 V, 87 C,
    # slew 0.04 ns, load 0.1 pF); docs/model.md has the step study.
    tmax = est / STEPS_PER_EST / knobs.step_scale
    window = (max(full1, full2) + 12.0 * est + 20e-12) * knobs.window_scale
    t0 = 10e-12
    t1 = t0 + window            # second input edge starts
    tstop = t1 + window
    v = p.vdd
    lo_v, hi_v = (0.0, v) if in1 == "rise" else (v, 0.0)
    pwl = [(0.0, lo_v)] + ramp(t0, full1, lo_v, hi_v) + ramp(t1, full2, hi_v, lo_v)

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
        t_first_from=fmt(0.0), t_first_to=fmt(t1), t_second_from=fmt(t1),
    )
    # numbers the reader needs, not the template
    vals["_meta"] = dict(tmax=tmax, tstop=tstop, vdd=v, out1=out1, out2=out2,
                         in1=in1, in2=in2, t1=t1)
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
