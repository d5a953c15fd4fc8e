"""The main job on the default sample: INV X1 (std flavour) characterised over the
(V, T) sample, its model fitted, Liberty written at the requested corner and at the
ring corners, and every gate of the spine run.  Writes a short report.
"""
from __future__ import annotations

import datetime
import json
import subprocess
import traceback
from pathlib import Path

import numpy as np

from . import config
from .calc.paths import (PathError, arc_eval, chain_stages, find_arc, find_cell, propagate,
                         ring_period, ring_stages)
from .cells import INV_X1
from .characterise import DRIVER_CONVENTION
from .config import Corner
from .gates import Item, Verdict, abs_error_item, judge_worst, worst_error_item
from .kit import get_kit
from .liberty.header import read_header
from .pipeline import RunState, characterise, write_library
from .runner import SessionRunner, make_bench

REPO = Path(__file__).resolve().parents[2]
SAMPLE_DIR = REPO / "samples"


def _git_commit() -> str:
    try:
        r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO,
                           capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=REPO, capture_output=True, text=True).stdout.strip()
        return (r.stdout.strip() or "unknown") + ("+changes" if dirty else "")
    except OSError:
        return "unknown"


# ---------------------------------------------------------------- the steps
def drivers_for(state: RunState, vts) -> dict:
    """The characterisation's input waveform at each (vdd, temp) of `vts`."""
    from .characterise import drivers_at
    return drivers_at(state.runner, state.kit, state.header, vts)


def driver_at(state: RunState, corner: Corner):
    from .decks import vt_key
    return drivers_for(state, [(corner.vdd, corner.temp)])[vt_key(corner.vdd, corner.temp)]


def step_characterise(state: RunState) -> None:
    state.models = characterise(state, INV_X1.name, "std")
    m = state.models[0]
    state.figures["characterise"] = {
        "sample": f"{len(m.v_levels)} supplies x {len(m.t_levels)} temperatures, "
                  f"{len(m.index_1)} slews x {len(m.index_2)} loads",
        "v_levels": m.v_levels, "t_levels": m.t_levels,
        "sessions_run": state.runner.sessions_run, "points_run": state.runner.points_run,
    }


def step_liberty(state: RunState, corners: list[Corner]) -> None:
    from .liberty.check import check_liberty
    from .sta import StaError, sta_read
    notes = [f"INV_X1 std characterised by elasticdelay with ngspice on {state.kit.name} "
             f"({config.PROCESS_CORNER}); model: D quadratic in (Vdd, T) per grid point "
             f"and (V, T) patch, fitted on supplies {list(state.models[0].v_levels)} V and "
             f"temperatures {list(state.models[0].t_levels)} C; evaluated at this corner",
             DRIVER_CONVENTION]
    items = []
    for c in corners:
        path = write_library(state, [(INV_X1, state.models)], "std", c, notes)
        state.libs[c.name] = path
        problems = check_liberty(path, state.header, c)
        items.append(Item(f"{path.name} parse-back", len(problems), 0, len(problems), 0,
                          not problems, "; ".join(problems[:5])))
    state.verdicts.append(Verdict("Liberty parse-back (required groups and attributes)",
                                  all(i.ok for i in items), items,
                                  f"{len(items)} libraries checked"))
    libs = list(state.libs.values())
    sample = SAMPLE_DIR / f"elasticdelay_std_{corners[0].name}.lib"
    try:
        # the committed sample has the fresh corner library's name: a session of its own
        names = sta_read(libs)
        if sample.exists():
            names += sta_read([sample])
        ok = sample.exists()
        state.verdicts.append(Verdict("OpenSTA reads every Liberty with no error or warning", ok, [],
                                      f"read {names}" + ("" if ok else f"; committed sample {sample} missing")))
    except StaError as e:
        state.verdicts.append(Verdict("OpenSTA reads every Liberty with no error or warning",
                                      False, [], str(e)[:2000]))


def _read(state: RunState, path: Path, corner: Corner):
    from .liberty.check import read_library
    return read_library(path, state.header, corner)


def step_unseen(state: RunState) -> None:
    from .unseen import draw_unseen, judge_unseen, model_values
    pts = draw_unseen()
    m = state.models[0]
    drivers = drivers_for(state, [(p.vdd, p.temp) for p in pts])
    bench = make_bench("comb_arc", INV_X1, INV_X1.arcs[0], "std", state.kit, state.header,
                       state.runner.work, driver=drivers)
    sim = state.runner.run(bench, pts)
    mv = [model_values(m, p) for p in pts]
    v = judge_unseen("INV_X1/std A->Y", pts, mv, sim)
    state.verdicts.append(v)
    state.figures["unseen"] = {
        "seed": config.SEED_UNSEEN, "points": len(pts),
        "worst": max((i.error for i in v.items), default=float("nan")),
        "rows": [{"point": p.label(), **{f"{k}_model": mv[j][k] for k in mv[j]},
                  **{f"{k}_ngspice": sim[j][k] for k in sim[j]}} for j, p in enumerate(pts)],
    }


def liberty_vs_reference(lib, corner: Corner, cell: str, refs: list, rel=config.UNSEEN_REL,
                         abs_floor=config.UNSEEN_ABS_NS, label: str = "") -> Verdict:
    """Each Liberty entry type against an independent simulation at the corner.

    refs: reference.InvMeasurement list at (corner.vdd, corner.temp, slew, load).
    For each input edge the Liberty's prediction (output edge by its timing_sense,
    then the cell_ and _transition tables of that edge) is compared with the
    reference's measured output edge, delay and transition; the input pin's rise and
    fall capacitance and its capacitance (the larger) with the reference's.
    """
    items = []
    ctab = find_cell(lib, cell)
    arc = find_arc(ctab, "A", "Y")
    # the reference inverter: an input rise makes an output fall (the waveform's own
    # crossings say so: its measurement fails on any other edge)
    ref_out = {"rise": "fall", "fall": "rise"}
    for r in refs:
        where = f"V={r.vdd:g} T={r.temp:g} slew={r.slew:g} load={r.load:g}"
        for in_edge in ("rise", "fall"):
            e, d, s = arc_eval(arc, in_edge, r.slew, r.load)
            re_ = ref_out[in_edge]
            rd = getattr(r, f"cell_{re_}")
            rs = getattr(r, f"{re_}_transition")
            tag = f"{label}{cell} A->Y input {in_edge}"
            if e != re_:
                items.append(Item(f"{tag} output edge at {where}", 0, 1, float("inf"), 0, False,
                                  f"(Liberty gives output {e}, ngspice {re_})"))
            items.append(worst_error_item(f"{tag} delay at {where}", d, rd, rel, abs_floor))
            items.append(worst_error_item(f"{tag} output transition at {where}", s, rs, rel, abs_floor))
    cap = ctab.input_caps["A"]
    if refs:
        r = refs[0]
        items.append(worst_error_item(f"{label}{cell} pin A rise_capacitance", cap.rise,
                                      r.rise_capacitance, rel, 0.0))
        items.append(worst_error_item(f"{label}{cell} pin A fall_capacitance", cap.fall,
                                      r.fall_capacitance, rel, 0.0))
        items.append(worst_error_item(f"{label}{cell} pin A capacitance", cap.capacitance,
                                      max(r.rise_capacitance, r.fall_capacitance), rel, 0.0))
    return judge_worst(f"Liberty entries vs independent simulation {label}at {corner.name}", items)


def step_reference(state: RunState, corner: Corner) -> None:
    from .reference import Thresholds, measure_inv_x1
    th = Thresholds.from_header(state.header)
    pts = [(corner.vdd, corner.temp, s, l) for s, l in config.REFERENCE_SLEW_LOAD]
    refs = measure_inv_x1(pts, th, kit=state.kit, work=state.runner.work, jobs=state.runner.jobs,
                          driver=driver_at(state, corner))
    lib = _read(state, state.libs[corner.name], corner)
    state.verdicts.append(liberty_vs_reference(lib, corner, INV_X1.name, refs))
    sample = SAMPLE_DIR / f"elasticdelay_std_{corner.name}.lib"
    if not sample.exists():
        state.verdicts.append(Verdict("committed Liberty sample vs independent simulation", False,
                                      [], f"missing {sample}"))
    else:
        slib = _read(state, sample, corner)
        state.verdicts.append(liberty_vs_reference(slib, corner, INV_X1.name, refs,
                                                   label="committed sample "))
    state.figures["reference"] = [r.__dict__ for r in refs]


def step_chain(state: RunState, corner: Corner) -> None:
    from .reference import Thresholds
    from .reference.benches import run_chain
    from .sta import sta_arrivals, script_path, write_sdc, sdc_units
    lib_path = state.libs[corner.name]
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
    sta_items, path_items, rows = [], [], []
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
            if sim.edges[in_edge][k] != r.out_edge:
                path_items.append(Item(f"chain stage {k + 1} edge (input {in_edge})", 0, 1,
                                       float("inf"), 0, False,
                                       f"(calculator {r.out_edge}, ngspice {sim.edges[in_edge][k]})"))
        path_items.append(worst_error_item(f"chain5 whole path, input {in_edge}", calc[-1].arrival,
                                           sim.arrivals[in_edge][-1], config.PATH_REL, 0.0))
    state.verdicts.append(judge_worst(
        f"calculator vs OpenSTA stage by stage (|difference| <= {config.CALC_STA_ABS_NS:g} ns)",
        sta_items))
    state.verdicts.append(judge_worst(
        f"calculator vs ngspice over the whole chain (<= {config.PATH_REL:.0%})", path_items))
    state.figures["chain"] = {"corner": corner.name, "slew": config.CHAIN_SLEW,
                              "load": config.CHAIN_LOAD, "rows": rows}


def step_ring(state: RunState, corners: list[Corner]) -> None:
    from .reference import Thresholds
    from .reference.benches import run_ring
    th = Thresholds.from_header(state.header)
    items, rows = [], []
    for c in corners:
        lib = _read(state, state.libs[c.name], c)
        pred = ring_period(lib, ring_stages(INV_X1.name, config.RING_STAGES), config.CHAIN_SLEW)
        sim = run_ring(c.vdd, c.temp, th, stages=config.RING_STAGES, kit=state.kit,
                       work=state.runner.work)
        items.append(worst_error_item(f"ring of {config.RING_STAGES} INV_X1 at {c.name} period",
                                      pred.period, sim.period, config.PATH_REL, 0.0))
        rows.append({"corner": c.name, "predicted_ns": pred.period, "ngspice_ns": sim.period,
                     "laps": pred.iterations})
    state.verdicts.append(judge_worst(f"ring period vs ngspice (<= {config.PATH_REL:.0%})", items))
    state.figures["ring"] = rows


def step_yosys(state: RunState, corner: Corner) -> None:
    from .sta import script_path, sta_arrivals, write_sdc, sdc_units, yosys_map
    lib_path = state.libs[corner.name]
    work = state.out / "yosys"
    work.mkdir(parents=True, exist_ok=True)
    res = yosys_map(lib_path, script_path("inv_bank.v"), "inv_bank", work / "inv_bank_mapped.v")
    tu, cu = sdc_units(state.header)
    sdc = write_sdc(work / "inv_bank.sdc", config.CHAIN_SLEW, config.CHAIN_LOAD,
                    time_unit=tu, cap_unit=cu)
    arr = sta_arrivals(lib_path, res.netlist, "inv_bank", sdc)
    ok = bool(arr) and sum(res.cells.values()) > 0
    state.verdicts.append(Verdict("Yosys maps a small design on the written Liberty; OpenSTA times it",
                                  ok, [], f"cells {dict(res.cells)} via {res.route}; "
                                  f"{len(arr)} pins with arrivals"))


def step_correlate(state: RunState) -> None:
    """sky130_fd_sc_hd__inv_2, plain and extracted, against the kit's shipped tt tables
    (the kit's linear-ramp input, as its header names it)."""
    from .correlate import judge, markdown_summary, run_correlation, write_report
    res = run_correlation(kit=state.kit, header=state.header, runner=state.runner,
                          work=state.runner.work)
    write_report(res, state.out / "correlation")
    v = judge(res)
    state.verdicts.append(Verdict("kit correlation of sky130_fd_sc_hd__inv_2 (plain and extracted "
                                  "medians against the shipped tt tables)", v.passed, [], v.message))
    state.figures["correlation"] = {"medians": {k: r.medians for k, r in res.items()},
                                    "markdown": markdown_summary(res, v)}


# ---------------------------------------------------------------- the job
STEPS = ("characterise", "liberty", "unseen", "reference", "chain", "ring", "yosys", "correlate")


def run_main(kit_name: str, out: Path, corner: Corner, jobs, work, skip: set) -> RunState:
    from .report import write_report
    kit = get_kit(kit_name)
    header = read_header(kit.hd_liberty())
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    state = RunState(out=out, kit=kit, header=header,
                     runner=SessionRunner(kit, work=work, jobs=jobs))
    state.figures["run"] = {"command": "elasticdelay run", "corner": corner.name,
                            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                            "commit": _git_commit(), "seed": config.SEED_UNSEEN,
                            "jobs": state.runner.jobs}
    ring_corners = [Corner(*c) for c in config.RING_CORNERS]
    lib_corners = [corner] + [c for c in ring_corners if c.name != corner.name]
    actions = {
        "characterise": lambda: step_characterise(state),
        "liberty": lambda: step_liberty(state, lib_corners),
        "unseen": lambda: step_unseen(state),
        "reference": lambda: step_reference(state, corner),
        "chain": lambda: step_chain(state, corner),
        "ring": lambda: step_ring(state, ring_corners),
        "yosys": lambda: step_yosys(state, corner),
        "correlate": lambda: step_correlate(state),
    }
    needs_model = {"liberty", "unseen", "reference", "chain", "ring", "yosys"}
    for name in STEPS:
        if name in skip:
            state.not_run.append((name, "left out: not asked for in this run"))
            continue
        if name in needs_model and not state.models:
            state.not_run.append((name, "no model: characterisation did not run or failed"))
            state.verdicts.append(Verdict(name, False, [], "could not run: no model"))
            continue
        if name in needs_model - {"liberty"} and not state.libs:
            state.verdicts.append(Verdict(name, False, [], "could not run: no Liberty written"))
            continue
        try:
            actions[name]()
        except Exception as e:  # a step that can't run is a failed gate
            state.verdicts.append(Verdict(f"{name} (could not run)", False, [],
                                          f"{type(e).__name__}: {e}"))
            state.figures.setdefault("errors", {})[name] = traceback.format_exc()
    write_report(state)
    for v in state.verdicts:
        print(v.text())
    for name, why in state.not_run:
        print(f"[NOT RUN] {name}: {why}")
    return state
