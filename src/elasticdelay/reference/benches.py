"""Transistor-level chain and ring benches, measured on their waveforms.

Both use the project's cell netlist (Cell.render through runner.write_netlist) and the
kit's combined model library, with one deck template each (decks/chain.spice,
decks/ring.spice).  Each call is one ngspice process run through spicelib, writing a
binary raw file that RawRead reads; every figure is measured in Python
(reference.waves), none by .meas.  Every limit is a count (stages, periods skipped and
measured, retries, and each deck's time points: run_deck gives every deck ngspice's
`stop after N`, N the product's count limit of its tstop and largest step, and a deck
that reaches it fails naming itself); nothing is timed out.  A run or measurement that
fails raises ReferenceFailure naming the bench and its point; no figure is defaulted.

Units: vdd V, temp C, slew and results ns, loads pF.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass
from importlib import resources
from pathlib import Path
from string import Template

import numpy as np

from .. import config
from ..cells import INV_X1, Cell
from ..kit import Kit, get_kit
from ..runner import write_netlist
from . import Thresholds, input_pwl
from .models import model_lines
from .spice import need, run_deck
from .waves import ReferenceFailure, crossing, crossings, transition_around, value_at

#: solver options of the chain and ring decks
OPTIONS = "method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7"


def _template(kind: str) -> Template:
    return Template(resources.files("elasticdelay.decks").joinpath(f"{kind}.spice").read_text())


def _n(x: float) -> str:
    return f"{x:.12e}"


def _check_inverting_cell(cell: Cell) -> None:
    if len(cell.inputs) != 1 or len(cell.outputs) != 1:
        raise ValueError(f"{cell.name}: chain and ring benches need one input and one output")
    f = cell.functions.get(cell.outputs[0], "")
    if f.replace(" ", "") not in (f"(!{cell.inputs[0]})", f"!{cell.inputs[0]}"):
        raise ValueError(f"{cell.name}: chain and ring benches need an inverting cell, not {f!r}")


def stage_lines(cell: Cell, nodes: list[tuple[str, str]]) -> str:
    """One instance line per (input node, output node), ports in the cell's order."""
    a, y = cell.inputs[0], cell.outputs[0]
    lines = []
    for k, (nin, nout) in enumerate(nodes, start=1):
        conn = []
        for port in cell.ports:
            if port == a:
                conn.append(nin)
            elif port == y:
                conn.append(nout)
            elif port in ("VPWR", "VPB"):
                conn.append("vdd")
            elif port in ("VGND", "VNB"):
                conn.append("vss")
            else:
                raise ValueError(f"{cell.name}: port {port} has no connection in a chain or ring")
        lines.append(f"X{k} {' '.join(conn)} {cell.name}")
    return "\n".join(lines)


def _r_guess(vdd: float, temp: float) -> float:
    """Rough on-resistance (ohm) of an X1 pull-up, only to size a first window; every
    run checks what it needs and lengthens by a fixed count of doublings."""
    vt = 0.5 + 0.0015 * (25.0 - temp)
    return 9e3 * ((1.8 - vt) / max(vdd - vt, 0.08)) ** 1.7


# ------------------------------------------------------------------ the chain
@dataclass(frozen=True)
class ChainResult:
    """A chain's arrivals and slews, per input edge ('rise' | 'fall').

    arrivals[e][k]: time (ns) from the input's threshold crossing to stage k+1's output
    threshold crossing, for input edge e; edges[e][k]: that output's edge;
    slews[e][k]: that output's transition (ns, slew thresholds, over the derate);
    stage_delays[e][k]: arrivals[e][k] - arrivals[e][k-1] (the first is arrivals[e][0]).
    """

    cell: str
    flavour: str
    stages: int
    vdd: float
    temp: float
    slew: float
    load: float
    arrivals: dict
    edges: dict
    slews: dict
    stage_delays: dict
    max_step_ps: float
    settle_ns: float

    def as_dict(self) -> dict:
        return asdict(self)


def chain_deck(cell: Cell, flavour: str, netlist: Path, kit: Kit, process: str, stages: int,
               vdd: float, temp: float, slew: float, load: float, th: Thresholds,
               max_step: float, settle: float, driver=None) -> tuple[str, dict]:
    t0 = max(20e-12, 40 * max_step)
    pwl, t1, tstop, _fr, _ff = input_pwl(vdd, slew, th, t0, settle, driver)
    nodes = [f"n{k}" for k in range(stages + 1)]
    text = _template("chain").substitute(
        stages=stages, subckt=cell.name, flavour=flavour,
        slew_lo_pct=f"{th.slew_lower_rise * 100:g}", slew_hi_pct=f"{th.slew_upper_rise * 100:g}",
        slew_ns=f"{slew:g}", models=model_lines(kit.combined_lib, process), netlist=netlist,
        options=OPTIONS, temp=_n(temp), vdd=_n(vdd),
        pwl=" ".join(f"{_n(a)} {_n(b)}" for a, b in pwl),
        stage_lines=stage_lines(cell, list(zip(nodes[:-1], nodes[1:]))),
        load=_n(load * 1e-12), saves=" ".join(f"v({n})" for n in nodes),
        tmax=_n(max_step), tstop=_n(tstop),
    )
    return text, dict(t0=t0, t1=t1, tstop=tstop)


def run_chain(vdd: float, temp: float, slew: float, load: float, thresholds: Thresholds, *,
              cell: Cell = INV_X1, flavour: str = "std", stages: int = 5,
              kit: Kit | None = None, work: Path | None = None,
              process: str = config.PROCESS_CORNER, max_step_ps: float = 0.25,
              settle_tries: int = 3, driver=None) -> ChainResult:
    """A `stages`-long chain of `cell` driven by an ideal ramp of slew index `slew` (ns)
    with `load` (pF) on the last output; the input rises, then falls.

    Every stage's output must settle within 1% of its rail before the next input edge
    and at the end; if not, the settle window is doubled, at most `settle_tries` times.
    """
    _check_inverting_cell(cell)
    if stages < 1:
        raise ValueError("a chain needs at least one stage")
    kit = kit or get_kit()
    th = thresholds
    workdir = Path(work) if work else config.work_root()
    netlist = write_netlist(cell, flavour, workdir)
    folder = workdir / "reference" / "chain"
    max_step = max_step_ps * 1e-12
    what = (f"{cell.name}/{flavour} chain of {stages} at V={vdd:.4g} T={temp:.4g} "
            f"slew={slew:.4g}ns load={load:.4g}pF")
    r = _r_guess(vdd, temp)
    settle = 6.0 * r * (load * 1e-12 + 3e-15) + stages * 3.0 * r * 5e-15 + 20e-12
    nodes = [f"v(n{k})" for k in range(stages + 1)]
    for attempt in range(settle_tries + 1):
        text, tm = chain_deck(cell, flavour, netlist, kit, process, stages, vdd, temp, slew,
                              load, th, max_step, settle, driver)
        w = run_deck(text, folder, f"chain{stages}", tm["tstop"], what)
        t = w["time"]
        vs = [need(w, n, what) for n in nodes]
        tend = float(t[-1])
        ok = True
        for k, v in enumerate(vs):
            hi_first = (k % 2 == 0)   # n0 high after the first (rising) input edge
            tgt1 = vdd if hi_first else 0.0
            tgt2 = vdd - tgt1
            if (abs(value_at(t, v, tm["t1"]) - tgt1) > 0.01 * vdd
                    or abs(value_at(t, v, tend) - tgt2) > 0.01 * vdd):
                ok = False
        if ok:
            break
        if attempt == settle_tries:
            raise ReferenceFailure(f"{what}: stages not settled within 1% of the rail after "
                                   f"{settle_tries} doublings of the window ({settle:.4g} s)")
        settle *= 2.0

    flip = {"rise": "fall", "fall": "rise"}
    arrivals, edges, slews, delays = {}, {}, {}, {}
    for in_edge, after in (("rise", tm["t0"]), ("fall", tm["t1"])):
        t_in = crossing(t, vs[0], getattr(th, f"input_{in_edge}") * vdd, in_edge, after,
                        f"{what}: input {in_edge}")
        arr, eds, sls = [], [], []
        e = in_edge
        prev = t_in
        for k in range(1, stages + 1):
            e = flip[e]
            tag = f"{what}: input {in_edge}, stage {k} output {e}"
            t_out = crossing(t, vs[k], getattr(th, f"output_{e}") * vdd, e, prev, tag)
            lo, hi = th.slew(e)
            tr = transition_around(t, vs[k], t_out, lo * vdd, hi * vdd, e, tag)
            if tr < 20 * max_step:
                raise ReferenceFailure(f"{tag}: transition {tr:.4g} s spans fewer than 20 "
                                       f"fixed steps ({max_step:.3g} s); use a finer step")
            arr.append((t_out - t_in) / 1e-9)
            eds.append(e)
            sls.append(tr / th.slew_derate / 1e-9)
            prev = t_out
        arrivals[in_edge], edges[in_edge], slews[in_edge] = arr, eds, sls
        delays[in_edge] = [arr[0]] + [arr[k] - arr[k - 1] for k in range(1, stages)]
    return ChainResult(cell=cell.name, flavour=flavour, stages=stages, vdd=vdd, temp=temp,
                       slew=slew, load=load, arrivals=arrivals, edges=edges, slews=slews,
                       stage_delays=delays, max_step_ps=max_step_ps, settle_ns=settle / 1e-9)


# ------------------------------------------------------------------ the ring
@dataclass(frozen=True)
class RingResult:
    """A closed ring's steady state.

    period: mean of `measure_periods` periods of node n1 (rising threshold crossings)
    after skipping the first `skip_periods`; periods: each of them (ns).
    rise_delays[k] / fall_delays[k]: stage k+1's mean delay (ns) over the same periods,
    for its output rising / falling (input threshold of n<k> to output threshold of
    n<k+1>); rise_slews / fall_slews: its output transitions (ns).
    """

    cell: str
    flavour: str
    stages: int
    vdd: float
    temp: float
    load: float
    period: float
    periods: list
    rise_delays: list
    fall_delays: list
    rise_slews: list
    fall_slews: list
    skip_periods: int
    measure_periods: int
    max_step_ps: float
    tstop_ns: float

    @property
    def frequency_mhz(self) -> float:
        return 1e3 / self.period

    @property
    def sum_of_delays(self) -> float:
        return float(sum(self.rise_delays) + sum(self.fall_delays))

    @property
    def period_spread(self) -> float:
        """(largest - smallest) measured period over their mean."""
        return (max(self.periods) - min(self.periods)) / self.period

    def as_dict(self) -> dict:
        d = asdict(self)
        d.update(frequency_mhz=self.frequency_mhz, sum_of_delays=self.sum_of_delays,
                 period_spread=self.period_spread)
        return d


def ring_deck(cell: Cell, flavour: str, netlist: Path, kit: Kit, process: str, stages: int,
              vdd: float, temp: float, load: float, max_step: float, tstop: float) -> str:
    nodes = [f"n{k}" for k in range(1, stages + 1)]
    pairs = [(nodes[k - 1], nodes[k]) for k in range(stages)]  # nodes[-1] closes the ring
    if load > 0:
        load_lines = "\n".join(f"CL{k} {n} 0 {_n(load * 1e-12)}" for k, n in enumerate(nodes, 1))
        load_note = f", plus {load:g} pF on every node"
    else:
        load_lines, load_note = "", ""
    return _template("ring").substitute(
        stages=stages, subckt=cell.name, flavour=flavour, load_note=load_note,
        models=model_lines(kit.combined_lib, process), netlist=netlist, options=OPTIONS,
        temp=_n(temp), vdd=_n(vdd), stage_lines=stage_lines(cell, pairs),
        load_lines=load_lines, ic_n1=_n(0.0), saves=" ".join(f"v({n})" for n in nodes),
        tmax=_n(max_step), tstop=_n(tstop),
    )


def run_ring(vdd: float, temp: float, thresholds: Thresholds, *, cell: Cell = INV_X1,
             flavour: str = "std", stages: int = 5, load: float = 0.0,
             skip_periods: int = 3, measure_periods: int = 5,
             kit: Kit | None = None, work: Path | None = None,
             process: str = config.PROCESS_CORNER, max_step_ps: float = 0.25,
             length_tries: int = 3, steady_tol: float = 1e-3) -> RingResult:
    """A closed ring of `stages` (odd) `cell`s at (vdd, temp), each node loaded by the next
    input (plus `load` pF on every node if > 0).

    The transient must hold at least skip_periods + measure_periods full periods of n1;
    its length is first estimated and, if the waveform holds fewer, re-estimated from
    the periods seen, at most `length_tries` times.  The first `skip_periods` periods are
    dropped by count; the next `measure_periods` are measured, and their spread
    ((largest - smallest) / mean) must stay within `steady_tol`, or the ring is not in
    its steady state and the call raises.
    """
    _check_inverting_cell(cell)
    if stages < 3 or stages % 2 == 0:
        raise ValueError(f"a ring oscillator needs an odd count of at least 3 stages, not {stages}")
    if skip_periods < 1 or measure_periods < 1:
        raise ValueError("skip_periods and measure_periods must be at least 1")
    kit = kit or get_kit()
    th = thresholds
    workdir = Path(work) if work else config.work_root()
    netlist = write_netlist(cell, flavour, workdir)
    folder = workdir / "reference" / "ring"
    max_step = max_step_ps * 1e-12
    what = f"{cell.name}/{flavour} ring of {stages} at V={vdd:.4g} T={temp:.4g} load={load:.4g}pF"
    needed = skip_periods + measure_periods + 1          # rising crossings of n1
    r = _r_guess(vdd, temp)
    period_guess = 2 * stages * 0.7 * r * (load * 1e-12 + 5e-15)
    tstop = (needed + 1) * period_guess
    names = [f"v(n{k})" for k in range(1, stages + 1)]
    for attempt in range(length_tries + 1):
        text = ring_deck(cell, flavour, netlist, kit, process, stages, vdd, temp, load,
                         max_step, tstop)
        w = run_deck(text, folder, f"ring{stages}", tstop, what)
        t = w["time"]
        vs = [need(w, n, what) for n in names]
        c1 = crossings(t, vs[0], th.output_rise * vdd, "rise")
        if c1.size >= needed:
            break
        if attempt == length_tries:
            raise ReferenceFailure(f"{what}: {c1.size} rising crossings of n1 in {tstop:.4g} s, "
                                   f"{needed} needed, after {length_tries} lengthenings")
        if c1.size >= 3:
            p_seen = float(np.median(np.diff(c1)))
            tstop = float(c1[0]) + (needed + 1) * p_seen
        else:
            tstop *= 4.0
    start, stop = float(c1[skip_periods]), float(c1[skip_periods + measure_periods])
    periods = np.diff(c1[skip_periods: skip_periods + measure_periods + 1]) / 1e-9
    spread = float((periods.max() - periods.min()) / periods.mean())
    if spread > steady_tol:
        raise ReferenceFailure(f"{what}: measured periods spread by {spread:.3g} (> {steady_tol:g}) "
                               f"after skipping {skip_periods}: not in steady state")
    rise_d, fall_d, rise_s, fall_s = [], [], [], []
    for k in range(stages):
        vin, vout = vs[k - 1], vs[k]     # stage k+1: n<k> -> n<k+1>; vs[-1] closes the ring
        for e, dl, sl in (("rise", rise_d, rise_s), ("fall", fall_d, fall_s)):
            ie = "fall" if e == "rise" else "rise"
            tag = f"{what}: stage {k + 1} output {e}"
            outs = crossings(t, vout, getattr(th, f"output_{e}") * vdd, e)
            outs = outs[(outs >= start) & (outs < stop)]
            if outs.size != measure_periods:
                raise ReferenceFailure(f"{tag}: {outs.size} output edges in the {measure_periods} "
                                       "measured periods")
            ins = crossings(t, vin, getattr(th, f"input_{ie}") * vdd, ie)
            ds, ss = [], []
            lo, hi = th.slew(e)
            for to in outs:
                before = ins[ins <= to]
                if before.size == 0:
                    raise ReferenceFailure(f"{tag}: no input {ie} edge before t={to:.6g} s")
                ds.append(to - before[-1])
                tr = transition_around(t, vout, float(to), lo * vdd, hi * vdd, e, tag)
                if tr < 20 * max_step:
                    raise ReferenceFailure(f"{tag}: transition {tr:.4g} s spans fewer than 20 "
                                           f"fixed steps ({max_step:.3g} s); use a finer step")
                ss.append(tr / th.slew_derate)
            dl.append(float(np.mean(ds)) / 1e-9)
            sl.append(float(np.mean(ss)) / 1e-9)
    return RingResult(cell=cell.name, flavour=flavour, stages=stages, vdd=vdd, temp=temp,
                      load=load, period=float(np.mean(periods)), periods=[float(p) for p in periods],
                      rise_delays=rise_d, fall_delays=fall_d, rise_slews=rise_s, fall_slews=fall_s,
                      skip_periods=skip_periods, measure_periods=measure_periods,
                      max_step_ps=max_step_ps, tstop_ns=tstop / 1e-9)
