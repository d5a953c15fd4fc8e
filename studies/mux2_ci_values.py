"""Write tests/cases/mux2_reduced_sample.json: the values the main job measured for
MUX2_X1 in each 1.8 V flavour (config.MUX2_CI_FLAVOURS) at CI's reduced fixed sample
(config.MUX2_CI_SAMPLE), every arc-state, read from the main job's model files (the
shipped spline form holds the measured values at its nodes, elasticdelay.fit.vt_spline).
tests/test_mux2_reduced_sample.py characterises the same points afresh and compares
(gates.judge_rerun).

    python studies/mux2_ci_values.py <out> "<run>"

<out> is the main job's output folder (its models/MUX2_X1_<flavour>.arc<k>.model.json.gz,
one file per arc-state in the cell's arc order); <run> names the main-job run that
wrote them (command, date, commit).  Each point of the reduced sample must be a node
of the model's sample (else the script stops, naming it).
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from elasticdelay import config
from elasticdelay.cells import get_cell
from elasticdelay.fit.model_file import load_model
from elasticdelay.liberty.tables import TABLES

OUT = Path(__file__).resolve().parents[1] / "tests" / "cases" / "mux2_reduced_sample.json"
CELL = "MUX2_X1"


def node(levels, want: float, what: str) -> int:
    """The index of `want` among the model's `levels` (equal to 1e-9 relative)."""
    hits = [i for i, x in enumerate(levels) if abs(x - want) <= 1e-9 * abs(want)]
    if len(hits) != 1:
        sys.exit(f"{what} {want:g} is not a node of the model's sample {list(levels)}")
    return hits[0]


def main(out: str, run: str) -> None:
    s = config.MUX2_CI_SAMPLE
    arcs = get_cell(CELL).arcs
    points, caps = [], []
    for flavour in config.MUX2_CI_FLAVOURS:
        for k, arc in enumerate(arcs):
            path = Path(out) / "models" / f"{CELL}_{flavour}.arc{k}.model.json.gz"
            m = load_model(path)
            if (m.related_pin, m.meta.get("when")) != (arc.related_pin, arc.when):
                sys.exit(f"{path}: holds {m.related_pin} when {m.meta.get('when')!r}, not "
                         f"{arc.label}")
            for v in s["v_levels"]:
                a = node(m.v_levels, v, "supply")
                for t in s["t_levels"]:
                    b = node(m.t_levels, t, "temperature")
                    caps.append({"flavour": flavour, "arc": arc.label, "vdd": v, "temp": t,
                                 **{c: float(m.caps[c][a, b]) for c in m.caps}})
                    for sl in s["slews"]:
                        c = node(m.slews, sl, "slew")
                        for ld in s["loads"]:
                            d = node(m.loads, ld, "load")
                            points.append({"flavour": flavour, "arc": arc.label, "vdd": v,
                                           "temp": t, "slew": sl, "load": ld,
                                           **{n: float(m.values[n][a, b, c, d]) for n in TABLES}})
    OUT.write_text(json.dumps({"run": run, "cell": CELL,
                               "flavours": list(config.MUX2_CI_FLAVOURS),
                               "sample": {k: list(v) for k, v in s.items()},
                               "points": points, "pin_cap": caps}, indent=1) + "\n")
    print(f"wrote {OUT}: {len(points)} arc points, {len(caps)} pin-cap points")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
