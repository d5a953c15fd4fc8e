"""Command line: `elasticdelay <step>`.

    elasticdelay run            the main job on the default sample (INV X1 std at the
                                default corner): characterise, fit, write the Liberty,
                                and run every gate; writes a short report
    elasticdelay header         the kit header values the decks and the writer use
    elasticdelay characterise   sample and fit a cell (the model file)
    elasticdelay liberty        write a Liberty at a corner from a model file
    elasticdelay unmet          print the list of unmet figures
    elasticdelay unseen | reference | chain | ring | yosys | correlate
                                one gate of the main job alone (with the
                                characterisation and the Liberty it needs; cached runs
                                are not run again)
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import config


#: gates of the main job that can run alone
STEP_COMMANDS = ("unseen", "reference", "chain", "ring", "yosys", "correlate")


def _floats(text: str) -> tuple:
    return tuple(float(x) for x in text.split(",") if x.strip())


def _corner(text: str) -> config.Corner:
    v, t = _floats(text)
    return config.Corner(v, t)


def _grid_args(p: argparse.ArgumentParser) -> None:
    p.add_argument("--vdd-levels", type=_floats, default=config.FIT_VDD,
                   help="supply levels of the (V, T) sample, comma-separated (V)")
    p.add_argument("--temps", type=_floats, default=config.FIT_TEMP,
                   help="temperature levels of the (V, T) sample (C)")
    p.add_argument("--slews", type=_floats, default=config.SLEW_INDEX,
                   help="slew index of the tables (library time unit)")
    p.add_argument("--loads", type=_floats, default=config.LOAD_INDEX,
                   help="load index of the tables (library capacitance unit)")


def _grid(ns) -> dict:
    return dict(v_levels=ns.vdd_levels, t_levels=ns.temps, slews=ns.slews, loads=ns.loads)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="elasticdelay", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--kit", default=config.KIT_NAME, help="process kit under $PDK_ROOT")
    ap.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: cores)")
    ap.add_argument("--work", type=Path, default=None, help="run folders and cache")
    sub = ap.add_subparsers(dest="cmd", required=True)

    p = sub.add_parser("run", help="the main job on the default sample")
    p.add_argument("--out", type=Path, default=Path("results"))
    p.add_argument("--corner", type=_corner, default=config.Corner(*config.DEFAULT_CORNER),
                   help="V,T of the written Liberty (default %(default)s)")
    p.add_argument("--skip", default="", help="comma-separated steps not to run "
                   "(each is reported as not run)")

    sub.add_parser("header", help="print the kit header values")

    p = sub.add_parser("characterise", help="sample and fit a cell")
    p.add_argument("--cell", default="INV_X1")
    p.add_argument("--flavour", default="std")
    p.add_argument("--out", type=Path, default=Path("results"))
    _grid_args(p)

    p = sub.add_parser("liberty", help="write a Liberty at a corner from model files")
    p.add_argument("--model", type=Path, action="append", required=True)
    p.add_argument("--corner", type=_corner, required=True)
    p.add_argument("--out", type=Path, required=True, help="Liberty file to write")

    sub.add_parser("unmet", help="print the unmet list")

    for step in STEP_COMMANDS:
        p = sub.add_parser(step, help=f"the main job's {step} gate alone")
        p.add_argument("--out", type=Path, default=Path("results"))
        p.add_argument("--corner", type=_corner, default=config.Corner(*config.DEFAULT_CORNER))

    ns = ap.parse_args(argv)
    from .kit import KitError
    try:
        if ns.cmd == "unmet":
            print(Path(__file__).resolve().parents[2].joinpath("UNMET.md").read_text())
            return 0
        from . import pipeline
        if ns.cmd == "header":
            return pipeline.cmd_header(ns.kit)
        if ns.cmd == "characterise":
            return pipeline.cmd_characterise(ns.kit, ns.cell, ns.flavour, ns.out, _grid(ns),
                                             ns.jobs, ns.work)
        if ns.cmd == "liberty":
            return pipeline.cmd_liberty(ns.kit, ns.model, ns.corner, ns.out)
        if ns.cmd == "run":
            skip = {s.strip() for s in ns.skip.split(",") if s.strip()}
            return pipeline.cmd_run(ns.kit, ns.out, ns.corner, ns.jobs, ns.work, skip)
        if ns.cmd in STEP_COMMANDS:
            from .main_job import STEPS
            keep = {ns.cmd} | ({"characterise", "liberty"} if ns.cmd != "correlate" else set())
            return pipeline.cmd_run(ns.kit, ns.out, ns.corner, ns.jobs, ns.work,
                                    set(STEPS) - keep)
    except KitError as e:
        print(f"elasticdelay: {e}", file=sys.stderr)
        return 2
    return 1


if __name__ == "__main__":
    sys.exit(main())
