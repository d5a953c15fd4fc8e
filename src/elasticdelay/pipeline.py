"""The steps of the main job, in the order data flows:
cell -> deck -> run -> measurement -> fit -> Liberty -> STA/calculator -> report.

Each step returns what it made and the verdicts of its gates; `cmd_run` runs them all
on the default sample and writes a short report.  A step that can't run (a missing
tool or file, a failed measurement) is a failed gate, never a pass or a silent skip.
"""
from __future__ import annotations

import json
import traceback
from dataclasses import dataclass, field
from pathlib import Path

from . import config
from .cells import get_cell
from .characterise import build_models, library_at
from .config import Corner
from .fit.vt_quadratic import VTModel
from .gates import Verdict
from .kit import get_kit
from .liberty.header import read_header
from .runner import SessionRunner


@dataclass
class RunState:
    out: Path
    kit: object
    header: object
    runner: SessionRunner | None = None
    models: list = field(default_factory=list)
    libs: dict = field(default_factory=dict)       # corner name -> Liberty path
    verdicts: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)    # report figures by step
    not_run: list = field(default_factory=list)    # (step, reason)


def cmd_header(kit_name: str) -> int:
    kit = get_kit(kit_name)
    h = read_header(kit.hd_liberty())
    for k, v in h.__dict__.items():
        print(f"{k}: {v}")
    return 0


def model_path(out: Path, cell: str, flavour: str) -> Path:
    return out / "models" / f"{cell}_{flavour}.model.json.gz"


def characterise(state: RunState, cell_name: str, flavour: str, grid: dict | None = None) -> list[VTModel]:
    cell = get_cell(cell_name)
    grid = grid or {}
    models = build_models(state.runner, cell, flavour, state.kit, state.header, **grid)
    mp = model_path(state.out, cell_name, flavour)
    mp.parent.mkdir(parents=True, exist_ok=True)
    # one arc per model file for a single-arc cell; several arcs: one file each
    for i, m in enumerate(models):
        p = mp if len(models) == 1 else mp.with_name(mp.name.replace(".model", f".arc{i}.model"))
        m.save(p)
    return models


def write_library(state: RunState, cells_models: list, flavour: str, corner: Corner,
                  notes: list[str] | None = None) -> Path:
    from .liberty.writer import write_liberty
    lib = library_at(cells_models, flavour, corner, state.header, notes)
    path = state.out / "liberty" / f"{lib.name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_liberty(lib, path)
    return path


def cmd_characterise(kit_name: str, cell: str, flavour: str, out: Path, grid: dict,
                     jobs: int | None, work: Path | None) -> int:
    kit = get_kit(kit_name)
    header = read_header(kit.hd_liberty())
    state = RunState(out=out, kit=kit, header=header,
                     runner=SessionRunner(kit, work=work, jobs=jobs))
    models = characterise(state, cell, flavour, grid)
    for m in models:
        print(f"model {m.cell}/{m.flavour} {m.related_pin}->{m.pin}: "
              f"{model_path(out, cell, flavour)}")
    print(f"ngspice sessions run: {state.runner.sessions_run}, points run: {state.runner.points_run}")
    return 0


def cmd_liberty(kit_name: str, model_files: list[Path], corner: Corner, out: Path) -> int:
    from .cells import get_cell as _gc
    from .liberty.writer import write_liberty
    kit = get_kit(kit_name)
    header = read_header(kit.hd_liberty())
    models = [VTModel.load(p) for p in model_files]
    by_cell: dict = {}
    for m in models:
        by_cell.setdefault((m.cell, m.flavour), []).append(m)
    flavours = {f for _c, f in by_cell}
    if len(flavours) != 1:
        raise SystemExit(f"one Liberty holds one flavour; got {sorted(flavours)}")
    cells_models = [(_gc(c), ms) for (c, _f), ms in by_cell.items()]
    lib = library_at(cells_models, flavours.pop(), corner, header,
                     [f"model files: {', '.join(str(p) for p in model_files)}"])
    out.parent.mkdir(parents=True, exist_ok=True)
    write_liberty(lib, out)
    print(f"wrote {out}")
    return 0


def cmd_run(kit_name: str, out: Path, corner: Corner, jobs: int | None, work: Path | None,
            skip: set) -> int:
    from .main_job import run_main
    state = run_main(kit_name, out, corner, jobs, work, skip)
    failed = [v for v in state.verdicts if not v.passed]
    return 1 if failed or state.not_run and not skip else 0
