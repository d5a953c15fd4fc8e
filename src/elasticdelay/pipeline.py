"""The pipeline's shared pieces, in the order data flows:
cell -> deck -> run -> measurement -> fit -> Liberty.

RunState (what a run has made so far), characterise (sample and fit a cell, write its
model files), write_library (a Liberty at a corner from models) and the model-file
helpers.  The main job (elasticdelay.main_job) and the commands
(elasticdelay.commands) import this module; it imports neither of them.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .cells import get_cell
from .characterise import build_models, library_at
from .config import Corner
from .fit.model_file import load_model as _load_model, save_model
from .runner import SessionRunner


@dataclass
class RunState:
    out: Path
    kit: object
    header: object
    runner: SessionRunner | None = None
    models: dict = field(default_factory=dict)       # cell name -> its arc models (shipped form)
    spec_models: dict = field(default_factory=dict)  # the specification's form, reported
    local_models: dict = field(default_factory=dict)  # the local quadratic, reported
    left_out_cells: dict = field(default_factory=dict)  # cell -> why it is not in the library
    libs: dict = field(default_factory=dict)       # corner name -> Liberty path
    verdicts: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)    # report figures by step
    not_run: list = field(default_factory=list)    # (step, reason)
    left_out: list = field(default_factory=list)   # steps not asked for (--skip, one gate)
    sample_left_out: list = field(default_factory=list)  # (step, why): the sample leaves it out
    gate: str | None = None                        # the one gate asked for, if only one


def model_path(out: Path, cell: str, flavour: str, form: str = "spline") -> Path:
    """<out>/models/<cell>_<flavour>.model.json.gz; a form other than the shipped one
    carries its name: <cell>_<flavour>.<form>.model.json.gz."""
    tag = "" if form == "spline" else f".{form}"
    return out / "models" / f"{cell}_{flavour}{tag}.model.json.gz"


def load_model(path):
    """A model file as written by `characterise`, of whichever form it holds (raises
    the fit module's ModelError)."""
    return _load_model(path)


def fitted_range(m) -> tuple[tuple[float, float], tuple[float, float]]:
    """((lowest, highest) supply in V, (lowest, highest) temperature in C) of a model."""
    return ((min(m.v_levels), max(m.v_levels)), (min(m.t_levels), max(m.t_levels)))


def characterise(state: RunState, cell_name: str, flavour: str, grid: dict | None = None,
                 form: str = "spline", family=None, measured: dict | None = None) -> list:
    """Sample and fit a cell (the shipped form, or form="quadratic": the
    specification's) and write its model files.  grid["arcs"], when given, names the
    arc-states (by label) to characterise, in place of every one; each model file of a
    cell with several arc-states carries the arc-state's index in the cell's arcs.
    measured: the cell's values, as characterise.run_cells returns them (build_models)."""
    cell = get_cell(cell_name)
    grid = dict(grid or {})
    labels = grid.pop("arcs", None)
    arcs = list(cell.arcs) if not labels else [a for a in cell.arcs if a.label in labels]
    if labels and len(arcs) != len(set(labels)):
        raise ValueError(f"{cell_name}: arc-states {sorted(set(labels) - {a.label for a in arcs})} "
                         f"are not its own")
    models = build_models(state.runner, cell, flavour, state.kit, state.header, form=form,
                          arcs=arcs, family=family, measured=measured, **grid)
    mp = model_path(state.out, cell_name, flavour, form)
    mp.parent.mkdir(parents=True, exist_ok=True)
    # one arc per model file for a single-arc cell; several arcs: one file each
    for a, m in zip(arcs, models):
        i = cell.arcs.index(a)
        p = mp if len(cell.arcs) == 1 else mp.with_name(mp.name.replace(".model", f".arc{i}.model"))
        save_model(m, p)
    return models


def write_library(state: RunState, cells_models: list, flavour: str, corner: Corner,
                  notes: list[str] | None = None, driver=None) -> Path:
    """A Liberty at `corner` from models; `driver` (a decks.DriverShape): the input
    waveform the tables were made with, declared in the library as its
    normalized_driver_waveform."""
    from .liberty.tables import DriverWaveform
    from .liberty.writer import write_liberty
    lib = library_at(cells_models, flavour, corner, state.header, notes)
    if driver is not None:
        lib.driver = DriverWaveform.from_shape(driver)
    path = state.out / "liberty" / f"{lib.name}.lib"
    write_liberty(lib, path)
    return path
