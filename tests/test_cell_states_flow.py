"""A two-state cell through the product's steps, with ngspice: NAND2_X1 characterised
on a small sample (each arc with its side input held at 1), its models written, a
Liberty at a corner inside the sample with one timing group per state and the
unconditional largest-over-states group, checked on read-back and read by OpenSTA
with no warning.  Its sample is tests/test_faults.py's, in the work folder the tests
share (conftest.ci_work): the NAND2 control there runs the same points, once."""
import subprocess
import sys

import numpy as np
import pytest

from elasticdelay.config import Corner
from elasticdelay.liberty.check import check_liberty
from elasticdelay.liberty.reader import read_library
from elasticdelay.liberty.tables import TABLES

pytestmark = pytest.mark.ngspice

CORNER = Corner(1.3, 45.0)


@pytest.fixture(scope="module")
def nand2_lib(tmp_path_factory, ci_work):
    out = tmp_path_factory.mktemp("nand2")
    base = [sys.executable, "-m", "elasticdelay", "--work", str(ci_work)]
    r = subprocess.run(base + ["characterise", "--cell", "NAND2_X1", "--out", str(out),
                               "--vdd-levels", "1.1,1.25,1.4", "--temps", "20,45,70",
                               "--slews", "0.02,0.05,0.5", "--loads", "0.002,0.005,0.05"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    models = sorted((out / "models").glob("NAND2_X1_std.arc*.model.json.gz"))
    assert len(models) == 2
    lib = out / "nand2.lib"
    args = ["liberty", "--corner", f"{CORNER.vdd},{CORNER.temp}", "--out", str(lib)]
    for m in models:
        args += ["--model", str(m)]
    r = subprocess.run(base + args, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return lib


def test_the_library_holds_each_state_and_the_largest(nand2_lib, header):
    assert check_liberty(nand2_lib, header, CORNER) == []
    cell = read_library(nand2_lib, header, CORNER).cells[0]
    assert cell.name == "NAND2_X1"
    for pin, side in (("A", "B"), ("B", "A")):
        states = [a for a in cell.arcs if a.related_pin == pin and a.when]
        plain = [a for a in cell.arcs if a.related_pin == pin and not a.when]
        assert [a.when for a in states] == [side] and len(plain) == 1
        for t in TABLES:
            s = states[0].tables[t]
            assert np.all(np.isfinite(s))
            assert np.array_equal(plain[0].tables[t], s)      # one state: the max is itself
        assert np.all(states[0].tables["rise_transition"] > 0)
    # the two pins' arcs differ (the series stack: A and B sit at different places)
    a = [x for x in cell.arcs if x.related_pin == "A" and x.when][0]
    b = [x for x in cell.arcs if x.related_pin == "B" and x.when][0]
    assert not np.allclose(a.tables["cell_fall"], b.tables["cell_fall"], rtol=1e-3)
    assert set(cell.input_caps) == {"A", "B"}
    assert all(c.rise > 0 and c.fall > 0 for c in cell.input_caps.values())


def test_opensta_reads_it_with_no_warning(nand2_lib):
    from elasticdelay.sta import sta_read
    assert sta_read([nand2_lib]) == ["elasticdelay_std_tt_045C_1v30"]
