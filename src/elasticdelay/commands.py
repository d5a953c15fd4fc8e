"""The commands behind `elasticdelay <step>`: each takes checked arguments from the
command line (elasticdelay.cli) and returns the exit status.

A mistake in the input found here (a model file that is missing or is not a model
file, a corner outside a model's fitted range, model files of two flavours, a model
whose tables no circuit gives) raises UsageError with one line naming the input; the
command line prints it and exits 2.  Anything else that goes wrong is a bug and keeps
its traceback.

Imports: this module imports elasticdelay.pipeline and elasticdelay.main_job; neither
imports it.
"""
from __future__ import annotations

from pathlib import Path

from .config import Corner


class UsageError(Exception):
    """A mistake in the input: one line naming the input and how it should look."""


def is_model_error(e: BaseException) -> bool:
    """True if `e` is, or derives from, a class named ModelError of the fit package
    (elasticdelay.fit and its modules): what reading a model file raises when the
    file is missing or is not a model file."""
    return any(c.__name__ == "ModelError" and c.__module__.startswith(__package__ + ".fit")
               for c in type(e).__mro__)


MODEL_FILE_HINT = ("a model file is what `elasticdelay characterise` writes: "
                   "<out>/models/<cell>_<flavour>.model.json.gz")


def cmd_header(kit_name: str) -> int:
    from .kit import get_kit
    from .liberty.header import read_header
    kit = get_kit(kit_name)
    h = read_header(kit.hd_liberty())
    for k, v in h.__dict__.items():
        print(f"{k}: {v}")
    return 0


def cmd_characterise(kit_name: str, cell: str, flavour: str, out: Path, grid: dict,
                     jobs: int | None, work: Path | None, family=None) -> int:
    from .kit import get_kit
    from .liberty.header import read_header
    from .pipeline import RunState, characterise, model_path
    from .runner import SessionRunner
    kit = get_kit(kit_name)
    header = read_header(kit.hd_liberty())
    state = RunState(out=out, kit=kit, header=header,
                     runner=SessionRunner(kit, work=work, jobs=jobs))
    grid = dict(grid)
    form = grid.pop("form", "spline")
    models = characterise(state, cell, flavour, grid, form=form, family=family)
    for m in models:
        print(f"model {m.cell}/{m.flavour} {m.related_pin}->{m.pin}: "
              f"{model_path(out, cell, flavour, form)}")
    print(f"ngspice sessions run: {state.runner.sessions_run}, points run: {state.runner.points_run}")
    return 0


def cmd_liberty(kit_name: str, model_files: list[Path], corner: Corner, out: Path) -> int:
    from .cells import get_cell
    from .characterise import library_at
    from .kit import get_kit
    from .liberty.header import read_header
    from .liberty.writer import LibertyWriteError, write_liberty
    from .pipeline import fitted_range, load_model
    models = []
    for p in model_files:
        try:
            models.append(load_model(p))
        except Exception as e:
            if not is_model_error(e):
                raise  # a bug, not the input: keep the traceback
            raise UsageError(f"--model {p}: {_one_line(e)} ({MODEL_FILE_HINT})") from None
    by_cell: dict = {}
    for p, m in zip(model_files, models):
        by_cell.setdefault((m.cell, m.flavour), []).append((p, m))
    flavours = sorted({f for _c, f in by_cell})
    if len(flavours) != 1:
        files = "; ".join(f"{p} ({m.flavour})" for ps in by_cell.values() for p, m in ps)
        raise UsageError(f"--model: one Liberty holds one flavour; the model files give "
                         f"{', '.join(flavours)}: {files}")
    for p, m in zip(model_files, models):
        (v0, v1), (t0, t1) = fitted_range(m)
        if not (v0 <= corner.vdd <= v1 and t0 <= corner.temp <= t1):
            raise UsageError(f"--corner {corner.vdd:g},{corner.temp:g}: outside the fitted "
                             f"range of {p}: supply {v0:g}..{v1:g} V, temperature "
                             f"{t0:g}..{t1:g} C")
    kit = get_kit(kit_name)
    header = read_header(kit.hd_liberty())
    cells_models = [(get_cell(c), [m for _p, m in pm]) for (c, _f), pm in by_cell.items()]
    lib = library_at(cells_models, flavours[0], corner, header,
                     [f"model files: {', '.join(str(p) for p in model_files)}"])
    try:
        write_liberty(lib, out)
    except LibertyWriteError as e:
        names = ", ".join(str(p) for p in model_files)
        raise UsageError(f"--model {names}: at {corner.name} the model gives a table the "
                         f"Liberty writer refuses: {_one_line(e)}; {out} not written") from None
    print(f"wrote {out}")
    return 0


def cmd_run(kit_name: str, out: Path, corner: Corner, jobs: int | None, work: Path | None,
            skip: set, sample: str = "full") -> int:
    """The main job; exit status by main_job.exit_status (0, 1, or 3 with --skip)."""
    from .main_job import exit_status, run_main, status_line
    command = ("elasticdelay run" + (f" --skip {','.join(sorted(skip))}" if skip else "")
               + (f" --sample {sample}" if sample != "full" else ""))
    state = run_main(kit_name, out, corner, jobs, work, skip, command=command, sample=sample)
    print(status_line(state))
    return exit_status(state)


def cmd_gate(kit_name: str, gate: str, out: Path, corner: Corner, jobs: int | None,
             work: Path | None) -> int:
    """One gate of the main job with the steps it needs; 0 only if every gate that ran
    passed."""
    from .main_job import exit_status, run_main, status_line
    state = run_main(kit_name, out, corner, jobs, work, set(), gate=gate)
    print(status_line(state))
    return exit_status(state)


def _one_line(e: BaseException) -> str:
    return " ".join(str(e).split())
