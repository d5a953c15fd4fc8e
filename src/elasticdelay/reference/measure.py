"""One cell arc in one state at one point: the reference's deck and its measurement.

The deck (written below) holds the cell's transistors inline from the reference's own
tables (reference.cells: the cell table, and the flavour's devices and pfet sizes),
the related pin driven by a PWL source, every other input
tied to the rail its state gives, and the load on the output.  The input rises and
then falls in one transient; the output's level before the first edge, after it and
at the end says which output edge each input edge made (and must be the one the
reference's function gives), and each delay and transition is stored under that
OUTPUT edge: in a positive-unate state (MUX2's data inputs, its S with A0 = 0, A1 = 1)
cell_rise is measured from the input's rise, in a negative-unate one from its fall.  Delays, transitions and the
input charge are measured in Python on the waveforms (RawRead; crossings
interpolated linearly).  The largest time step is a fixed figure given to the call.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import NamedTuple

from .. import config
from ..kit import Kit, get_kit
from .cells import (GROUND, POWER, RefCell, devices, flavour_cell, get_cell, output_for,
                    sensitising_states, state_text, when_of)
from .decks import n, pwl_text, transistor_lines
from .driver import measure_driver, settle_vt
from .inputs import input_pwl, rail_points
from .models import model_lines
from .spice import need, run_deck
from .thresholds import Thresholds
from .waves import ReferenceFailure, crossing, integrate, transition_around, value_at


# --------------------------------------------------------------- measuring an edge
def edge_measure(t, vin, vout, vdd: float, th: Thresholds, in_edge: str, out_edge: str,
                 after: float, what: str) -> tuple[float, float]:
    """(delay, output transition) in seconds of the first `in_edge` of `vin` at or after
    `after` and the `out_edge` of `vout` that follows it.  The transition is the time
    between the slew thresholds divided by the derate."""
    t_in = crossing(t, vin, getattr(th, f"input_{in_edge}") * vdd, in_edge, after,
                    f"{what}: input {in_edge}")
    t_out = crossing(t, vout, getattr(th, f"output_{out_edge}") * vdd, out_edge,
                     after, f"{what}: output {out_edge}")
    lo, hi = th.slew(out_edge)
    tr = transition_around(t, vout, t_out, lo * vdd, hi * vdd, out_edge,
                           f"{what}: output {out_edge} transition")
    return t_out - t_in, tr / th.slew_derate


def input_capacitance(t, i_src, vdd: float, t0: float, t1: float, in_edge: str,
                      what: str, vin=None, th: Thresholds | None = None) -> float:
    """The input capacitance of one edge (farad).

    With `vin` and `th`: |charge| delivered by the input source while the input moves
    between its slew thresholds (found on the waveform, within [t0, t1]), over that
    voltage step.  Without them: |charge| over [t0, t1], over vdd.
    `i_src` is the source's branch current as SPICE reports it (into its + node): a
    rising input draws negative current, a falling one positive.  A charge of the
    wrong sign raises.
    """
    if vin is not None and th is not None:
        lo, hi = th.slew(in_edge)
        first, second = (lo, hi) if in_edge == "rise" else (hi, lo)
        ta = crossing(t, vin, first * vdd, in_edge, t0, f"{what}: input {in_edge} window start")
        tb = crossing(t, vin, second * vdd, in_edge, ta, f"{what}: input {in_edge} window end")
        if tb > t1:
            raise ReferenceFailure(f"{what}: input {in_edge} window ends after {t1} s")
        t0, t1, step = ta, tb, (hi - lo) * vdd
    else:
        step = vdd
    q = integrate(t, i_src, t0, t1)
    sign = -1.0 if in_edge == "rise" else 1.0
    if sign * q <= 0:
        raise ReferenceFailure(f"{what}: input charge of the {in_edge} edge has the wrong sign ({q} C)")
    return abs(q) / step


# --------------------------------------------------------------- points and results
class RefPoint(NamedTuple):
    """vdd (V), temp (C), slew (ns, table index), load (pF)."""

    vdd: float
    temp: float
    slew: float
    load: float

    def label(self) -> str:
        return f"V={self.vdd:.4g} T={self.temp:.4g} slew={self.slew:.4g}ns load={self.load:.4g}pF"


def as_point(p) -> RefPoint:
    if isinstance(p, RefPoint):
        return p
    if all(hasattr(p, a) for a in ("vdd", "temp", "slew", "load")):
        return RefPoint(float(p.vdd), float(p.temp), float(p.slew), float(p.load))
    vdd, temp, slew, load = p
    return RefPoint(float(vdd), float(temp), float(slew), float(load))


def vt_key(vdd: float, temp: float) -> tuple:
    return (round(float(vdd), 9), round(float(temp), 9))


@dataclass(frozen=True)
class CellMeasurement:
    """One arc-state at one point, in library units: delays and transitions in ns,
    named by the OUTPUT edge as Liberty names its tables (cell_fall and
    fall_transition belong to the output falling, whichever input edge made it),
    input pin capacitances of the related pin in pF.  out_edge_for_input_rise / _fall:
    the output edge each input edge made, read off the waveform."""

    cell: str
    flavour: str
    related_pin: str
    pin: str
    state: dict
    when: str | None
    vdd: float
    temp: float
    slew: float
    load: float
    out_edge_for_input_rise: str
    out_edge_for_input_fall: str
    cell_rise: float
    cell_fall: float
    rise_transition: float
    fall_transition: float
    rise_capacitance: float
    fall_capacitance: float
    max_step_ps: float
    settle_ns: float
    driver: str

    def out_edge(self, in_edge: str) -> str:
        return getattr(self, f"out_edge_for_input_{in_edge}")

    @property
    def state_text(self) -> str:
        return state_text(self.state)

    def as_dict(self) -> dict:
        return asdict(self)


# --------------------------------------------------------------- the deck
def _stack_depth(cell: RefCell, kind: str, rail: str) -> int:
    """The most devices of one kind in series from `rail` to the output (a simple
    path through the device graph)."""
    edges = [(t.drain, t.source) for t in cell.transistors if t.kind == kind]
    best = 0

    def walk(node, seen, depth):
        nonlocal best
        if node == cell.output:
            best = max(best, depth)
            return
        for a, b in edges:
            for x, y in ((a, b), (b, a)):
                if x == node and y not in seen:
                    walk(y, seen | {y}, depth + 1)

    walk(rail, {rail}, 0)
    return best


def stage_depth(cell: RefCell) -> int:
    """The most stages from an input to the output: a node driven through a device's
    channel is one stage past that device's gate, and a node reached through a pass
    device's channel is no earlier than the node on its other side (so MUX2's m, on
    gates driven by the inverted select, is stage 2 and Y stage 3; a one-stage cell
    is 1).  A loop no stage resolves is cut after as many rounds as there are
    nodes."""
    rails_inputs = set(cell.inputs) | {POWER, GROUND}
    depth = {x: 0 for x in rails_inputs}
    nodes = {x for t in cell.transistors for x in (t.drain, t.source)} - rails_inputs
    for _ in range(len(nodes) + 1):
        changed = False
        for t in cell.transistors:
            for x, y in ((t.drain, t.source), (t.source, t.drain)):
                if x in rails_inputs:
                    continue
                d = max(depth.get(t.gate, 0) + 1, depth.get(y, 0) if y in nodes else 0)
                if d > depth.get(x, 0):
                    depth[x] = d
                    changed = True
        if not changed:
            break
    return max(1, depth.get(cell.output, 1))


def _settle_guess(cell: RefCell, p: RefPoint, flavour: str = "std") -> float:
    """A first settle window (s) after each input edge.  Only a start: each run checks
    that the output settled and doubles the window (a fixed count of times) if not.
    Rough on-resistance of a 1 um pfet (growing as the overdrive over the flavour's
    rough threshold, driver.settle_vt, falls), times the deeper stack of either
    network over its narrowest device (an nfet counted at half a pfet's resistance
    per width), into the load; and for a cell of several stages (stage_depth), each
    stage before the output's as that resistance over its narrowest device into a
    few gates (5 fF)."""
    vt = settle_vt(p.temp, flavour)
    r_ohm = 5e3 * ((1.8 - vt) / max(p.vdd - vt, 0.08)) ** 1.7
    wp = min(t.w for t in cell.transistors if t.kind == "p")
    wn = min(t.w for t in cell.transistors if t.kind == "n")
    up = _stack_depth(cell, "p", POWER) / wp
    down = 0.5 * _stack_depth(cell, "n", GROUND) / wn
    c = p.load * 1e-12 + 3e-15 * len(cell.transistors) / 2
    inner = (stage_depth(cell) - 1) * 6.0 * r_ohm * max(1.0 / wp, 0.5 / wn) * 5e-15
    return 6.0 * r_ohm * max(up, down) * c + inner + 20e-12


def cell_deck(cell: RefCell, flavour: str, related_pin: str, state: dict, p: RefPoint,
              th: Thresholds, model_lib, process: str, max_step: float, settle: float,
              driver=None) -> tuple[str, dict]:
    """(deck text, timing) for one point: the related pin rises at t0, falls at t1.
    The cell's transistors are written in the flavour's sizes (cells.flavour_cell)."""
    cell = flavour_cell(cell, flavour)
    v = p.vdd
    t0 = max(20e-12, 40 * max_step)
    pwl, t1, tstop, full_r, full_f = input_pwl(v, p.slew, th, t0, settle, driver)
    pins = {related_pin: "in", cell.output: "out"}
    for q, lv in state.items():
        pins[q] = "vdd" if lv else "0"
    nfet, pfet = devices(flavour)
    text = "\n".join([
        f"* elasticdelay reference: {cell.name} ({flavour}: {nfet}, {pfet}), transistors",
        "* inline from the reference's own table; independent of the project's netlists",
        f"* and deck templates.  Arc {related_pin}->{cell.output}"
        + (f", state {state_text(state)}" if state else "") + f"; point {p.label()}",
        model_lines(model_lib, process),
        ".options reltol=1e-5 abstol=1e-15 vntol=1e-8",
        f".temp {n(p.temp)}",
        f"VDD vdd 0 {n(v)}",
        f"VIN in 0 pwl({pwl_text(pwl)})",
        *transistor_lines(cell, flavour, pins),
        f"CL out 0 {n(p.load * 1e-12)}",
        ".save v(in) v(out) i(vin)",
        f".tran {n(max_step)} {n(tstop)} 0 {n(max_step)}",
        ".end",
        "",
    ])
    return text, dict(t0=t0, t1=t1, tstop=tstop, full_r=full_r, full_f=full_f)


def _rail(x: float, vdd: float) -> int | None:
    if abs(x) <= 0.01 * vdd:
        return 0
    if abs(x - vdd) <= 0.01 * vdd:
        return 1
    return None


def _measure_point(cell: RefCell, flavour: str, related_pin: str, state: dict, p: RefPoint,
                   th: Thresholds, kit: Kit, folder: Path, process: str, max_step: float,
                   settle_tries: int, min_steps_per_edge: int, driver, driver_text: str
                   ) -> CellMeasurement:
    settle = _settle_guess(cell, p, flavour)
    what = (f"{cell.name}/{flavour} reference {related_pin}->{cell.output}"
            + (f" [{state_text(state)}]" if state else "") + f" at {p.label()}")
    for attempt in range(settle_tries + 1):
        text, tm = cell_deck(cell, flavour, related_pin, state, p, th, kit.combined_lib,
                             process, max_step, settle, driver)
        w = run_deck(text, folder, cell.name.lower(), tm["tstop"], what)
        t = w["time"]
        tm["tend"] = float(t[-1])   # tstop, as ngspice's last time point holds it
        vin, vout, iin = need(w, "v(in)", what), need(w, "v(out)", what), need(w, "i(vin)", what)
        start = _rail(value_at(t, vout, tm["t0"]), p.vdd)
        if start is None:
            raise ReferenceFailure(f"{what}: the output is at no rail before the first input "
                                   f"edge ({value_at(t, vout, tm['t0']):.4g} V)")
        mid = _rail(value_at(t, vout, tm["t1"]), p.vdd)
        end = _rail(value_at(t, vout, tm["tend"]), p.vdd)
        if mid is not None and end is not None:
            break
        if attempt == settle_tries:
            raise ReferenceFailure(f"{what}: output not settled within 1% of the rail after "
                                   f"{settle_tries} doublings of the window ({settle:.4g} s)")
        settle *= 2.0
    if mid == start or end != start:
        raise ReferenceFailure(f"{what}: the output does not follow the input (levels "
                               f"{start}, {mid}, {end} before, between and after its edges)")
    # the output edge each input edge made, from the waveform
    out_r = "rise" if mid == 1 else "fall"
    out_f = "rise" if end == 1 else "fall"
    want = output_for(cell, related_pin, state, 1)
    if mid != want:
        raise ReferenceFailure(f"{what}: the simulated output after the input rises is {mid}, "
                               f"the reference's function {cell.function!r} gives {want}")
    d_r, tr_r = edge_measure(t, vin, vout, p.vdd, th, "rise", out_r, tm["t0"], what)
    d_f, tr_f = edge_measure(t, vin, vout, p.vdd, th, "fall", out_f, tm["t1"], what)
    for name, x in ((f"{out_r} transition", tr_r), (f"{out_f} transition", tr_f)):
        if x * th.slew_derate < min_steps_per_edge * max_step:
            raise ReferenceFailure(f"{what}: {name} {x:.4g} s spans fewer than "
                                   f"{min_steps_per_edge} of the fixed steps ({max_step:.3g} s); "
                                   "call with a finer max step")
    vals = {f"cell_{out_r}": d_r, f"{out_r}_transition": tr_r,
            f"cell_{out_f}": d_f, f"{out_f}_transition": tr_f}
    # the charge while the input crosses its slew thresholds, over that voltage step
    c_rise = input_capacitance(t, iin, p.vdd, tm["t0"], tm["t1"], "rise", what, vin, th)
    c_fall = input_capacitance(t, iin, p.vdd, tm["t1"], tm["tend"], "fall", what, vin, th)
    return CellMeasurement(
        cell=cell.name, flavour=flavour, related_pin=related_pin, pin=cell.output,
        state=dict(state), when=when_of(state), vdd=p.vdd, temp=p.temp, slew=p.slew,
        load=p.load, out_edge_for_input_rise=out_r, out_edge_for_input_fall=out_f,
        cell_rise=vals["cell_rise"] / 1e-9, cell_fall=vals["cell_fall"] / 1e-9,
        rise_transition=vals["rise_transition"] / 1e-9,
        fall_transition=vals["fall_transition"] / 1e-9,
        rise_capacitance=c_rise / 1e-12, fall_capacitance=c_fall / 1e-12,
        max_step_ps=max_step / 1e-12, settle_ns=settle / 1e-9, driver=driver_text,
    )


# --------------------------------------------------------------- the calls
def _jobs(jobs) -> int:
    k = config.jobs() if jobs is None else int(jobs)
    if k < 1:
        raise ValueError(f"jobs={jobs!r}: at least one ngspice process is needed")
    return k


def _map(fn, items, jobs: int) -> list:
    items = list(items)
    if jobs == 1 or len(items) <= 1:
        return [fn(x) for x in items]
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(fn, items))


def _check_state(cell: RefCell, related_pin: str, state) -> dict:
    states = sensitising_states(cell, related_pin)
    if state is None:
        if len(states) != 1:
            raise ValueError(f"{cell.name} pin {related_pin} has {len(states)} sensitising "
                             f"states {states}: name one with state=")
        return dict(states[0])
    given = {q: int(v) for q, v in dict(state).items()}
    ordered = {q: given[q] for q in cell.inputs if q in given}
    if set(given) != set(cell.inputs) - {related_pin} or ordered not in states:
        raise ValueError(f"{cell.name} pin {related_pin}: state {state} is not a sensitising "
                         f"state; they are {states}")
    return ordered


def resolve_drivers(driver, vts, thresholds: Thresholds, *, kit: Kit, work, process: str,
                    jobs: int, max_step_ps: float, flavour: str = "std") -> dict:
    """{vt_key: (input shape or None for a ramp, text naming it)} for each (vdd, temp).

    driver: "own" (the reference's own driver edge, measured at each (vdd, temp): the
    flavour's own INV_X1 driving an INV_X1 of the same flavour),
    "ramp" (a linear ramp), an object with levels/rise/fall (used as is at every
    point), or a dict {vt_key: such an object} (one per supply and temperature)."""
    vts = sorted({vt_key(v, t) for v, t in vts})
    if isinstance(driver, str):
        if driver == "ramp":
            return {k: (None, "linear ramp") for k in vts}
        if driver == "own":
            edges = _map(lambda k: measure_driver(k[0], k[1], thresholds, flavour=flavour,
                                                  kit=kit, work=work, process=process,
                                                  max_step_ps=max_step_ps),
                         vts, jobs)
            return {k: (e, f"own driver edge: {e.source}") for k, e in zip(vts, edges)}
        raise ValueError(f"driver={driver!r}: expected 'own', 'ramp' or a waveform")
    if isinstance(driver, dict):
        out = {}
        for k in vts:
            if k not in driver:
                raise KeyError(f"no driver waveform given at {k[0]:g} V, {k[1]:g} C")
            out.update(resolve_drivers(driver[k], [k], thresholds, kit=kit, work=work,
                                       process=process, jobs=jobs, max_step_ps=max_step_ps,
                                       flavour=flavour))
        return out
    if not all(hasattr(driver, a) for a in ("levels", "rise", "fall")):
        raise ValueError(f"driver={driver!r}: expected 'own', 'ramp' or an object with "
                         "levels, rise and fall")
    for e in ("rise", "fall"):
        rail_points(driver, e)                   # refuses a shape it can't use
    src = getattr(driver, "source", "") or type(driver).__name__
    return {k: (driver, f"given waveform: {src}") for k in vts}


def measure_cell(cell: str, points, thresholds: Thresholds, *, related_pin: str,
                 state: dict | None = None, flavour: str = "std", kit: Kit | None = None,
                 work: Path | None = None, process: str = config.PROCESS_CORNER,
                 jobs: int | None = None, driver="own", max_step_ps: float = 0.25,
                 settle_tries: int = 3, min_steps_per_edge: int = 20) -> list[CellMeasurement]:
    """Measure arc related_pin -> output of `cell` in one state at each point (vdd V,
    temp C, slew ns, load pF).

    state: {other input: 0|1}, one of sensitising_states(cell, related_pin); None
    means the only one (a pin with several raises ValueError).
    flavour: the threshold flavour of the cell's devices and sizes (reference.cells).
    driver: "own" (the reference's own measured driver edge at each point's supply and
    temperature, reference.driver: the flavour's own INV_X1 driving an INV_X1 of the
    same flavour), "ramp" (a linear ramp), an object with levels,
    rise and fall (e.g. a DriverWaveform read back from a Liberty; used as is), or a
    dict {(vdd, temp) rounded to 9 places: such an object}.
    Every point runs in its own ngspice process (`jobs` at a time).  A point that fails
    (ngspice error, short transient, a threshold never crossed, an output that does not
    settle within `settle_tries` doublings of its window, an output that does not
    switch as the reference's function says, an edge shorter than
    `min_steps_per_edge` fixed steps) raises ReferenceFailure naming it.
    """
    c = get_cell(cell)
    st = _check_state(c, related_pin, state)
    return _measure([(c, related_pin, st)], points, thresholds, flavour=flavour, kit=kit,
                    work=work, process=process, jobs=jobs, driver=driver,
                    max_step_ps=max_step_ps, settle_tries=settle_tries,
                    min_steps_per_edge=min_steps_per_edge)


def measure_every_state(cells, points, thresholds: Thresholds, *, pins=None,
                        flavour: str = "std", kit: Kit | None = None, work: Path | None = None,
                        process: str = config.PROCESS_CORNER, jobs: int | None = None,
                        driver="own", max_step_ps: float = 0.25, settle_tries: int = 3,
                        min_steps_per_edge: int = 20) -> list[CellMeasurement]:
    """measure_cell for every input pin (or those in `pins`) of each cell of `cells`
    (one name or several) and every sensitising state of each, at every point: cells
    in the order given, pins in the cell's order, states in sensitising_states'
    order, then points, every cell in `flavour`.  With driver="own" the driver edge is
    the flavour's own INV_X1 driving an INV_X1 of the same flavour, measured once per
    (vdd, temp); `jobs` ngspice processes run at a time over all of them."""
    names = [cells] if isinstance(cells, str) else list(cells)
    arcs = []
    for name in names:
        c = get_cell(name)
        for p in pins or ():
            if p not in c.inputs:
                raise KeyError(f"{c.name} has no input {p!r}; its inputs are {c.inputs}")
        arcs += [(c, pin, st) for pin in c.inputs if pins is None or pin in pins
                 for st in sensitising_states(c, pin)]
    return _measure(arcs, points, thresholds, flavour=flavour, kit=kit, work=work,
                    process=process, jobs=jobs, driver=driver, max_step_ps=max_step_ps,
                    settle_tries=settle_tries, min_steps_per_edge=min_steps_per_edge)


def _measure(arcs, points, thresholds: Thresholds, *, flavour, kit, work, process, jobs,
             driver, max_step_ps, settle_tries, min_steps_per_edge) -> list[CellMeasurement]:
    """arcs: [(RefCell, related pin, state)]; every arc at every point."""
    devices(flavour)
    kit = kit or get_kit()
    work = Path(work) if work else config.work_root()
    pts = [as_point(p) for p in points]
    k = _jobs(jobs)
    drivers = resolve_drivers(driver, [(p.vdd, p.temp) for p in pts], thresholds, kit=kit,
                              work=work, process=process, jobs=k, max_step_ps=max_step_ps,
                              flavour=flavour)
    arcs = [(flavour_cell(c, flavour), pin, st) for c, pin, st in arcs]
    max_step = max_step_ps * 1e-12

    def one(job):
        (c, pin, st), p = job
        shape, text = drivers[vt_key(p.vdd, p.temp)]
        return _measure_point(c, flavour, pin, st, p, thresholds, kit,
                              work / "reference" / c.name.lower(), process, max_step,
                              settle_tries, min_steps_per_edge, shape, text)

    return _map(one, [(a, p) for a in arcs for p in pts], k)
