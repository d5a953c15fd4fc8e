"""The planted fault "the Vdd^2 coefficient's sign flipped on one arc", in the paper's eq.
2 (tests/cases/faults/eq2_vdd2_sign_flipped.patch, applied to a copy of the code; the
same fault in the specification's quadratic form is tests/test_faults.py's).

Eq. 2 misses the bound by itself (UNMET.md), so a catch can't be "outside the bound":
it is eq. 2's error at the unseen points on arc A->Y rising past the figure the
unpatched eq. 2 has there.  Both are computed the same way, without ngspice, from
tests/cases/eq2_inv_x1_std.json.gz (studies/eq2_case.py: std INV_X1 A->Y measured by
the product's runner at eq. 2's 1,000 operating points, its pin capacitance at the
family's (V, T) sample, and at the main job's 24 unseen points): the code on PYTHONPATH (the product's, or the patched copy's) fits eq. 2 with
fit.eq2.build_eq2 and prints each table's worst relative error at the unseen points.

The unpatched figures, measured (2026-12-20, commit 60407ee's decks, the case written
from the whole library's run of that commit): cell_rise 2.4970, cell_fall 1.7417,
rise_transition 1.8252, fall_transition 1.6812.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, REPO

CASE = CASES / "eq2_inv_x1_std.json.gz"
PATCH = CASES / "faults" / "eq2_vdd2_sign_flipped.patch"
UNPATCHED = {"cell_rise": 2.4970, "cell_fall": 1.7417, "rise_transition": 1.8252,
             "fall_transition": 1.6812}

SCRIPT = r'''
import gzip, json, sys
import numpy as np
from elasticdelay.fit.eq2 import build_eq2
from elasticdelay.liberty.tables import TABLES
doc = json.loads(gzip.decompress(open(sys.argv[1], "rb").read()))
theta = np.asarray(doc["theta"], float)
m = build_eq2("INV_X1", "std", "A", "Y", "negative_unate", doc["box"], theta,
              {n: np.asarray(doc["samples"][n]) for n in TABLES}, np.asarray(doc["cap_theta"]),
              {n: np.asarray(v) for n, v in doc["caps"].items()},
              doc["box"]["slew"], doc["box"]["load"])
worst = {}
for n in TABLES:
    c = m.coefs[n]
    errs = []
    for u in doc["unseen"]:
        th = np.array([u["vdd"], u["temp"], u["slew"], u["load"]])
        errs.append(abs(float(np.dot(c["P"], th) + np.dot(c["Q"], th * th)) / u[n] - 1))
    worst[n] = max(errs)
print(json.dumps(worst))
'''


def _worst(src) -> dict:
    env = dict(os.environ, PYTHONPATH=str(src))
    r = subprocess.run([sys.executable, "-c", SCRIPT, str(CASE)], env=env, capture_output=True,
                       text=True)
    assert r.returncode == 0, f"the fit could not run (not a catch):\n{r.stderr}"
    return json.loads(r.stdout)


def test_the_unpatched_figures_are_the_measured_ones():
    got = _worst(REPO / "src")
    assert got == pytest.approx(UNPATCHED, abs=1e-4)


def test_the_flipped_vdd2_sign_raises_eq2s_error_on_its_arc(tmp_path):
    first = PATCH.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug")
    shutil.copytree(REPO / "src" / "elasticdelay", tmp_path / "src" / "elasticdelay",
                    ignore=shutil.ignore_patterns("__pycache__"))
    r = subprocess.run(["git", "apply", "-p1", str(PATCH)], cwd=tmp_path, capture_output=True,
                       text=True)
    assert r.returncode == 0, r.stderr
    got = _worst(tmp_path / "src")
    print(f"\neq2_vdd2_sign_flipped: worst error at the unseen points {got} "
          f"(unpatched {UNPATCHED})")
    # caught by value on A->Y's cell_rise: a finite error past the unpatched figure
    assert got["cell_rise"] == got["cell_rise"] and got["cell_rise"] < float("inf")
    assert got["cell_rise"] > UNPATCHED["cell_rise"] * 1.01, got
    # the other tables of the arc are the unpatched ones: the fault stays in its table
    for n in ("cell_fall", "rise_transition", "fall_transition"):
        assert got[n] == pytest.approx(UNPATCHED[n], abs=1e-4)


def test_a_figure_just_past_or_short_of_the_unpatched_one():
    """The catch's own rule on made-up figures: just above the unpatched cell_rise figure
    is a catch, at or below it is not (the comparison test_the_flipped... makes)."""
    catch = lambda x: x > UNPATCHED["cell_rise"] * 1.01  # noqa: E731
    assert catch(UNPATCHED["cell_rise"] * 1.0101)
    assert not catch(UNPATCHED["cell_rise"] * 1.0099) and not catch(UNPATCHED["cell_rise"])
