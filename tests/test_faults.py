"""Planted faults.  Each is a patch (tests/cases/faults/*.patch) that this test applies
to a copy of the code, never a switch in the product.  The copy characterises INV X1
on a small sample and writes a Liberty at a corner outside it; the unpatched code then
compares that Liberty's values with the independent simulation at the corner.  The
copy's own steps must succeed (a simulator error is not a catch); the comparison must
fail on arc A->Y by a value outside its tolerance.  The same steps with no patch (the
control) must pass, so the catch is the fault's and not the small sample's.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from elasticdelay import config
from elasticdelay.config import Corner
from elasticdelay.liberty.check import check_liberty
from elasticdelay.liberty.reader import read_library
from elasticdelay.main_job import liberty_vs_reference

from conftest import CASES, REPO

FAULTS = sorted(p.stem for p in (CASES / "faults").glob("*.patch"))
#: the model form each fault is planted in: the Vdd^2 coefficient exists in the
#: specification's form (one quadratic in (Vdd, T) per node), which stays built beside
#: the shipped spline form; every other fault sits upstream of the fit
FAULT_FORM = {"vdd2_sign_flipped": "quadratic"}
FORMS = ("spline", "quadratic")
#: the small sample of the fault runs, and the corner written from it
V_LEVELS, T_LEVELS = "1.1,1.25,1.4", "20,45,70"
SLEWS, LOADS = (0.02, 0.1, 0.5), (0.002, 0.01, 0.05)
CORNER = Corner(1.2, 55.0)

pytestmark = pytest.mark.ngspice


def test_every_fault_of_the_issue_has_a_patch():
    assert FAULTS == sorted(["nfet_length_doubled", "rise_fall_swapped", "temperature_in_kelvin",
                             "unit_off_by_1000", "vdd2_sign_flipped", "wrong_timing_sense"])
    for name in FAULTS:
        first = (CASES / "faults" / f"{name}.patch").read_text().splitlines()[0]
        assert first.startswith("Deliberate test bug")


def _copy_with(patch: str | None, dest: Path) -> Path:
    src = dest / "src"
    shutil.copytree(REPO / "src" / "elasticdelay", src / "elasticdelay",
                    ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        r = subprocess.run(["git", "apply", "-p1", str(CASES / "faults" / f"{patch}.patch")],
                           cwd=dest, capture_output=True, text=True)
        assert r.returncode == 0, f"patch {patch} does not apply: {r.stderr}"
    return src


def _run_copy(src: Path, out: Path, work: Path, form: str = "spline",
              refusal_ok: bool = False):
    """The copy characterises and writes the Liberty.  Returns (Liberty path, model
    path, the writer's refusal or None).  With refusal_ok, the copy's Liberty writer may
    refuse the tables (a table no circuit gives, exit 2 naming the arc); anything else
    that fails is not a catch."""
    env = dict(os.environ, PYTHONPATH=str(src))
    base = [sys.executable, "-m", "elasticdelay", "--work", str(work)]
    r = subprocess.run(base + ["characterise", "--out", str(out), "--vdd-levels", V_LEVELS,
                               "--temps", T_LEVELS, "--slews", ",".join(map(str, SLEWS)),
                               "--loads", ",".join(map(str, LOADS)), "--form", form],
                       env=env, capture_output=True, text=True)
    assert r.returncode == 0, f"characterise failed (not a catch):\n{r.stdout}\n{r.stderr}"
    lib = out / "fault.lib"
    tag = "" if form == "spline" else f".{form}"
    model = out / "models" / f"INV_X1_std{tag}.model.json.gz"
    r = subprocess.run(base + ["liberty", "--model", str(model),
                               "--corner", f"{CORNER.vdd},{CORNER.temp}", "--out", str(lib)],
                       env=env, capture_output=True, text=True)
    if refusal_ok and r.returncode == 2 and "refuses" in r.stderr:
        assert not lib.exists()
        return None, model, r.stderr.strip()
    assert r.returncode == 0, f"liberty failed (not a catch):\n{r.stdout}\n{r.stderr}"
    return lib, model, None


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    # the copies share one run cache: unchanged decks never run twice
    return Path(os.environ.get("ELASTICDELAY_WORK") or tmp_path_factory.mktemp("work"))


@pytest.fixture(scope="module")
def reference(kit, header, work):
    """The independent simulation at the corner, on the small sample's grid nodes,
    with the input waveform the unpatched code characterises with."""
    from elasticdelay.characterise import driver_shape
    from elasticdelay.reference import Thresholds, measure_inv_x1
    from elasticdelay.runner import SessionRunner
    driver = driver_shape(SessionRunner(kit, work=work), kit, header, CORNER.vdd, CORNER.temp)
    pts = [(CORNER.vdd, CORNER.temp, s, l) for s in SLEWS for l in LOADS]
    return measure_inv_x1(pts, Thresholds.from_header(header), kit=kit, work=work, driver=driver)


def _verdict(lib_path, header, reference):
    lib = read_library(lib_path, header, CORNER, check=False)
    return liberty_vs_reference(lib, CORNER, "INV_X1", reference)


def _model_verdict(model_path, header, reference):
    """The copy's model file, read and evaluated at the corner by the unpatched code
    (the tables the Liberty would have held), against the independent simulation."""
    from elasticdelay.cells import INV_X1
    from elasticdelay.characterise import library_at
    from elasticdelay.fit.model_file import load_model
    lib = library_at([(INV_X1, [load_model(model_path)])], "std", CORNER, header)
    return liberty_vs_reference(lib, CORNER, "INV_X1", reference)


@pytest.mark.parametrize("form", FORMS)
def test_control_without_a_patch_passes(form, tmp_path, header, reference, work):
    src = _copy_with(None, tmp_path)
    lib, _model, _refusal = _run_copy(src, tmp_path / "out", work, form)
    v = _verdict(lib, header, reference)
    print(f"\ncontrol ({form} form): {v.summary}")
    assert v.passed, v.text()
    assert check_liberty(lib, header, CORNER) == []


@pytest.mark.parametrize("fault", FAULTS)
def test_fault_is_caught_on_its_arc(fault, tmp_path, header, reference, work):
    src = _copy_with(fault, tmp_path)
    lib, model, refusal = _run_copy(src, tmp_path / "out", work, FAULT_FORM.get(fault, "spline"),
                                    refusal_ok=True)
    if refusal is not None:
        # the copy's own writer refused a table no circuit gives: it must name the arc,
        # and the tables it refused must still miss the independent simulation by value
        assert "INV_X1" in refusal and "A->Y" in refusal, refusal
        print(f"\n{fault}: the copy's Liberty writer refused: {refusal}")
        v = _model_verdict(model, header, reference)
    else:
        v = _verdict(lib, header, reference)
    print(f"\n{fault} ({FAULT_FORM.get(fault, 'spline')} form): {v.summary}")
    assert not v.passed, f"{fault} was not caught:\n{v.text()}"
    bad = v.failures()
    assert bad and all("INV_X1" in i.name for i in bad)
    # caught by values outside their tolerance on arc A->Y (or its input pin A)
    value_misses = [i for i in bad if "A->Y" in i.name and i.error > i.limit]
    assert value_misses, v.text()
