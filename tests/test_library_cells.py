"""A library of a multi-state cell made from models: each arc-state's model carries
its side-input state, the library gets one timing group per state with `when` and
`sdf_cond`, and the group with no condition holds the largest value of each entry."""
import numpy as np
import pytest

from elasticdelay.cells import CELLS
from elasticdelay.characterise import cell_tables, library_at
from elasticdelay.config import Corner
from elasticdelay.fit.vt_spline import build_model
from elasticdelay.liberty.check import check_liberty
from elasticdelay.liberty.reader import read_library
from elasticdelay.liberty.tables import TABLES
from elasticdelay.liberty.writer import write_liberty

V = [0.9, 1.2, 1.5, 1.8]
T = [-30.0, 20.0, 70.0, 120.0]
S = [0.01, 0.1, 0.5, 1.5]
L = [0.0005, 0.005, 0.05, 0.1725]
CORNER = Corner(1.3, 40.0)


def _model(cell, arc, k):
    """Made-up samples, monotonic in load, a different scale per arc-state k."""
    vv, tt, ss, ll = np.meshgrid(V, T, S, L, indexing="ij")
    base = (1.0 + 0.3 * k) * (1.8 / vv) * (1 + 0.001 * tt)
    y = {n: base * (0.02 + (0.1 + 0.02 * j) * ss + (3.0 + j) * ll) for j, n in enumerate(TABLES)}
    caps = {"rise_capacitance": np.full((4, 4), 0.002 + 1e-4 * k),
            "fall_capacitance": np.full((4, 4), 0.0019 + 1e-4 * (3 - k))}
    meta = {}
    if arc.side_inputs:
        meta = {"when": arc.when, "sdf_cond": arc.sdf_cond}
    return build_model(cell.name, "std", arc.related_pin, arc.pin, arc.sense, V, T, S, L, y, caps,
                       index_1=S, index_2=L, meta=meta)


@pytest.mark.parametrize("name", ["NAND2_X1", "AOI21_X1"])
def test_states_from_models_are_written_with_their_conditions_and_the_max(tmp_path, header, name):
    cell = CELLS[name]
    models = [_model(cell, a, k) for k, a in enumerate(cell.arcs)]
    ct = cell_tables(cell, models, CORNER)
    assert [a.when for a in ct.arcs] == [a.when for a in cell.arcs]
    lib = library_at([(cell, models)], "std", CORNER, header)
    path = write_liberty(lib, tmp_path / f"{name}.lib")
    assert check_liberty(path, header, CORNER) == []
    back = read_library(path, header, CORNER)
    arcs = back.cells[0].arcs
    for pin in cell.inputs:
        states = [a for a in arcs if a.related_pin == pin and a.when]
        plain = [a for a in arcs if a.related_pin == pin and not a.when]
        assert len(plain) == 1 and len(states) == sum(a.related_pin == pin for a in cell.arcs)
        for t in TABLES:
            want = np.max(np.stack([s.tables[t] for s in states]), axis=0)
            assert np.array_equal(plain[0].tables[t], want)
    # each input pin's capacitance: the largest over its states
    for pin in cell.inputs:
        ks = [k for k, a in enumerate(cell.arcs) if a.related_pin == pin]
        cap = back.cells[0].input_caps[pin]
        assert cap.rise == pytest.approx(0.002 + 1e-4 * max(ks))
        assert cap.fall == pytest.approx(0.0019 + 1e-4 * (3 - min(ks)))
