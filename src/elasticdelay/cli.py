"""Command line: `elasticdelay <step>`.

    elasticdelay run            the main job on the default sample (every cell of every
                                flavour's library: std, lvt, hvt and the g5v0d10v5
                                inverter): characterise, fit, write one Liberty per
                                flavour at its corner, and run every gate; writes a
                                short report
    elasticdelay header         the kit header values the decks and the writer use
    elasticdelay characterise   sample and fit a cell (the model file)
    elasticdelay liberty        write a Liberty at a corner from a model file
    elasticdelay unmet          print the list of unmet figures
    elasticdelay unseen | reference | chain | ring | yosys | correlate
                                one gate of the main job alone (with the
                                characterisation and the Liberty it needs; cached runs
                                are not run again)

--kit, --jobs and --work may stand before or after the step's name.

Exit status:
    0  every step asked for ran and every gate that ran passed (a single-gate command
       runs only its gate and the steps it needs)
    1  a gate failed, or a step could not run (a crash, a missing tool or file)
    2  a mistake in the input (an option, ELASTICDELAY_JOBS or ELASTICDELAY_WORK, a
       model file, a missing kit or tool): one line on stderr naming it
    3  `run --skip ...`: every gate that ran passed, but steps were left out, so this
       is not a full pass
"""
from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

from . import config

#: gates of the main job that can run alone
STEP_COMMANDS = ("unseen", "reference", "chain", "ring", "yosys", "correlate")
#: the exit status of a mistake in the input (argparse's own, for its errors)
EXIT_USAGE = 2
#: the exit status of a command that could not run to its end (a failed point)
EXIT_FAILED = 1
#: the steps of the main job (main_job.STEPS; checked equal by tests/test_cli.py)
JOB_STEPS = ("characterise", "unseen", "eq2", "liberty", "reference", "chain", "ring", "yosys",
             "correlate")
CORNER_FORM = "give supply and temperature as V,T in volts and degrees C, e.g. 1.2,55"
JOBS_FORM = "give the count of ngspice workers as a whole number of at least 1"


class InputError(Exception):
    """A mistake in the command line or the environment (one line, exit 2)."""


class Parser(argparse.ArgumentParser):
    """argparse with one-line errors: `<prog>: error: <what>` and a pointer to --help."""

    def error(self, message: str):  # noqa: D401 - argparse's hook
        self.exit(EXIT_USAGE, f"{self.prog}: error: {' '.join(message.split())} "
                              f"(see {self.prog} --help)\n")


# ---------------------------------------------------------------- value types
def _floats(text: str) -> tuple:
    try:
        vals = tuple(float(x) for x in text.split(",") if x.strip())
    except ValueError:
        raise argparse.ArgumentTypeError(
            f"{text!r} is not a list of numbers: give them comma-separated, e.g. 0.9,1.2,1.8") from None
    if not vals or not all(math.isfinite(v) for v in vals):
        raise argparse.ArgumentTypeError(
            f"{text!r} is not a list of finite numbers: give them comma-separated, e.g. 0.9,1.2,1.8")
    if any(b <= a for a, b in zip(vals, vals[1:])):
        raise argparse.ArgumentTypeError(f"{text!r}: the levels must be strictly increasing")
    return vals


def _positive_floats(text: str) -> tuple:
    vals = _floats(text)
    if vals[0] <= 0:
        raise argparse.ArgumentTypeError(f"{text!r}: every value must be above zero")
    return vals


def _corner(text: str) -> config.Corner:
    parts = text.split(",")
    try:
        v, t = (float(x) for x in parts)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a corner: {CORNER_FORM}") from None
    if not (math.isfinite(v) and math.isfinite(t)):
        raise argparse.ArgumentTypeError(f"{text!r} is not a corner: {CORNER_FORM}")
    return config.Corner(v, t)


def _jobs_value(text: str, what: str) -> int:
    try:
        n = int(text.strip())
    except ValueError:
        raise InputError(f"{what}: {text!r} is not a whole number; {JOBS_FORM}") from None
    if n < 1:
        raise InputError(f"{what}: {n} workers; {JOBS_FORM}")
    return n


def _jobs(text: str) -> int:
    try:
        return _jobs_value(text, "--jobs")
    except InputError as e:
        raise argparse.ArgumentTypeError(str(e).removeprefix("--jobs: ")) from None


# ---------------------------------------------------------------- checks after parsing
def _check_corner_in_range(c: config.Corner) -> None:
    (v0, v1), (t0, t1) = config.V_RANGE, config.T_RANGE
    if not (v0 <= c.vdd <= v1 and t0 <= c.temp <= t1):
        raise InputError(f"--corner {c.vdd:g},{c.temp:g}: outside the fitted range, supply "
                         f"{v0:g}..{v1:g} V and temperature {t0:g}..{t1:g} C; {CORNER_FORM}")


def _check_folder(path: Path, label: str) -> None:
    """`path` is a folder, or can be made as one (no file stands in the way).

    label: the input as the user gave it, e.g. "--work /tmp/x"."""
    p = Path(path)
    if p.exists() and not p.is_dir():
        raise InputError(f"{label}: is a file, not a folder; give a folder "
                         "(it is made if missing)")
    for a in p.absolute().parents:
        if a.exists():
            if not a.is_dir():
                raise InputError(f"{label}: {a} is a file, so the folder can't be made; "
                                 "give a folder")
            break


def _check_file_out(path: Path, label: str) -> None:
    """`path` can be written as a file: not a folder, no file in the way of its folder."""
    p = Path(path)
    if p.is_dir():
        raise InputError(f"{label}: is a folder; give the name of the file to write")
    for a in p.absolute().parents:
        if a.exists():
            if not a.is_dir():
                raise InputError(f"{label}: {a} is a file, so the file's folder can't be made")
            break


def _resolve_jobs(jobs: int | None) -> int | None:
    """--jobs, else a checked ELASTICDELAY_JOBS, else None (config: every core)."""
    if jobs is not None:
        return jobs
    env = os.environ.get("ELASTICDELAY_JOBS")
    if env is None or env == "":
        return None
    return _jobs_value(env, f"ELASTICDELAY_JOBS={env}")


def _resolve_work(work: Path | None) -> Path | None:
    if work is not None:
        _check_folder(work, f"--work {work}")
        return work
    env = os.environ.get("ELASTICDELAY_WORK")
    if env:
        _check_folder(Path(env), f"ELASTICDELAY_WORK={env}")
    return None


def _skip_set(text: str) -> set:
    skip = {s.strip() for s in text.split(",") if s.strip()}
    unknown = sorted(skip - set(JOB_STEPS))
    if unknown:
        raise InputError(f"--skip {text}: unknown step(s) {', '.join(unknown)}; the steps "
                         f"are {', '.join(JOB_STEPS)}")
    return skip


def _check_arcs(cell: str, labels) -> None:
    """--arc: each a label of one of the cell's arc-states."""
    from .cells import get_cell
    known = [a.label for a in get_cell(cell).arcs]
    for lab in labels or ():
        if lab not in known:
            raise InputError(f"--arc {lab!r}: {cell} has no such arc-state; its arc-states are "
                             f"{', '.join(repr(k) for k in known)}")


def _cell_family(cell: str, flavour: str) -> config.Family:
    """The family of `flavour`, which must build `cell` (its family's cells); else one
    line naming the flavours the cell is built in."""
    fam = config.family_of(flavour)
    if cell not in fam.cells:
        own = [f for f in config.FLAVOUR_FAMILY if cell in config.family_of(f).cells]
        raise InputError(f"--cell {cell} --flavour {flavour}: {cell} is not built in the "
                         f"{flavour} flavour; its flavours are {', '.join(own)}")
    return fam


def _sample_name(text: str) -> str:
    """--sample: a name of config.SAMPLES."""
    if text not in config.SAMPLES:
        raise InputError(f"--sample {text}: unknown sample; the samples are "
                         f"{', '.join(config.SAMPLES)}")
    return text


# ---------------------------------------------------------------- the parser
def _common_args(p: argparse.ArgumentParser, top: bool) -> None:
    # on the top parser with defaults; on each step's parser with no default, so that
    # an option given before the step's name is not overwritten
    d = (lambda v: v) if top else (lambda v: argparse.SUPPRESS)
    p.add_argument("--kit", default=d(config.KIT_NAME), help="process kit under $PDK_ROOT")
    p.add_argument("--jobs", type=_jobs, default=d(None),
                   help="ngspice workers, at least 1 (default: ELASTICDELAY_JOBS, else the cores)")
    p.add_argument("--work", type=Path, default=d(None),
                   help="folder of run folders and cache (default: ELASTICDELAY_WORK, else "
                        "$XDG_CACHE_HOME/elasticdelay)")


def _grid_args(p: argparse.ArgumentParser) -> None:
    # defaults: the flavour's own family's sample (config.Family), resolved in _grid
    p.add_argument("--vdd-levels", type=_positive_floats, default=None,
                   help="supply levels of the (V, T) sample, comma-separated (V; default: "
                        "the flavour's family's)")
    p.add_argument("--temps", type=_floats, default=None,
                   help="temperature levels of the (V, T) sample (C; default: the family's)")
    p.add_argument("--slews", type=_positive_floats, default=None,
                   help="input-slew nodes simulated at each (V, T) (library time unit; default: "
                        "the family's); the written index is the family's slew index where "
                        "they span it, else these")
    p.add_argument("--loads", type=_positive_floats, default=None,
                   help="load nodes simulated at each (V, T) (library capacitance unit; "
                        "default: the family's)")
    p.add_argument("--form", default="spline", choices=("spline", "quadratic", "eq2", "local"),
                   help="model form: spline (shipped), quadratic (the specification's "
                        "one quadratic in (Vdd, T) per node; reported, not shipped) or eq2 "
                        "(the paper's eq. 2, fitted to 1,000 random operating points over "
                        "the family's box, whatever the levels given; reported, not shipped) "
                        "or local (a quadratic in (Vdd, T) per node, fitted to the 3 x 3 "
                        "sample levels around the corner; studied, not shipped)")


def _grid(ns, fam: config.Family | None = None) -> dict:
    """The sample to characterise: each level given, else the flavour's own family's
    `fam` (the 1.8 V family for std, lvt, hvt; the 5 V family for g5v0d10v5)."""
    fam = fam or config.family_of(ns.flavour)
    pick = lambda given, default: tuple(default) if given is None else given  # noqa: E731
    return dict(v_levels=pick(ns.vdd_levels, fam.fit_vdd), t_levels=pick(ns.temps, fam.fit_temp),
                slews=pick(ns.slews, fam.sim_slews), loads=pick(ns.loads, fam.sim_loads),
                form=ns.form)


def parser() -> Parser:
    from .cells import ALL_CELLS, ALL_FLAVOURS
    ap = Parser(prog="elasticdelay", description=__doc__,
                formatter_class=argparse.RawDescriptionHelpFormatter)
    _common_args(ap, top=True)
    sub = ap.add_subparsers(dest="cmd", required=True, metavar="step")
    corner_help = "V,T: supply (V) and temperature (C), e.g. 1.2,55"

    p = sub.add_parser("run", help="the main job on the default sample: every cell of every "
                       "flavour's library (std, lvt, hvt, g5v0d10v5), one Liberty per flavour, "
                       "every gate")
    _common_args(p, top=False)
    p.add_argument("--out", type=Path, default=Path("results"))
    p.add_argument("--corner", type=_corner, default=config.Corner(*config.DEFAULT_CORNER),
                   help=f"{corner_help}; the written Liberty's corner (default "
                        f"{config.DEFAULT_CORNER[0]:g},{config.DEFAULT_CORNER[1]:g})")
    p.add_argument("--skip", default="", help="comma-separated steps not to run (each is "
                   f"reported as not run, and the run exits 3): {', '.join(JOB_STEPS)}")
    p.add_argument("--sample", default="full",
                   help="the flavours and cells characterised afresh: "
                        + "; ".join(f"{k}: " + ", ".join(f"{f} {'+'.join(c)}" for f, c in v.items())
                                    for k, v in config.SAMPLES.items())
                        + " (default full)")

    p = sub.add_parser("header", help="print the kit header values")
    _common_args(p, top=False)

    p = sub.add_parser("characterise", help="sample and fit a cell")
    _common_args(p, top=False)
    p.add_argument("--cell", default="INV_X1", choices=sorted(ALL_CELLS))
    p.add_argument("--flavour", default="std", choices=sorted(ALL_FLAVOURS))
    p.add_argument("--out", type=Path, default=Path("results"))
    p.add_argument("--arc", action="append", default=None, metavar="LABEL",
                   help="characterise only this arc-state of the cell, by its label, e.g. "
                        "'S->Y [A0=0 A1=1]' (repeatable; default: every arc-state)")
    _grid_args(p)

    p = sub.add_parser("liberty", help="write a Liberty at a corner from model files")
    _common_args(p, top=False)
    p.add_argument("--model", type=Path, action="append", required=True,
                   help="a model file written by `elasticdelay characterise` (repeatable)")
    p.add_argument("--corner", type=_corner, required=True,
                   help=f"{corner_help}; inside the models' fitted range")
    p.add_argument("--out", type=Path, required=True, help="Liberty file to write")

    sub.add_parser("unmet", help="print the unmet list")

    for step in STEP_COMMANDS:
        p = sub.add_parser(step, help=f"the main job's {step} gate alone")
        _common_args(p, top=False)
        p.add_argument("--out", type=Path, default=Path("results"))
        p.add_argument("--corner", type=_corner, default=config.Corner(*config.DEFAULT_CORNER),
                       help=corner_help)
    return ap


def _dispatch(ns) -> int:
    if ns.cmd == "unmet":
        print(Path(__file__).resolve().parents[2].joinpath("UNMET.md").read_text())
        return 0
    # every input is checked before anything runs
    jobs = _resolve_jobs(getattr(ns, "jobs", None)) if ns.cmd not in ("header", "liberty") else None
    work = _resolve_work(getattr(ns, "work", None)) if ns.cmd not in ("header", "liberty") else None
    if ns.cmd in ("run", *STEP_COMMANDS):
        _check_corner_in_range(ns.corner)
        _check_folder(ns.out, f"--out {ns.out}")
    if ns.cmd == "characterise":
        _check_folder(ns.out, f"--out {ns.out}")
        _check_arcs(ns.cell, ns.arc)
    if ns.cmd == "liberty":
        _check_file_out(ns.out, f"--out {ns.out}")
    skip = _skip_set(ns.skip) if ns.cmd == "run" else set()
    sample = _sample_name(ns.sample) if ns.cmd == "run" else "full"

    from . import commands
    if ns.cmd == "header":
        return commands.cmd_header(ns.kit)
    if ns.cmd == "characterise":
        # the flavour's family, resolved once here and passed on
        fam = _cell_family(ns.cell, ns.flavour)
        grid = _grid(ns, fam)
        from .characterise import sample_problem
        problem = sample_problem(grid["form"], fam, grid["v_levels"], grid["t_levels"],
                                 grid["slews"], grid["loads"])
        if problem:
            raise InputError(problem)
        if ns.arc:
            grid["arcs"] = tuple(ns.arc)
        return commands.cmd_characterise(ns.kit, ns.cell, ns.flavour, ns.out, grid, jobs, work,
                                         family=fam)
    if ns.cmd == "liberty":
        return commands.cmd_liberty(ns.kit, ns.model, ns.corner, ns.out)
    if ns.cmd == "run":
        return commands.cmd_run(ns.kit, ns.out, ns.corner, jobs, work, skip, sample)
    if ns.cmd in STEP_COMMANDS:
        return commands.cmd_gate(ns.kit, ns.cmd, ns.out, ns.corner, jobs, work)
    raise AssertionError(f"no command {ns.cmd!r}")  # argparse's choices prevent it


def main(argv: list[str] | None = None) -> int:
    ap = parser()
    ns = ap.parse_args(argv)
    from .commands import UsageError
    from .kit import KitError
    prog = f"elasticdelay {ns.cmd}"
    from .runner.errors import SimulationError
    try:
        return _dispatch(ns)
    except (InputError, UsageError, KitError) as e:
        # a mistake in the input: one line, no traceback; anything else is a bug and
        # keeps its traceback
        print(f"{prog}: error: {' '.join(str(e).split())}", file=sys.stderr)
        return EXIT_USAGE
    except SimulationError as e:
        # a point that failed (named: cell, flavour, arc, state, point, and why): the
        # command could not run to its end, a failure, not a bug; one line, exit 1
        print(f"{prog}: failed point: {' '.join(str(e).split())}", file=sys.stderr)
        return EXIT_FAILED


if __name__ == "__main__":
    sys.exit(main())
