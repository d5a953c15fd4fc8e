"""Every planted-fault patch applies to a copy of today's code (no ngspice): a patch
that no longer applies would make its fault test fail as "does not apply", never as a
catch; this finds it without running the fault tests."""
import shutil
import subprocess

import pytest

from conftest import CASES, REPO

PATCHES = sorted((CASES / "faults").glob("*.patch"))


def test_there_are_patches():
    assert len(PATCHES) >= 6


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_patch_applies_to_a_copy_and_says_it_is_a_test_bug(patch, tmp_path):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    shutil.copytree(REPO / "src" / "elasticdelay", tmp_path / "src" / "elasticdelay",
                    ignore=shutil.ignore_patterns("__pycache__"))
    r = subprocess.run(["git", "apply", "-p1", "--check", str(patch)], cwd=tmp_path,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


def test_lvt_card_patch_puts_the_lvt_nfet_in_the_nand2_alone(tmp_path):
    """The lvt fault's copy renders NAND2 X1's std netlist with the lvt nfet card on
    both of its nfets and the std pfet card, and every other cell of the copy with the
    std cards only (each std cell rendered by the copy's own code, in a subprocess)."""
    import json
    import os
    import sys
    shutil.copytree(REPO / "src" / "elasticdelay", tmp_path / "src" / "elasticdelay",
                    ignore=shutil.ignore_patterns("__pycache__"))
    r = subprocess.run(["git", "apply", "-p1", str(CASES / "faults" / "lvt_nfet_card_in_one_cell.patch")],
                       cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    code = ("import json, elasticdelay.cells as c; "
            "cells = [v for v in vars(c).values() if isinstance(v, c.Cell) and 'std' in v.flavours]; "
            "print(json.dumps({x.name: x.render('std') for x in cells}))")
    r = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True,
                       env=dict(os.environ, PYTHONPATH=str(tmp_path / "src")))
    assert r.returncode == 0, r.stderr
    rendered = json.loads(r.stdout)
    assert {"INV_X1", "NAND2_X1", "NOR2_X1"} <= set(rendered)
    for name, text in rendered.items():
        devices = [ln.split()[5] for ln in text.splitlines() if ln.startswith("XM")]
        assert devices, name
        if name == "NAND2_X1":
            assert sorted(devices) == sorted(["sky130_fd_pr__nfet_01v8_lvt"] * 2
                                             + ["sky130_fd_pr__pfet_01v8"] * 2), devices
        else:
            assert set(devices) <= {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}, \
                (name, devices)
