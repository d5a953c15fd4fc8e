"""Write tests/cases/g5_reduced_sample.json: the values the main job measured for the
g5v0d10v5 inverter at CI's reduced fixed sample (config.G5_CI_SAMPLE), read from the
main job's model file (the shipped spline form holds the measured values at its
nodes).  tests/test_g5_reduced_sample.py characterises the same points afresh and
compares.

    python studies/g5_ci_values.py <out>/models/INV_X1_5V0_g5v0d10v5.model.json.gz "<run>"

<run> names the main-job run that wrote the model file (command, date, commit).
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import numpy as np

from elasticdelay import config
from elasticdelay.fit.model_file import load_model
from elasticdelay.liberty.tables import TABLES


def main(model_path: str, run: str) -> None:
    m = load_model(model_path)
    s = config.G5_CI_SAMPLE

    def idx(levels, want):
        return [int(np.argmin([abs(x - w) for x in levels])) for w in want]

    iv, it = idx(m.v_levels, s["v_levels"]), idx(m.t_levels, s["t_levels"])
    i1, i2 = idx(m.slews, s["slews"]), idx(m.loads, s["loads"])
    points, caps = [], []
    for a, v in zip(iv, s["v_levels"]):
        for b, t in zip(it, s["t_levels"]):
            caps.append({"vdd": v, "temp": t, **{k: float(m.caps[k][a, b]) for k in m.caps}})
            for c, sl in zip(i1, s["slews"]):
                for d, ld in zip(i2, s["loads"]):
                    points.append({"vdd": v, "temp": t, "slew": sl, "load": ld,
                                   **{n: float(m.values[n][a, b, c, d]) for n in TABLES}})
    out = Path(__file__).resolve().parents[1] / "tests" / "cases" / "g5_reduced_sample.json"
    out.write_text(json.dumps({"run": run, "model": Path(model_path).name,
                               "sample": {k: list(v) for k, v in s.items()},
                               "points": points, "pin_cap": caps}, indent=1) + "\n")
    print(f"wrote {out}: {len(points)} arc points, {len(caps)} pin-cap points")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
