"""The main job on the default sample: every cell of every flavour's library
(config.SAMPLES["full"]: the six 1.8 V cells, config.LIBRARY_CELLS, in the std, lvt
and hvt flavours, and the g5v0d10v5 inverter; CI's fixed sample: config.SAMPLES["ci"])
characterised over its family's (V, T) sample with every arc and side-input state, its
models fitted and judged at unseen points (a cell that misses is left out of its
library), one Liberty per flavour written at its corner and at its ring corners, and
every gate run.  Writes a short report.

The job's steps are STEPS, in order; STEP_ACTIONS maps each to the function that runs
it (run_main takes another mapping, so that a test can put in steps that pass or
raise without ngspice).  exit_status turns a finished run into the command's exit
status:

* EXIT_PASS (0): every step asked for ran and every gate passed;
* EXIT_FAILED (1): a gate failed, or a step could not run (it raised, or a step it
  needs made nothing);
* EXIT_PARTIAL (3): every gate that ran passed, but steps were left out with --skip:
  not a full pass.  A single-gate command (`elasticdelay unseen` ...) leaves out the
  other steps by design and exits 0 when every gate that ran passed.

(2 is the command line's: a mistake in the input, elasticdelay.cli.)
This module imports elasticdelay.pipeline; the pipeline imports nothing of it.
"""
from __future__ import annotations

import datetime
import subprocess
import traceback
from dataclasses import dataclass
from pathlib import Path

from . import config
from .calc.paths import (chain_stages, propagate,
                         ring_period, ring_stages)
from .cells import INV_X1, get_cell
from .config import Corner
from .gates import (Item, Verdict, abs_error_item, judge_ring_periods, judge_whole_paths,
                    judge_worst, reported_worst)
from .kit import get_kit
from .liberty.header import read_header
from .pipeline import RunState, characterise, write_library
from .runner import SessionRunner, make_bench

REPO = Path(__file__).resolve().parents[2]
SAMPLE_DIR = REPO / "samples"

#: exit statuses of the job (see the module docstring)
EXIT_PASS = 0
EXIT_FAILED = 1
EXIT_PARTIAL = 3


def git_commit() -> str:
    """The repository's short commit, "+changes" when tracked files differ from it."""
    try:
        r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO,
                           capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=REPO, capture_output=True, text=True).stdout.strip()
        return (r.stdout.strip() or "unknown") + ("+changes" if dirty else "")
    except OSError:
        return "unknown"


# ---------------------------------------------------------------- the steps
def drivers_for(state: RunState, vts, flavour: str = "std") -> dict:
    """A flavour's characterisation input waveform at each (vdd, temp) of `vts`."""
    from .characterise import drivers_at
    return drivers_at(state.runner, state.kit, state.header, vts, flavour)


def driver_at(state: RunState, corner: Corner, flavour: str = "std"):
    from .decks import vt_key
    return drivers_for(state, [(corner.vdd, corner.temp)], flavour)[vt_key(corner.vdd, corner.temp)]


def points_per_arc(m) -> dict:
    """ngspice points one arc of the shipped sample costs: its comb_arc points, its
    pin-capacitance points and the driver-waveform points (one per (V, T), shared by
    every arc of every cell at that (V, T))."""
    nvt = len(m.v_levels) * len(m.t_levels)
    arc = nvt * len(m.slews) * len(m.loads)
    return {"arc": arc, "pin_cap": nvt, "driver": nvt, "total": arc + 2 * nvt}


def arc_labels(cell_name: str, flavour: str = "std") -> list[str]:
    """"CELL/flavour A->Y [B=1]" for each arc-state of a cell, in its models' order."""
    return [f"{cell_name}/{flavour} {a.label}" for a in get_cell(cell_name).arcs]


def sample_path(flavour: str, corner: Corner) -> Path:
    """The committed Liberty sample of a flavour at its written corner."""
    return SAMPLE_DIR / f"elasticdelay_{flavour}_{corner.name}.lib"


def step_characterise(state: RunState, sample: dict) -> None:
    """Every cell of `sample` (flavour -> cells) in its flavour, on its family's sample;
    the specification's form fitted on the same points (reported, not shipped)."""
    from .characterise import build_models, run_cells
    fig = {}
    for flavour, cells in sample.items():
        state.models[flavour] = {}
        state.spec_models[flavour] = {}
        state.local_models[flavour] = {}
        fam = config.family_of(flavour)       # once a flavour, passed on
        # every arc-state of the flavour's cells through one pool of the workers, once;
        # each form below is fitted on those values
        ran = run_cells(state.runner, [get_cell(n) for n in cells], flavour, state.kit,
                        state.header, fam)
        for name in cells:
            state.models[flavour][name] = characterise(state, name, flavour, family=fam,
                                                       measured=ran.get(name))
            # the same points: the specification's form (one quadratic per node over the
            # whole sample) and the local quadratic
            for form, into in (("quadratic", state.spec_models), ("local", state.local_models)):
                into[flavour][name] = build_models(state.runner, get_cell(name), flavour,
                                                   state.kit, state.header, form=form,
                                                   family=fam, measured=ran.get(name))
        m = state.models[flavour][cells[0]][0]
        fig[flavour] = {
            "sample": f"{len(m.v_levels)} supplies x {len(m.t_levels)} temperatures, "
                      f"{len(m.slews)} slews x {len(m.loads)} loads simulated; tables written "
                      f"{len(m.index_1)} x {len(m.index_2)}",
            "cells": {name: [a.label for a in get_cell(name).arcs] for name in cells},
            "arc_states": sum(len(ms) for ms in state.models[flavour].values()),
            "v_levels": m.v_levels, "t_levels": m.t_levels, "slews": m.slews, "loads": m.loads,
            "points_per_arc": points_per_arc(m)}
    state.figures["characterise"] = {"flavours": fig, "sessions_run": state.runner.sessions_run,
                                     "points_run": state.runner.points_run}


def library_cells(state: RunState, flavour: str = "std") -> list:
    """The cells a flavour's written library holds: every characterised cell of that
    flavour but those the unseen-point gate left out (state.left_out_cells)."""
    return [c for c in state.models.get(flavour, {})
            if (flavour, c) not in state.left_out_cells]


def step_liberty(state: RunState, plan) -> None:
    """One library per flavour at its corner and at its ring corners, holding every
    cell of that flavour that passed; parse-back of each; OpenSTA reads each, and each
    flavour's committed sample."""
    from .fit.vt_spline import FORM_TEXT
    from .liberty.check import check_liberty
    from .sta import sta_read
    from .tools import ToolError
    from .characterise import driver_convention
    items, held = [], {}
    for flavour in state.models:
        cells = library_cells(state, flavour)
        if not cells:
            items.append(Item(f"{flavour} library", 0, 0, float("inf"), 0, False,
                              "(no cell to write: every characterised cell was left out)"))
            continue
        m = state.models[flavour][cells[0]][0]
        notes = [f"{', '.join(cells)} ({flavour}) characterised by elasticdelay with ngspice on "
                 f"{state.kit.name} ({config.PROCESS_CORNER}) at supplies {list(m.v_levels)} V, "
                 f"temperatures {list(m.t_levels)} C, input slews {list(m.slews)} ns and loads "
                 f"{list(m.loads)} pF; model: {FORM_TEXT} (V0 = {m.v0:g} V); evaluated at this "
                 "corner", driver_convention(flavour)]
        gone = {c: why for (f, c), why in state.left_out_cells.items() if f == flavour}
        if gone:
            notes.append("left out (missed a gate): " + "; ".join(f"{c}: {why}" for c, why in gone.items()))
        cells_models = [(get_cell(c), state.models[flavour][c]) for c in cells]
        state.libs[flavour] = {}
        corners = list(plan.lib_corners(flavour))
        # the input waveform of the tables at each corner, declared in its library: every
        # corner of the flavour measured in one run of the driver bench (one session)
        from .decks import vt_key
        drivers = drivers_for(state, [(c.vdd, c.temp) for c in corners], flavour)
        for c in corners:
            path = write_library(state, cells_models, flavour, c, notes,
                                 driver=drivers[vt_key(c.vdd, c.temp)])
            state.libs[flavour][c.name] = path
            problems = check_liberty(path, state.header, c)
            items.append(Item(f"{path.name} parse-back", len(problems), 0, len(problems), 0,
                              not problems, "; ".join(problems[:5])))
        held[flavour] = cells
    state.verdicts.append(Verdict("Liberty parse-back (required groups and attributes)",
                                  bool(items) and all(i.ok for i in items), items,
                                  f"{len(items)} libraries checked; "
                                  + "; ".join(f"{f}: {', '.join(c)}" for f, c in held.items())))
    state.figures["liberty"] = {"cells": held,
                                "left_out": {f"{c}/{f}": why for (f, c), why in state.left_out_cells.items()},
                                "corners": {f: list(d) for f, d in state.libs.items()}}
    libs = [p for d in state.libs.values() for p in d.values()]
    # the committed sample of every flavour of the library, run this time or not
    samples = [sample_path(f, plan.corner_of(f)) for f in config.LIBRARY_FLAVOURS]
    # named by their place in the repository, as the report shows them
    missing = [str(p.relative_to(REPO)) for p in samples if not p.exists()]
    try:
        # a committed sample has its fresh library's name: a session of its own each
        names = sta_read(libs) if libs else []
        for p in samples:
            if p.exists():
                names += sta_read([p])
        ok = bool(libs) and not missing
        state.verdicts.append(Verdict("OpenSTA reads every Liberty with no error or warning", ok, [],
                                      f"read {names}" + (f"; committed samples missing: {missing}"
                                                         if missing else "")))
    except ToolError as e:
        state.verdicts.append(Verdict("OpenSTA reads every Liberty with no error or warning",
                                      False, [], str(e)[:2000]))


def _read(state: RunState, path: Path, corner: Corner):
    from .liberty.reader import read_library
    return read_library(path, state.header, corner)


def per_arc_rows(verdicts: dict) -> list:
    """The report's row of each arc-state of {label: (cell, Verdict)}: its worst value
    (by its share of the bound) and how many values fall outside."""
    rows = []
    for label, (_c, av) in verdicts.items():
        aw = reported_worst(av)
        rows.append({"arc": label, "worst": aw.error, "worst_item": aw.name,
                     "worst_limit": aw.limit, "worst_ratio": aw.ratio,
                     "outside": len(av.failures()), "values": len(av.items)})
    return rows


def step_unseen(state: RunState) -> None:
    """Every arc-state of every characterised cell of each flavour at its family's
    unseen points (fixed seed) and at the points of its sample's edge intervals
    (unseen.edge_points: the lowest and highest supply interval crossed with both
    temperature ends), against direct ngspice runs: two gates a flavour.  A cell with
    any value outside the bound at either is left out of its flavour's library
    (state.left_out_cells) and that flavour's gate fails."""
    from .characterise import run_benches
    from .unseen import edge_points, family_unseen, judge_unseen, judge_unseen_cells, model_values
    figs = {}
    for flavour, cells in state.models.items():
        fam = config.family_of(flavour)
        pts = family_unseen(fam)
        edge = [p for _n, p in edge_points(fam.fit_vdd, fam.fit_temp, fam.sim_slews, fam.sim_loads)]
        drivers = drivers_for(state, [(p.vdd, p.temp) for p in pts + edge], flavour)
        # every arc-state's points through one pool of the workers (run_benches)
        benches = [((name, arc.label), make_bench("comb_arc", get_cell(name), arc, flavour,
                                                  state.kit, state.header, state.runner.work,
                                                  driver=drivers))
                   for name, models in cells.items()
                   for arc, _m in zip(get_cell(name).arcs, models)]
        ran = dict(zip([k for k, _b in benches],
                       run_benches(state.runner, [(b, pts + edge) for _k, b in benches])))
        verdicts, spec_verdicts, local_verdicts, rows = {}, {}, {}, []
        edge_verdicts = {}
        for name, models in cells.items():
            cell = get_cell(name)
            spec = state.spec_models.get(flavour, {}).get(name) or [None] * len(models)
            local = state.local_models.get(flavour, {}).get(name) or [None] * len(models)
            for arc, m, sm, lm, label in zip(cell.arcs, models, spec, local,
                                             arc_labels(name, flavour)):
                both = ran[(name, arc.label)]
                sim, esim = both[:len(pts)], both[len(pts):]
                mv = [model_values(m, p) for p in pts]
                verdicts[label] = (name, judge_unseen(label, pts, mv, sim))
                edge_verdicts[label] = (name, judge_unseen(
                    f"{label} (edge intervals)", edge, [model_values(m, p) for p in edge], esim))
                if sm is not None:
                    # the specification's form at the same points: a figure, not a gate
                    spec_verdicts[label] = judge_unseen(f"{label} (the specification's form)", pts,
                                                        [model_values(sm, p) for p in pts], sim)
                if lm is not None:
                    # the local quadratic at the same points: a figure, not a gate
                    local_verdicts[label] = judge_unseen(f"{label} (the local quadratic)", pts,
                                                         [model_values(lm, p) for p in pts], sim)
                rows += [{"arc": label, "point": p.label(),
                          **{f"{k}_model": mv[j][k] for k in mv[j]},
                          **{f"{k}_ngspice": sim[j][k] for k in sim[j]}} for j, p in enumerate(pts)]
        v, left_out = judge_unseen_cells(verdicts)
        v.gate = v.gate.replace("unseen points,", f"unseen points, {flavour}:", 1)
        state.verdicts.append(v)
        ev, edge_left_out = judge_unseen_cells(edge_verdicts)
        ev.gate = ev.gate.replace("unseen points,", f"edge intervals of the sample, {flavour}:", 1)
        state.verdicts.append(ev)
        for c, why in edge_left_out.items():
            left_out[c] = f"{left_out[c]}; edge intervals: {why}" if c in left_out else \
                f"edge intervals: {why}"
        state.left_out_cells.update({(flavour, c): why for c, why in left_out.items()})
        ew = reported_worst(ev)
        edge_per_arc = per_arc_rows(edge_verdicts)
        w = reported_worst(v)
        per_arc = per_arc_rows(verdicts)
        spec = {}
        if spec_verdicts:
            items = [i for sv in spec_verdicts.values() for i in sv.items]
            sv = judge_worst("the specification's form at the unseen points", items)
            sw = reported_worst(sv)
            spec = {"spec_form_worst_item": sw.name, "spec_form_worst": sw.error,
                    "spec_form_worst_limit": sw.limit, "spec_form_worst_ratio": sw.ratio,
                    "spec_form_outside": len(sv.failures()), "spec_form_values": len(sv.items)}
        # the forms reported beside the shipped one, arc-state by arc-state: the worst
        # share of the bound and the values outside it
        forms = {}
        for key, fv in (("quadratic", spec_verdicts), ("local", local_verdicts)):
            for label, fvd in fv.items():
                fw = reported_worst(fvd)
                forms.setdefault(label, {})[key] = {"worst_ratio": fw.ratio, "worst": fw.error,
                                                    "outside": len(fvd.failures()),
                                                    "values": len(fvd.items)}
        lv = {}
        if local_verdicts:
            litems = [i for x in local_verdicts.values() for i in x.items]
            lw = reported_worst(judge_worst("the local quadratic at the unseen points", litems))
            lv = {"local_form_worst_item": lw.name, "local_form_worst": lw.error,
                  "local_form_worst_ratio": lw.ratio,
                  "local_form_outside": sum(not i.ok for i in litems),
                  "local_form_values": len(litems)}
        figs[flavour] = {
            "forms": forms, **lv,
            "seed": config.SEED_UNSEEN, "points": len(pts), "arc_states": len(verdicts),
            "worst": w.error, "worst_item": w.name, "worst_limit": w.limit, "worst_ratio": w.ratio,
            "per_arc": per_arc, "left_out": dict(left_out), **spec, "rows": rows,
            "edge": {"points": len(edge), "worst": ew.error, "worst_item": ew.name,
                     "worst_limit": ew.limit, "worst_ratio": ew.ratio, "per_arc": edge_per_arc,
                     "outside": len(ev.failures()), "values": len(ev.items)}}
    state.figures["unseen"] = figs


def step_eq2(state: RunState) -> None:
    """The paper's eq. 2, exactly (fit.eq2), on every arc-state of every characterised
    cell: fitted to its own fit.eq2.EQ2_POINTS random operating points over the family's
    box (characterise.build_eq2_models; each point run directly, with its own driver
    waveform; its pin's capacitance fitted to the shipped form's pin-capacitance
    points, none of its own), its model files written beside the shipped form's,
    and judged at the same fixed-seed unseen points the shipped form is judged on, arc-
    state by arc-state: its worst and median error beside the shipped form's, and its
    cost in ngspice points an arc.  A figure, not a gate (UNMET.md holds it)."""
    import numpy as np

    from .characterise import eq2_box
    from .fit.eq2 import EQ2_POINTS, EQ2_SEED
    from .unseen import family_unseen, judge_unseen, model_values
    figs = {}
    for flavour, cells in state.models.items():
        fam = config.family_of(flavour)
        pts = family_unseen(fam)
        drivers = drivers_for(state, [(p.vdd, p.temp) for p in pts], flavour)
        rows = []
        for name, models in cells.items():
            cell = get_cell(name)
            eq2 = characterise(state, name, flavour, form="eq2", family=fam)
            for arc, m, e, label in zip(cell.arcs, models, eq2, arc_labels(name, flavour)):
                bench = make_bench("comb_arc", cell, arc, flavour, state.kit, state.header,
                                   state.runner.work, driver=drivers)
                sim = state.runner.run(bench, pts)   # the unseen step's points (cached)
                row = {"arc": label}
                for key, model in (("shipped", m), ("eq2", e)):
                    v = judge_unseen(f"{label} ({key})", pts, [model_values(model, p) for p in pts], sim)
                    errs = np.array([i.error for i in v.items], float)
                    w = reported_worst(v)
                    row[key] = {"worst": w.error, "worst_item": w.name, "worst_ratio": w.ratio,
                                "median": float(np.median(errs)) if errs.size else float("nan"),
                                "outside": len(v.failures()), "values": len(v.items)}
                rows.append(row)
        figs[flavour] = {"per_arc": rows, "points": len(pts), "seed_unseen": config.SEED_UNSEEN,
                         "eq2_points": EQ2_POINTS, "eq2_seed": EQ2_SEED, "box": eq2_box(fam),
                         # ngspice points an arc-state: its own arc points; its pin's
                         # capacitance is the shipped form's pin-capacitance points (none of
                         # its own: characterise.eq2_pin_caps); the driver points are shared
                         # by every arc-state of the flavour
                         "points_per_arc": {"arc": EQ2_POINTS, "pin_cap": 0,
                                            "driver": EQ2_POINTS,
                                            "total": 2 * EQ2_POINTS}}
    state.figures["eq2"] = figs


def declared_driver(lib):
    """The DriverShape a written library declares (its normalized_driver_waveform),
    rebuilt from what was read back; ValueError when it declares none."""
    from .decks import DriverShape
    if lib.driver is None:
        raise ValueError(f"{lib.name}: the library declares no normalized_driver_waveform")
    d = lib.driver.without_rails()
    return DriverShape(tuple(d.levels), tuple(d.rise), tuple(d.fall),
                       source=f"read back from {lib.name}")


def reference_points(corner: Corner, flavour: str = "std") -> list:
    """The reference check's points at the corner: every (slew, load) of the flavour's
    family's reference_slew_load (off the written grid in both axes, the last in the
    last interval of each), and its pin-capacitance condition (also off the grid),
    where the input capacitances are compared."""
    fam = config.family_of(flavour)
    sl = list(fam.reference_slew_load) + [(fam.pin_cap_slew, fam.pin_cap_load)]
    return [(corner.vdd, corner.temp, s, l) for s, l in sl]


def reference_measurements(state: RunState, libs: list, corner: Corner,
                           flavour: str = "std") -> list:
    """The independent reference (elasticdelay.reference: its own description of each
    cell's transistors in each flavour, its own decks, its own measurement of the
    driver edge, waveforms measured in Python) at reference_points(corner, flavour),
    for every cell any of `libs` holds, every input pin and every sensitising state
    the reference finds for it."""
    from .reference import Thresholds, measure_every_state
    names = []
    for lib in libs:
        names += [c.name for c in lib.cells if c.name not in names]
    return measure_every_state(names, reference_points(corner, flavour),
                               Thresholds.from_header(state.header), flavour=flavour,
                               kit=state.kit, work=state.runner.work, jobs=state.runner.jobs,
                               driver="own")


def step_reference(state: RunState, plan) -> None:
    """Every Liberty entry type of every cell and state of each flavour's written
    library, and of every flavour's committed sample (config.LIBRARY_FLAVOURS, whether
    characterised this run or not), against the independent reference at the flavour's
    corner."""
    from .refcheck import liberty_vs_reference
    figs, worst = {}, {}
    for flavour in dict.fromkeys(list(state.libs) + list(config.LIBRARY_FLAVOURS)):
        corner = plan.corner_of(flavour)
        fam = config.family_of(flavour)
        caps = dict(cap_slew=fam.pin_cap_slew, cap_load=fam.pin_cap_load)
        lib = (_read(state, state.libs[flavour][corner.name], corner)
               if flavour in state.libs else None)
        sample = sample_path(flavour, corner)
        slib = _read(state, sample, corner) if sample.exists() else None
        libs = [x for x in (lib, slib) if x is not None]
        refs = reference_measurements(state, libs, corner, flavour) if libs else []
        if lib is not None:
            v = liberty_vs_reference(lib, corner, refs, cells=[c.name for c in lib.cells],
                                     label=f"({flavour}) ", **caps)
            state.verdicts.append(v)
            worst.setdefault("written", {})[flavour] = worst_by_cell(
                v, f"({flavour}) ", [c.name for c in lib.cells], corner.name)
        if slib is None:
            state.verdicts.append(Verdict(f"committed Liberty sample vs independent simulation "
                                          f"({flavour})", False, [], f"missing {sample}"))
        else:
            state.verdicts.append(liberty_vs_reference(
                slib, corner, refs, label=f"committed sample ({flavour}) ",
                cells=[c.name for c in slib.cells], **caps))
        figs[flavour] = [r.as_dict() for r in refs]
    state.figures["reference"] = figs
    state.figures["reference_worst"] = worst.get("written", {})


def worst_by_cell(verdict: Verdict, label: str, cells: list, corner: str) -> dict:
    """{cell: figures} of one library's reference verdict: the values compared, how
    many fall outside, and the worst by its share of the limit (error / limit), with
    its item's name.  An item is the cell's when its name, after `label`, starts with
    the cell's name and a space.  A value whose share is not a finite number (an edge
    mismatch, error inf) is worst of all."""
    out = {}
    for cell in cells:
        items = [i for i in verdict.items if i.name.startswith(f"{label}{cell} ")]
        if not items:
            out[cell] = {"corner": corner, "values": 0, "outside": 0, "worst_item": "",
                         "worst_error": float("nan"), "worst_limit": float("nan"),
                         "worst_share": float("nan")}
            continue

        def share(i):
            r = i.error / i.limit if i.limit else float("inf")
            return r if r == r else float("inf")
        w = max(items, key=share)
        out[cell] = {"corner": corner, "values": len(items),
                     "outside": sum(not i.ok for i in items),
                     "worst_item": w.name[len(label):], "worst_error": w.error,
                     "worst_limit": w.limit, "worst_share": share(w)}
    return out


def step_chain(state: RunState, corner: Corner) -> None:
    """The 5-stage INV X1 chain of the std library: calculator vs OpenSTA stage by
    stage, and vs an ngspice transient of the transistor-level chain."""
    from .reference import Thresholds
    from .reference.benches import run_chain
    from .sta import sta_arrivals, script_path, write_sdc, sdc_units
    lib_path = state.libs["std"][corner.name]
    lib = _read(state, lib_path, corner)
    n = config.CHAIN_STAGES
    stages = chain_stages(INV_X1.name, n, config.CHAIN_LOAD)
    work = state.out / "sta"
    work.mkdir(parents=True, exist_ok=True)
    tu, cu = sdc_units(state.header)
    sdc = write_sdc(work / "chain5.sdc", config.CHAIN_SLEW, config.CHAIN_LOAD,
                    time_unit=tu, cap_unit=cu)
    sta = sta_arrivals(lib_path, script_path("chain5.v"), "chain5", sdc)
    sta_by_pin = {a.pin: a for a in sta}
    th = Thresholds.from_header(state.header)
    sim = run_chain(corner.vdd, corner.temp, config.CHAIN_SLEW, config.CHAIN_LOAD, th,
                    kit=state.kit, work=state.runner.work, driver=driver_at(state, corner))
    sta_items, path_rows, rows = [], [], []
    for in_edge in ("rise", "fall"):
        calc = propagate(lib, stages, in_edge, config.CHAIN_SLEW)
        for k, r in enumerate(calc):
            pin = f"X{k + 1}/Y"
            if pin not in sta_by_pin:
                sta_items.append(Item(f"chain {pin} input {in_edge}", r.arrival, float("nan"),
                                      float("inf"), config.CALC_STA_ABS_NS, False,
                                      "(OpenSTA reported no arrival at this pin)"))
                continue
            a = sta_by_pin[pin]
            sa = a.arrival_rise if r.out_edge == "rise" else a.arrival_fall
            ss = a.slew_rise if r.out_edge == "rise" else a.slew_fall
            for what, mine, theirs in (("arrival", r.arrival, sa), ("slew", r.out_slew, ss)):
                sta_items.append(abs_error_item(f"chain {pin} {r.out_edge} {what} (input {in_edge})",
                                                mine, theirs, config.CALC_STA_ABS_NS))
            rows.append({"input": in_edge, "stage": k + 1, "edge": r.out_edge,
                         "calc_arrival": r.arrival, "sta_arrival": sa,
                         "ngspice_arrival": sim.arrivals[in_edge][k],
                         "calc_slew": r.out_slew, "sta_slew": ss,
                         "ngspice_slew": sim.slews[in_edge][k]})
        path_rows.append({
            "path": "chain5", "input": in_edge, "calculator_ns": calc[-1].arrival,
            "ngspice_ns": sim.arrivals[in_edge][-1],
            "edges_match": [r.out_edge for r in calc] == list(sim.edges[in_edge]),
            "edges": "; ".join(f"stage {k + 1}: calculator {r.out_edge}, ngspice {e}"
                               for k, (r, e) in enumerate(zip(calc, sim.edges[in_edge]))
                               if r.out_edge != e)})
    state.verdicts.append(judge_worst(
        f"calculator vs OpenSTA stage by stage (|difference| <= {config.CALC_STA_ABS_NS:g} ns)",
        sta_items))
    state.verdicts.append(judge_whole_paths(path_rows))
    state.figures["chain"] = {"corner": corner.name, "slew": config.CHAIN_SLEW,
                              "load": config.CHAIN_LOAD, "rows": rows}


def step_ring(state: RunState, plan) -> None:
    """The closed 5-stage ring of each flavour's driver cell (INV X1 for the 1.8 V
    flavours) at the flavour's ring corners: the calculator's period on the library
    written at each corner against an ngspice transient of the transistor-level ring."""
    from .reference import Thresholds
    from .reference.benches import run_ring
    th = Thresholds.from_header(state.header)
    figs = {}
    for flavour in state.libs:
        cell = get_cell(config.family_of(flavour).driver_cell)
        rows = []
        for c in plan.ring_corners(flavour):
            lib = _read(state, state.libs[flavour][c.name], c)
            pred = ring_period(lib, ring_stages(cell.name, config.RING_STAGES), config.CHAIN_SLEW)
            sim = run_ring(c.vdd, c.temp, th, cell=cell, flavour=flavour,
                           stages=config.RING_STAGES, kit=state.kit, work=state.runner.work)
            rows.append({"flavour": flavour, "corner": c.name, "predicted_ns": pred.period,
                         "ngspice_ns": sim.period, "laps": pred.iterations})
        v = judge_ring_periods(rows, cell=f"{cell.name} ({flavour})")
        state.verdicts.append(v)
        figs[flavour] = rows
    state.figures["ring"] = figs


#: the designs step_yosys maps onto each 1.8 V library: (file, top, what, the paths
#: compared: None for the worst from any input to any output, else PathSpec fields)
YOSYS_DESIGNS = (
    ("rca4.v", "rca4", "4-bit ripple-carry adder", None),
    ("mux4.v", "mux4", "4-bit 4:1 multiplexer",
     tuple((f"sel[{k}]", e) for k in (0, 1) for e in ("rise", "fall"))),
)


def _yosys_library(state: RunState, flavour: str, corner: Corner) -> tuple:
    """(path, which) of the library a flavour's designs are mapped onto: this run's at
    the corner when the run characterised every cell of the 1.8 V library in that
    flavour (the main job; a cell the unseen gate left out is then absent), else the
    flavour's committed sample at the corner (CI's run characterises an inverter or
    two: too few function classes)."""
    run = set(state.models.get(flavour, {}))
    if set(config.LIBRARY_CELLS) <= run and corner.name in state.libs.get(flavour, {}):
        return state.libs[flavour][corner.name], f"this run's {flavour} library"
    path = sample_path(flavour, corner)
    if not path.exists():
        raise FileNotFoundError(f"committed sample {path} missing")
    return path, (f"the committed {flavour} sample (this run characterised "
                  f"{', '.join(sorted(run)) or 'no cell'} of {flavour})")


def step_yosys(state: RunState, corner: Corner) -> None:
    """The 4-bit ripple-carry adder (synthesis/rca4.v) and the 4-bit 4:1 multiplexer
    (synthesis/mux4.v) mapped by Yosys and ABC (with its gate sizing) onto each 1.8 V
    flavour's library (std, lvt, hvt; _yosys_library), timed by OpenSTA, and the
    calculator's arrival and slew compared with OpenSTA's at every pin of its worst
    rising-start and falling-start paths: the adder's from any input to any output,
    the multiplexer's from each select input to an output ending rising and falling
    (through MUX2 select pins, both edges).  Items are per flavour and design, so one
    flavour that fails fails the gate.  A mux mapping onto a library holding MUX2_X1
    must hold one; every cell of a library must be among its designs' mappings (a
    library without MUX2_X1, such as a committed sample written before it, is said
    so in the figures, not failed here)."""
    from dataclasses import asdict, replace
    from .liberty.reader import read_library
    from .mapped_path import PathSpec, mapped_path_check
    from .synthesis import design_path
    flavours = [f for f in config.LIBRARY_FLAVOURS if config.family_of(f).name == "1v8"]
    map_items, path_items_all, figs = [], [], {}
    for flavour in flavours:
        fig = figs[flavour] = {"designs": {}, "error": None}
        try:
            lib_path, which = _yosys_library(state, flavour, corner)
            held = [c.name for c in read_library(lib_path).cells]
        except Exception as e:  # noqa: BLE001 -- one flavour's failure is its items'
            fig["error"] = f"{type(e).__name__}: {e}"
            map_items.append(Item(f"{flavour}: library", 0, 0, float("inf"), 0, False,
                                  f"(no library to map onto: {str(e)[:300]})"))
            path_items_all.append(Item(f"{flavour}: no path timed", float("nan"), float("nan"),
                                       float("inf"), config.CALC_STA_ABS_NS, False,
                                       "(no library to map onto)"))
            continue
        fig.update(library=str(lib_path), which=which, library_cells=held)
        mapped: set = set()
        for vfile, top, what, paths in YOSYS_DESIGNS:
            work = state.out / "yosys" / flavour / top
            specs = None if paths is None else [PathSpec(from_port=p, to_edge=e) for p, e in paths]
            try:
                items, rows, res = mapped_path_check(lib_path, state.header, design_path(vfile),
                                                     top, work, config.CHAIN_SLEW,
                                                     config.CHAIN_LOAD, paths=specs)
            except Exception as e:  # noqa: BLE001
                fig["designs"][top] = {"what": what, "error": f"{type(e).__name__}: {e}"}
                map_items.append(Item(f"{flavour} {top}: mapped and timed", 0, 0, float("inf"), 0,
                                      False, f"(could not map or time: {str(e)[:300]})"))
                path_items_all.append(Item(f"{flavour} {top}: no path timed", float("nan"),
                                           float("nan"), float("inf"), config.CALC_STA_ABS_NS,
                                           False, f"({type(e).__name__})"))
                continue
            mapped |= set(res.cells)
            path_items_all += [replace(i, name=f"{flavour} {i.name}") for i in items]
            worst = max(max(r.arrival_error, r.slew_error) for r in rows)
            n_mux = res.cells.get("MUX2_X1", 0)
            fig["designs"][top] = {
                "what": what, "cells": dict(sorted(res.cells.items())), "route": res.route,
                "holds_mux2": n_mux > 0, "worst_abs_ns": worst,
                "paths": sorted({r.path for r in rows}),
                "rows": [asdict(r) for r in rows]}
            kinds = len(res.cells)
            map_items.append(Item(f"{flavour} {top}: cell kinds mapped", kinds, 1, 0 if kinds else 1,
                                  0, kinds >= 1, f"({', '.join(f'{k} x{v}' for k, v in sorted(res.cells.items()))} via {res.route})"))
            if top == "mux4":
                if "MUX2_X1" in held:
                    map_items.append(Item(f"{flavour} mux4: MUX2_X1 instances", n_mux, 1,
                                          0 if n_mux else 1, 0, n_mux >= 1))
                else:
                    fig["designs"][top]["note"] = "the library holds no MUX2_X1"
        missing = sorted(set(held) - mapped)
        fig["missing_cells"] = missing
        fig["all_cells"] = not missing and set(config.LIBRARY_CELLS) <= set(held)
        map_items.append(Item(f"{flavour}: cells of the library in no mapping", len(missing), 0,
                              len(missing), 0, not missing,
                              f"({', '.join(missing)})" if missing else ""))
    not_held = {f: sorted(set(config.LIBRARY_CELLS) - set(fig.get("library_cells", [])))
                for f, fig in figs.items() if "library_cells" in fig}
    summary = "; ".join(
        f"{f}: " + (fig["error"] if fig["error"] else ", ".join(
            f"{t} {d['cells'] if 'cells' in d else d.get('error', '?')}"
            for t, d in fig["designs"].items()))
        for f, fig in figs.items())
    if any(not_held.values()):
        summary += "; libraries lacking cells of the 1.8 V library (not mapped, not failed here): " \
                   + ", ".join(f"{f}: {', '.join(c)}" for f, c in not_held.items() if c)
    state.verdicts.append(Verdict(
        "Yosys maps the 4-bit adder and the 4-bit 4:1 multiplexer onto every 1.8 V library "
        "(std, lvt, hvt); a multiplexer mapping onto a library with MUX2_X1 holds one; every "
        "cell of each library is among its mappings; OpenSTA times them with no warning",
        bool(map_items) and all(i.ok for i in map_items), map_items, summary))
    state.verdicts.append(judge_worst(
        f"calculator vs OpenSTA along the mapped adder and 4:1 multiplexer on every 1.8 V "
        f"library, pin by pin, the multiplexer's paths through MUX2 select pins "
        f"(|difference| <= {config.CALC_STA_ABS_NS:g} ns)", path_items_all))
    std = figs.get("std", {})
    adder = std.get("designs", {}).get("rca4", {})
    state.figures["yosys"] = {
        "corner": corner.name, "input_transition": config.CHAIN_SLEW, "load": config.CHAIN_LOAD,
        "flavours": figs, "not_held": not_held,
        # the std adder's, as before the multiplexer and the other flavours
        "library": std.get("library"), "which": std.get("which"),
        "cells": adder.get("cells", {}), "route": adder.get("route"), "rows": adder.get("rows", [])}


def step_correlate(state: RunState) -> None:
    """sky130_fd_sc_hd__inv_2 (plain and extracted) and sky130_fd_sc_hd__nor2_1 (plain
    gated; extracted measured and reported, not gated: docs/correlation.md) against
    the kit's shipped tt tables (the kit's linear-ramp input, as its header names it)."""
    from .correlate import judge, markdown_summary, run_correlation, write_report
    from .correlate.kitcells import KIT_INV2, KIT_NOR2
    figs = {}
    for name, what in ((KIT_INV2, "plain and extracted medians"),
                       (KIT_NOR2, "plain medians; the extracted netlist reported, not gated")):
        res = run_correlation(kit=state.kit, header=state.header, runner=state.runner,
                              work=state.runner.work, cell_name=name)
        write_report(res, state.out / "correlation", name)
        v = judge(res, name)
        state.verdicts.append(Verdict(f"kit correlation of {name} ({what} against the shipped "
                                      f"tt tables)", v.passed, [], v.message))
        figs[name] = {"medians": {k: r.medians for k, r in res.items()},
                      "markdown": markdown_summary(res, v, name)}
    state.figures["correlation"] = {"medians": figs[KIT_INV2]["medians"],
                                    "markdown": "\n".join(f["markdown"] for f in figs.values()),
                                    "cells": figs}


# ---------------------------------------------------------------- the job
#: unseen runs before liberty: a cell that misses it is left out of the written library
STEPS = ("characterise", "unseen", "eq2", "liberty", "reference", "chain", "ring", "yosys",
         "correlate")
#: the steps each step needs made first (a single-gate command runs them with it)
NEEDS = {"characterise": (), "unseen": ("characterise",), "eq2": ("characterise",),
         "liberty": ("characterise",), "correlate": ()}
#: steps a named sample leaves to the main job, each with its reason (the report says so
#: under "Not run"; the run is still a full pass of that sample)
SAMPLE_LEAVES_OUT = {
    "ci": {"eq2": "left to the main job: eq. 2 costs 1,000 operating points an arc-state, "
                  "1,000 pin-capacitance points and 1,000 driver points a flavour (about "
                  "13,000 ngspice points on CI's sample, more than CI's time allows); CI tests "
                  "the step without ngspice (tests/test_eq2_step.py) and the form's fault "
                  "(tests/test_eq2_fault.py)"},
}
NEEDS.update({s: ("characterise", "liberty") for s in STEPS if s not in NEEDS})


@dataclass(frozen=True)
class Plan:
    """What the steps need besides the state: the run's corner and its sample."""

    corner: Corner                 # the 1.8 V flavours' written corner (reference, chain, yosys)
    sample: tuple                  # ((flavour, (cells...)), ...) characterised this run

    @property
    def flavours(self) -> list:
        return [f for f, _c in self.sample]

    def corner_of(self, flavour: str) -> Corner:
        """A flavour's written corner: the run's corner for the 1.8 V family, else its
        family's default corner."""
        fam = config.family_of(flavour)
        return self.corner if fam.name == "1v8" else Corner(*fam.default_corner)

    def ring_corners(self, flavour: str) -> tuple:
        return tuple(Corner(*c) for c in config.ring_corners(flavour))

    def lib_corners(self, flavour: str) -> tuple:
        """Every corner a flavour's Liberty is written at: its corner, then its ring
        corners."""
        c0 = self.corner_of(flavour)
        return (c0,) + tuple(c for c in self.ring_corners(flavour) if c.name != c0.name)


#: step name -> function(state, plan); run_main looks each up when it runs it
STEP_ACTIONS = {
    "characterise": lambda state, plan: step_characterise(state, dict(plan.sample)),
    "unseen": lambda state, plan: step_unseen(state),
    "eq2": lambda state, plan: step_eq2(state),
    "liberty": lambda state, plan: step_liberty(state, plan),
    "reference": lambda state, plan: step_reference(state, plan),
    "chain": lambda state, plan: step_chain(state, plan.corner),
    "ring": lambda state, plan: step_ring(state, plan),
    "yosys": lambda state, plan: step_yosys(state, plan.corner),
    "correlate": lambda state, plan: step_correlate(state),
}


def make_plan(corner: Corner, sample="full") -> Plan:
    """The run's plan: its corner and its sample (a name of config.SAMPLES, or a
    mapping flavour -> cells).  Each flavour known, each cell known, none twice; the
    std flavour with INV_X1 among its cells (the chain and the std ring are made of it)
    and each flavour's family driver cell among its cells (its ring)."""
    if isinstance(sample, str):
        if sample not in config.SAMPLES:
            raise ValueError(f"unknown sample {sample!r}; samples: {', '.join(config.SAMPLES)}")
        sample = config.SAMPLES[sample]
    out = []
    for flavour, cells in dict(sample).items():
        fam = config.family_of(flavour)  # KeyError naming an unknown flavour
        cells = tuple(cells)
        for c in cells:
            get_cell(c)  # KeyError naming the unknown cell
        if not cells or len(set(cells)) != len(cells):
            raise ValueError(f"{flavour} cells {list(cells)}: give each cell once, at least one")
        if fam.driver_cell not in cells:
            raise ValueError(f"{flavour} cells {list(cells)}: {fam.driver_cell} must be among "
                             "them (the ring is made of it)")
        out.append((flavour, cells))
    if "std" not in dict(out):
        raise ValueError("the std flavour must be in the sample (the chain and the Yosys "
                         "mapping use its library)")
    return Plan(corner, tuple(out))


def gate_skip(gate: str) -> set:
    """The steps a single-gate command leaves out: all but `gate` and what it needs."""
    if gate not in STEPS:
        raise ValueError(f"unknown step {gate!r}; steps: {', '.join(STEPS)}")
    return set(STEPS) - {gate, *NEEDS[gate]}


def exit_status(state: RunState) -> int:
    """The exit status of a finished run (see the module docstring)."""
    if any(not v.passed for v in state.verdicts):
        return EXIT_FAILED
    left_out = set(state.left_out)
    if any(name not in left_out for name, _why in state.not_run):
        return EXIT_FAILED  # a step that could not run, even with no verdict of its own
    if left_out and state.gate is None:
        return EXIT_PARTIAL
    if not state.verdicts:
        return EXIT_FAILED  # nothing was judged: never a pass
    return EXIT_PASS


def status_line(state: RunState) -> str:
    """One line: what the run's exit status says, for the terminal and the report."""
    command = state.figures.get("run", {}).get("command", "elasticdelay run")
    code = exit_status(state)
    n = len(state.verdicts)
    failed = [v.gate for v in state.verdicts if not v.passed]
    if code == EXIT_FAILED:
        if failed:
            what = f"{len(failed)} of {n} gates failed or could not run ({'; '.join(failed)})"
        elif state.verdicts:
            what = "a step could not run"
        else:
            what = "no gate ran"
        return f"{command}: {what}; exit {code}"
    if code == EXIT_PARTIAL:
        return (f"{command}: steps left out (--skip): {', '.join(state.left_out)}; this is "
                f"not a full pass (every one of the {n} gates that ran passed); exit {code}")
    if state.gate is not None:
        ran = [s for s in STEPS if s not in state.left_out]
        return (f"{command}: only the {state.gate} gate was run (steps run: {', '.join(ran)}); "
                f"every one of the {n} gates that ran passed; exit {code}")
    return f"{command}: every step ran and all {n} gates passed; exit {code}"


def _clock() -> tuple:
    """(wall seconds, CPU seconds of this process, CPU seconds of its finished children),
    CPU as user plus system.

    This process's figure (RUSAGE_SELF) holds every thread of it, the worker threads
    of SessionRunner and reference.measure among them.  The children's figure
    (RUSAGE_CHILDREN) holds each child once it has been waited for, with every
    descendant that child waited for in turn.  Every child a step starts is waited
    for before the step ends: ngspice by subprocess.run (SessionRunner._ngspice, and
    spicelib's run_function for the reference, chain and ring decks), sta and yosys
    by Popen.communicate (tools.run_tool; yosys waits for yosys-abc), the extraction
    tools by subprocess.run (correlate.extract); threads that run children are joined
    (ThreadPoolExecutor shutdown) before their step returns.  So the difference of
    two readings around a step counts the CPU of every child the step ran (a tool
    killed on a time-out is waited for, descendants it had not waited for are not;
    only the correlate step's magic extraction has a time-out).  A step that runs one
    single-threaded child at a time (chain, ring, yosys) shows CPU about equal to its
    wall time: this process or one child is busy at every moment."""
    import resource
    import time
    me = resource.getrusage(resource.RUSAGE_SELF)
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (time.monotonic(), me.ru_utime + me.ru_stime, ch.ru_utime + ch.ru_stime)


def run_main(kit_name: str, out: Path, corner: Corner, jobs, work, skip: set, *,
             gate: str | None = None, command: str | None = None, actions: dict | None = None,
             runner=None, sample="full") -> RunState:
    """Run the job's steps in order and write the report; return the run's state.

    skip: steps to leave out (reported as not run; the run is then not a full pass).
    gate: the one gate asked for by a single-gate command: every step but it and what
    it needs is left out (skip is then ignored).
    actions: step name -> function(state, plan), in place of STEP_ACTIONS.
    runner: the ngspice session runner, in place of a new SessionRunner(kit, work, jobs).
    sample: the flavours and cells to characterise and write: a name of config.SAMPLES
    ("full", the default; CI: "ci") or a mapping flavour -> cells.
    """
    from .report import write_report
    if gate is not None:
        skip = gate_skip(gate)
    unknown = set(skip) - set(STEPS)
    if unknown:
        raise ValueError(f"unknown steps to skip {sorted(unknown)}; steps: {', '.join(STEPS)}")
    actions = STEP_ACTIONS if actions is None else actions
    kit = get_kit(kit_name)
    header = read_header(kit.hd_liberty())
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    if runner is None:
        runner = SessionRunner(kit, work=work, jobs=jobs)
    state = RunState(out=out, kit=kit, header=header, runner=runner, gate=gate)
    state.figures["run"] = {"command": command or ("elasticdelay " + (gate or "run")),
                            "corner": corner.name,
                            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                            "commit": git_commit(), "seed": config.SEED_UNSEEN,
                            "sample": sample if isinstance(sample, str) else dict(sample),
                            "jobs": state.runner.jobs}
    plan = make_plan(corner, sample)
    needs_model = {"liberty", "unseen", "eq2", "reference", "chain", "ring", "yosys"}
    by_sample = SAMPLE_LEAVES_OUT.get(sample, {}) if isinstance(sample, str) else {}
    for name in STEPS:
        if name in by_sample and name not in skip:
            state.sample_left_out.append((name, by_sample[name]))
            continue
        if name in skip:
            why = (f"left out: only the {gate} gate was asked for" if gate is not None
                   else "left out: not asked for in this run (--skip)")
            state.not_run.append((name, why))
            state.left_out.append(name)
            continue
        if name in needs_model and not state.models:
            state.not_run.append((name, "no model: characterisation did not run or failed"))
            state.verdicts.append(Verdict(name, False, [], "could not run: no model"))
            continue
        if name in needs_model - {"liberty", "unseen", "eq2"} and not state.libs:
            state.verdicts.append(Verdict(name, False, [], "could not run: no Liberty written"))
            continue
        t0 = _clock()
        try:
            actions[name](state, plan)
        except Exception as e:  # a step that can't run is a failed gate
            state.verdicts.append(Verdict(f"{name} (could not run)", False, [],
                                          f"{type(e).__name__}: {e}"))
            state.figures.setdefault("errors", {})[name] = traceback.format_exc()
        finally:
            t1 = _clock()
            own, children = t1[1] - t0[1], t1[2] - t0[2]
            state.figures["run"].setdefault("steps", {})[name] = {
                "wall_s": round(t1[0] - t0[0], 1), "cpu_s": round(own + children, 1),
                "cpu_children_s": round(children, 1)}
    state.figures["run"]["result"] = status_line(state)
    state.figures["run"]["exit_status"] = exit_status(state)
    write_report(state)
    for v in state.verdicts:
        print(v.text())
    for name, why in state.not_run:
        print(f"[NOT RUN] {name}: {why}")
    return state
