"""Cell -> deck -> run -> measurement -> fit: characterise a cell over the (V, T)
sample and the slew/load grid, and fit the shipped model; then the library tables at
any corner inside the fitted range.
"""
from __future__ import annotations

import itertools
from pathlib import Path

import numpy as np

from . import config
from .cells import Cell
from .config import Corner
from .decks import DriverShape, Point
from .fit.vt_quadratic import fit_model
from .fit.vt_spline import build_model
from .kit import Kit
from .liberty.header import KitHeader
from .liberty.tables import TABLES, ArcTables, CellTables, LibraryTables, PinCap
from .runner import SessionRunner, make_bench, measure_drivers


def sample_points(v_levels, t_levels, slews, loads) -> list[Point]:
    return [Point(float(v), float(t), float(s), float(l))
            for v, t, s, l in itertools.product(v_levels, t_levels, slews, loads)]


def drivers_at(runner: SessionRunner, kit: Kit, header: KitHeader, vts,
               flavour: str = "std", family: config.Family | None = None) -> dict:
    """The input waveform of the characterisation benches of a flavour at each (vdd,
    temp): the output edge of its family's driver cell (INV_X1 for the 1.8 V flavours)
    in that flavour, driving a copy of itself, measured at that supply and temperature
    ({vt_key: DriverShape}).  family: the flavour's, resolved by the caller (else
    looked up here)."""
    from .cells import get_cell
    fam = family or config.family_of(flavour)
    return measure_drivers(runner, get_cell(fam.driver_cell), flavour, kit, header, vts,
                           slew=fam.driver_ramp_slew, load=fam.driver_est_load)


def driver_shape(runner: SessionRunner, kit: Kit, header: KitHeader, vdd: float,
                 temp: float, flavour: str = "std") -> DriverShape:
    """The input waveform at one (vdd, temp)."""
    return next(iter(drivers_at(runner, kit, header, [(vdd, temp)], flavour).values()))


def driver_convention(flavour: str = "std", family: config.Family | None = None) -> str:
    """The input-waveform convention of a flavour's tables, as the library's notes and
    the model files state it."""
    d = (family or config.family_of(flavour)).driver_cell
    return (f"input waveform of every table: the edge of an {d} ({flavour}) output driving "
            f"an {d}, measured with ngspice at the table's own supply and temperature "
            "and scaled in time so that its slew-threshold time is the table's input "
            "transition (decks/driver.spice)")


#: the std flavour's convention (the text its libraries and model files carry)
DRIVER_CONVENTION = driver_convention("std")


def run_benches(runner, work: list) -> list:
    """The values of each (bench, points) of `work`, every bench's points through one
    pool of the runner's workers (SessionRunner.run_many: a worker that ends one
    bench's sessions takes another's); a runner without run_many (a test's stand-in)
    runs them one run() call each, in order."""
    many = getattr(runner, "run_many", None)
    if many is None:
        return [runner.run(b, p) for b, p in work]
    return many(work)


def arc_work(runner: SessionRunner, cell: Cell, arc, flavour: str, kit: Kit,
             header: KitHeader, v_levels, t_levels, slews, loads, driver,
             family: config.Family) -> list:
    """An arc-state's benches and points on the sample: [(its comb_arc bench, the
    grid's points), (its pin_cap bench, a point at each (V, T) at the family's
    pin-capacitance condition)]."""
    bench = make_bench("comb_arc", cell, arc, flavour, kit, header, runner.work, driver=driver)
    cbench = make_bench("pin_cap", cell, arc, flavour, kit, header, runner.work, driver=driver)
    return [(bench, sample_points(v_levels, t_levels, slews, loads)),
            (cbench, sample_points(v_levels, t_levels, [family.pin_cap_slew],
                                   [family.pin_cap_load]))]


def arc_samples(res: list, cres: list, v_levels, t_levels, slews, loads) -> tuple[dict, dict]:
    """arc_work's values as samples: (table -> (nV, nT, n1, n2) array, cap -> (nV, nT)
    array)."""
    shape = (len(v_levels), len(t_levels), len(slews), len(loads))
    samples = {n: np.array([r[n] for r in res], float).reshape(shape) for n in TABLES}
    cshape = (len(v_levels), len(t_levels))
    caps = {n: np.array([r[n] for r in cres], float).reshape(cshape)
            for n in ("rise_capacitance", "fall_capacitance")}
    return samples, caps


def characterise_arc(runner: SessionRunner, cell: Cell, arc, flavour: str, kit: Kit,
                     header: KitHeader, v_levels=config.FIT_VDD, t_levels=config.FIT_TEMP,
                     slews=config.SIM_SLEWS, loads=config.SIM_LOADS,
                     driver=None, family: config.Family | None = None) -> tuple[dict, dict]:
    """Measured samples: (table -> (nV, nT, n1, n2) array, cap -> (nV, nT) array).  The
    pin capacitance is measured at the flavour's family's pin-cap condition (family:
    resolved by the caller, else looked up here)."""
    fam = family or config.family_of(flavour)
    res, cres = run_benches(runner, arc_work(runner, cell, arc, flavour, kit, header, v_levels,
                                             t_levels, slews, loads, driver, fam))
    return arc_samples(res, cres, v_levels, t_levels, slews, loads)


def sample_grid(family: config.Family, grid: dict) -> tuple[list, list, list, list]:
    """(v_levels, t_levels, slews, loads) of a characterisation: `grid`'s where it
    names them, else the family's sample."""
    return ([float(x) for x in grid.get("v_levels", family.fit_vdd)],
            [float(x) for x in grid.get("t_levels", family.fit_temp)],
            [float(x) for x in grid.get("slews", family.sim_slews)],
            [float(x) for x in grid.get("loads", family.sim_loads)])


def run_cells(runner: SessionRunner, cells: list, flavour: str, kit: Kit, header: KitHeader,
              family: config.Family, **grid) -> dict:
    """Every arc-state of `cells` on the sample (build_models' benches and points),
    all through one pool of the runner's workers, so that a step's cells and arcs
    share them.  Returns {cell name: {arc label: (samples, caps)}} (arc_samples), what
    build_models takes as `measured` for each form it fits, so that no point is
    prepared or read again.  A runner without run_many (a test's stand-in) runs
    nothing here ({})."""
    if getattr(runner, "run_many", None) is None:
        return {}
    v_levels, t_levels, slews, loads = sample_grid(family, grid)
    driver = drivers_at(runner, kit, header, [(v, t) for v in v_levels for t in t_levels],
                        flavour, family=family)
    states = [(cell, arc) for cell in cells for arc in cell.arcs]
    got = runner.run_many([w for cell, arc in states
                           for w in arc_work(runner, cell, arc, flavour, kit, header, v_levels,
                                             t_levels, slews, loads, driver, family)])
    out: dict = {}
    for k, (cell, arc) in enumerate(states):
        out.setdefault(cell.name, {})[arc.label] = arc_samples(
            got[2 * k], got[2 * k + 1], v_levels, t_levels, slews, loads)
    return out


#: the model forms build_models can fit: the shipped one, the specification's
#: per-grid-point quadratic, and the paper's eq. 2 (fitted to random operating points,
#: not to the grid)
FORMS = ("spline", "quadratic", "eq2", "local")


def written_index(nodes, index) -> list:
    """The written table's index: `index` (a family's slew_index or load_index) where the
    simulated nodes span its range; else the nodes themselves (a reduced sample, such
    as the fault tests', writes the nodes it simulated)."""
    nodes = [float(x) for x in nodes]
    if nodes[0] <= index[0] * (1 + 1e-9) and nodes[-1] >= index[-1] * (1 - 1e-9):
        return [float(x) for x in index]
    return nodes


#: the fewest levels of each axis a model form needs: the spline interpolates between
#: at least two levels of every axis; the quadratic's V^2 and T^2 terms need three
#: supply and three temperature levels (with two, a least-squares fit would leave them
#: undetermined and pick one silently)
MIN_LEVELS = {"spline": {"supply": 2, "temperature": 2, "slew": 2, "load": 2},
              "quadratic": {"supply": 3, "temperature": 3, "slew": 2, "load": 2},
              # eq. 2 is fitted over the family's box; the grid's levels only bound it
              "eq2": {"supply": 2, "temperature": 2, "slew": 2, "load": 2},
              # the local quadratic: three levels of each around the corner
              "local": {"supply": 3, "temperature": 3, "slew": 2, "load": 2}}


def sample_problem(form: str, family: config.Family, v_levels, t_levels, slews,
                   loads) -> str | None:
    """What keeps `form` from being fitted on this sample, in one line (None: nothing),
    checked before any point runs: the fewest levels of each axis (MIN_LEVELS) and,
    for the spline, every supply above the family's V0."""
    if form not in FORMS:
        return f"unknown model form {form!r}; the forms are {', '.join(FORMS)}"
    for axis, levels, flag in (("supply", v_levels, "--vdd-levels"),
                               ("temperature", t_levels, "--temps"),
                               ("slew", slews, "--slews"), ("load", loads, "--loads")):
        need = MIN_LEVELS[form][axis]
        if len(levels) < need:
            return (f"{flag} {','.join(f'{x:g}' for x in levels)}: the {form} form needs at "
                    f"least {need} {axis} levels")
    v0 = family.spline_v0
    if form == "spline" and min(v_levels) <= v0:
        return (f"--vdd-levels {','.join(f'{x:g}' for x in v_levels)}: the spline form's "
                f"supply axis -1/(Vdd - {v0:g} V) needs every supply above {v0:g} V")
    return None


def fit_arc(form: str, cell: Cell, arc, flavour: str, v_levels, t_levels, slews, loads,
            samples: dict, caps: dict, meta: dict, family: config.Family):
    """One arc's model of the given form from its measured samples (the written index
    and the spline's V0 are the flavour's `family`'s)."""
    fam = family
    i1 = written_index(slews, fam.slew_index)
    i2 = written_index(loads, fam.load_index)
    if form == "spline":
        return build_model(cell.name, flavour, arc.related_pin, arc.pin, arc.sense, v_levels,
                           t_levels, slews, loads, samples, caps, index_1=i1, index_2=i2, meta=meta,
                           v0=fam.spline_v0)
    if form == "local":
        from .fit.vt_local_quadratic import build_local_model
        return build_local_model(cell.name, flavour, arc.related_pin, arc.pin, arc.sense,
                                 v_levels, t_levels, slews, loads, samples, caps, index_1=i1,
                                 index_2=i2, meta=meta)
    if form == "quadratic":
        return fit_model(cell.name, flavour, arc.related_pin, arc.pin, arc.sense, v_levels,
                         t_levels, slews, loads, samples, caps, meta=meta, patch_levels=None,
                         index_1=i1, index_2=i2)
    raise ValueError(f"unknown model form {form!r}; known: {FORMS}")


def build_models(runner: SessionRunner, cell: Cell, flavour: str, kit: Kit,
                 header: KitHeader, form: str = "spline", arcs=None,
                 family: config.Family | None = None, measured: dict | None = None,
                 **grid) -> list:
    """Characterise every arc of `cell` (or the arc-states `arcs`, of the cell's own) on
    the sample and fit the model `form` (grid: v_levels, t_levels, slews, loads: the
    simulated sample; by default the flavour's family's).  family: the flavour's,
    resolved where the command starts (else looked up here, once) and passed on to
    every step below.  measured: {arc label: (samples, caps)} of this cell on the same
    grid, as run_cells returns them (then nothing is run or read here); else the
    points run (or come from the cache) here."""
    if form not in FORMS:
        raise ValueError(f"unknown model form {form!r}; known: {FORMS}")
    fam = family or config.family_of(flavour)
    if form == "eq2":
        return build_eq2_models(runner, cell, flavour, kit, header, fam,
                                cell.arcs if arcs is None else arcs)
    v_levels, t_levels, slews, loads = sample_grid(fam, grid)
    problem = sample_problem(form, fam, v_levels, t_levels, slews, loads)
    if problem:
        raise ValueError(problem)
    arcs = list(cell.arcs if arcs is None else arcs)
    for arc in arcs:
        if arc not in cell.arcs:
            raise ValueError(f"{cell.name}: arc {getattr(arc, 'label', arc)!r} is not its own")
    if measured is None or any(a.label not in measured for a in arcs):
        driver = drivers_at(runner, kit, header, [(v, t) for v in v_levels for t in t_levels],
                            flavour, family=fam)
        # every arc-state's benches through one pool of the workers (run_benches)
        got = run_benches(runner, [w for arc in arcs
                                   for w in arc_work(runner, cell, arc, flavour, kit, header,
                                                     v_levels, t_levels, slews, loads, driver,
                                                     fam)])
        measured = {arc.label: arc_samples(got[2 * k], got[2 * k + 1], v_levels, t_levels,
                                           slews, loads) for k, arc in enumerate(arcs)}
    models = []
    for arc in arcs:
        samples, caps = measured[arc.label]
        meta = {"kit": kit.name, "process": config.PROCESS_CORNER,
                "netlist_sha256": cell.digest(flavour), "model_identity": kit.model_identity(),
                "header": header.source,
                "pin_cap_bench": {"slew": fam.pin_cap_slew, "load": fam.pin_cap_load},
                "driver": driver_convention(flavour, fam)}
        if arc.side_inputs:
            # the side-input state this arc was characterised in (Liberty's `when`)
            meta.update(side_inputs=[list(x) for x in arc.side_inputs], when=arc.when,
                        sdf_cond=arc.sdf_cond)
        models.append(fit_arc(form, cell, arc, flavour, v_levels, t_levels, slews, loads,
                              samples, caps, meta, fam))
    return models


def eq2_box(family: config.Family) -> dict:
    """The box eq. 2's operating points are drawn over: the family's supply and
    temperature range, and its written slew and load index's range."""
    return {"v": tuple(family.v_range), "t": tuple(family.t_range),
            "slew": (float(family.slew_index[0]), float(family.slew_index[-1])),
            "load": (float(family.load_index[0]), float(family.load_index[-1]))}


def eq2_pin_caps(runner: SessionRunner, cell: Cell, pin: str, flavour: str, kit: Kit,
                 header: KitHeader, v_levels, t_levels, driver,
                 family: config.Family) -> tuple[dict, np.ndarray, list]:
    """The capacitance of input pin `pin` at each (V, T) of the characterisation's
    sample (v_levels x t_levels), from the very points the shipped form measures there
    (characterise_arc's pin_cap benches and points, driven by the sample's `driver`,
    so that the run cache serves them): each arc-state of that pin on its own
    pin-capacitance bench (its side inputs held as the arc-state holds them), and for
    each edge the larger over those arc-states at each (V, T), as cell_tables takes a
    pin's capacitance.  Eq. 2 runs no pin-capacitance point of its own.  Returns
    ({cap: (n,) array}, the (n, 2) array of (V, T), the arc-states' labels)."""
    states = [a for a in cell.arcs if a.related_pin == pin]
    if not states:
        raise ValueError(f"{cell.name}: no arc-state has related pin {pin!r}")
    cpts = sample_points(v_levels, t_levels, [family.pin_cap_slew], [family.pin_cap_load])
    got = run_benches(runner, [(make_bench("pin_cap", cell, arc, flavour, kit, header,
                                           runner.work, driver=driver), cpts) for arc in states])
    caps = {n: np.max([[r[n] for r in cres] for cres in got], axis=0)
            for n in ("rise_capacitance", "fall_capacitance")}
    vts = np.array([(p.vdd, p.temp) for p in cpts], float)
    return caps, vts, [a.label for a in states]


def build_eq2_models(runner: SessionRunner, cell: Cell, flavour: str, kit: Kit,
                     header: KitHeader, family: config.Family, arcs) -> list:
    """The paper's eq. 2 for each arc-state of `arcs`: fit.eq2.EQ2_POINTS operating
    points drawn over the family's box (eq2_box) with fit.eq2.EQ2_SEED, each run
    directly (its driver waveform measured at its own supply and temperature), every
    arc-state's points through one pool of the workers; then lmfit's fit.  Its
    written index is the family's.

    The pin capacitance is the pin's, once per pin (eq2_pin_caps): the shipped form's
    own pin-capacitance points at the family's (V, T) sample, for each edge the larger
    over every arc-state of the cell with that related pin, fitted by eq. 2's form in
    (Vdd, T).  Eq. 2 runs no pin-capacitance point of its own: in a run that
    characterises the cell, the cache serves them (docs/model.md, "Eq. 2's pin
    capacitance")."""
    from .fit.eq2 import EQ2_POINTS, EQ2_SEED, build_eq2, operating_points
    box = eq2_box(family)
    theta = operating_points(EQ2_POINTS, EQ2_SEED, box["v"], box["t"], box["slew"], box["load"])
    pts = [Point(float(v), float(t), float(s), float(l)) for v, t, s, l in theta]
    arcs = list(arcs)
    for arc in arcs:
        if arc not in cell.arcs:
            raise ValueError(f"{cell.name}: arc {getattr(arc, 'label', arc)!r} is not its own")
    driver = drivers_at(runner, kit, header, sorted({(p.vdd, p.temp) for p in pts}), flavour,
                        family=family)
    v_levels = [float(x) for x in family.fit_vdd]
    t_levels = [float(x) for x in family.fit_temp]
    cap_driver = drivers_at(runner, kit, header, [(v, t) for v in v_levels for t in t_levels],
                            flavour, family=family)
    # every arc-state's eq. 2 points through one pool of the workers (run_benches)
    got = run_benches(runner, [(make_bench("comb_arc", cell, arc, flavour, kit, header,
                                           runner.work, driver=driver), pts) for arc in arcs])
    pin_caps: dict = {}     # related pin -> (caps, (V, T), arc-state labels): once per pin
    models = []
    for arc, res in zip(arcs, got):
        samples = {n: np.array([r[n] for r in res], float) for n in TABLES}
        if arc.related_pin not in pin_caps:
            pin_caps[arc.related_pin] = eq2_pin_caps(runner, cell, arc.related_pin, flavour, kit,
                                                     header, v_levels, t_levels, cap_driver,
                                                     family)
        caps, cap_theta, cap_states = pin_caps[arc.related_pin]
        meta = {"kit": kit.name, "process": config.PROCESS_CORNER,
                "netlist_sha256": cell.digest(flavour), "model_identity": kit.model_identity(),
                "header": header.source, "points": EQ2_POINTS, "seed": EQ2_SEED, "box": box,
                "pin_cap_bench": {"slew": family.pin_cap_slew, "load": family.pin_cap_load},
                "pin_cap_points": "the shipped form's, at the family's (V, T) sample",
                "pin_cap_states": cap_states,
                "driver": driver_convention(flavour, family)}
        if arc.side_inputs:
            meta.update(side_inputs=[list(x) for x in arc.side_inputs], when=arc.when,
                        sdf_cond=arc.sdf_cond)
        models.append(build_eq2(cell.name, flavour, arc.related_pin, arc.pin, arc.sense, box,
                                theta, samples, cap_theta, caps, family.slew_index,
                                family.load_index, meta=meta))
    return models


def library_name(flavour: str, corner: Corner) -> str:
    return f"elasticdelay_{flavour}_{corner.name}"


def cell_tables(cell: Cell, models: list, corner: Corner) -> CellTables:
    """The library tables of `cell` at `corner` from its arcs' models (one model per
    arc or arc-state, in the cell's arc order).

    Pin capacitances: for an input pin with several arcs, the largest value of each
    edge over them.  max_capacitance of each output pin: the largest load its tables
    were characterised at, over every arc and arc-state of that pin: the largest
    entry of the written load index (m.index_2).  The written index is what the
    library's tables cover; it never reaches past the simulated load nodes (m.loads):
    written_index takes config.LOAD_INDEX only where the nodes span it and the nodes
    themselves otherwise, SplineModel.validate refuses an index past the nodes, and
    an index past them is refused here (ValueError).  With the shipped sample both
    end at 0.1725 pF.
    """
    arcs = []
    caps: dict[str, list[PinCap]] = {}
    for m in models:
        t = m.tables(corner.vdd, corner.temp)
        arcs.append(ArcTables(m.related_pin, m.pin, m.sense, np.asarray(m.index_1),
                              np.asarray(m.index_2), t, when=m.meta.get("when") or None,
                              sdf_cond=m.meta.get("sdf_cond") or None))
        caps.setdefault(m.related_pin, []).append(
            PinCap(m.pin_cap("rise_capacitance", corner.vdd, corner.temp),
                   m.pin_cap("fall_capacitance", corner.vdd, corner.temp)))
    input_caps = {}
    for pin, lst in caps.items():
        # one pin with several arcs: the largest measured value of each edge
        input_caps[pin] = PinCap(max(c.rise for c in lst), max(c.fall for c in lst))
    max_cap: dict[str, float] = {}
    for m, a in zip(models, arcs):
        top = float(np.max(a.index_2))
        if top > float(np.max(m.loads)) * (1 + 1e-9):
            raise ValueError(f"{cell.name} arc {a.name}: the written load index reaches "
                             f"{top:g}, past the largest simulated load {float(np.max(m.loads)):g}")
        # the largest over every arc of the pin, whatever their order
        max_cap[a.pin] = max(max_cap.get(a.pin, top), top)
    return CellTables(name=cell.name, functions=dict(cell.functions), input_caps=input_caps,
                      arcs=arcs, pg_pins=cell.pg_pins, max_capacitance=max_cap)


def library_at(cells_models: list[tuple[Cell, list]], flavour: str, corner: Corner,
               header: KitHeader, notes: list[str] | None = None) -> LibraryTables:
    for _c, ms in cells_models:
        for m in ms:
            lo_v, hi_v = min(m.v_levels), max(m.v_levels)
            lo_t, hi_t = min(m.t_levels), max(m.t_levels)
            if not (lo_v <= corner.vdd <= hi_v and lo_t <= corner.temp <= hi_t):
                raise ValueError(f"corner {corner.name} is outside the fitted range "
                                 f"{lo_v}-{hi_v} V, {lo_t}..{hi_t} C")
    return LibraryTables(name=library_name(flavour, corner), corner=corner, header=header,
                         cells=[cell_tables(c, ms, corner) for c, ms in cells_models],
                         notes=list(notes or []))
