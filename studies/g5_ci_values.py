"""Write tests/cases/g5_reduced_sample.json: the values the main job measured for the
g5v0d10v5 inverter at CI's reduced fixed sample (config.G5_CI_SAMPLE), read from the
main job's model file (the shipped spline form holds the measured values at its
nodes, elasticdelay.fit.vt_spline).  tests/test_g5_reduced_sample.py characterises
the same points afresh and compares (gates.judge_rerun).

    python studies/g5_ci_values.py <out>/models/INV_X1_5V0_g5v0d10v5.model.json.gz "<run>"

<run> names the main-job run that wrote the model file (command, date, commit).  Each
point of the reduced sample must be a node of the model's sample (else the script
stops, naming it).
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from elasticdelay import config
from elasticdelay.fit.model_file import load_model
from elasticdelay.liberty.tables import TABLES

OUT = Path(__file__).resolve().parents[1] / "tests" / "cases" / "g5_reduced_sample.json"


def node(levels, want: float, what: str) -> int:
    """The index of `want` among the model's `levels` (equal to 1e-9 relative)."""
    hits = [i for i, x in enumerate(levels) if abs(x - want) <= 1e-9 * abs(want)]
    if len(hits) != 1:
        sys.exit(f"{what} {want:g} is not a node of the model's sample {list(levels)}")
    return hits[0]


def main(model_path: str, run: str) -> None:
    m = load_model(model_path)
    s = config.G5_CI_SAMPLE
    points, caps = [], []
    for v in s["v_levels"]:
        a = node(m.v_levels, v, "supply")
        for t in s["t_levels"]:
            b = node(m.t_levels, t, "temperature")
            caps.append({"vdd": v, "temp": t, **{k: float(m.caps[k][a, b]) for k in m.caps}})
            for sl in s["slews"]:
                c = node(m.slews, sl, "slew")
                for ld in s["loads"]:
                    d = node(m.loads, ld, "load")
                    points.append({"vdd": v, "temp": t, "slew": sl, "load": ld,
                                   **{n: float(m.values[n][a, b, c, d]) for n in TABLES}})
    OUT.write_text(json.dumps({"run": run, "model": Path(model_path).name,
                               "sample": {k: list(v) for k, v in s.items()},
                               "points": points, "pin_cap": caps}, indent=1) + "\n")
    print(f"wrote {OUT}: {len(points)} arc points, {len(caps)} pin-cap points")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
