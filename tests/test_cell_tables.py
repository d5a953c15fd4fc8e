"""characterise.cell_tables, pure: the library tables of one cell from its arcs'
models.  The models here are stand-ins (no fit, no ngspice) holding what cell_tables
reads: pins, sense, the simulated load nodes, the written index, tables and pin
capacitances.  The arcs of one output pin end at unequal loads, in both orders, so
that the last arc's value, or the smallest, gives another max_capacitance."""
from __future__ import annotations

from types import SimpleNamespace

import numpy as np
import pytest

from elasticdelay.characterise import cell_tables
from elasticdelay.config import Corner
from elasticdelay.liberty.check import check_liberty
from elasticdelay.liberty.tables import TABLES
from elasticdelay.liberty.writer import write_liberty

from test_liberty_writer import SLEWS, inv_library

CORNER = Corner(1.25, 55.0)
#: simulated load nodes of two arcs that end at different loads (pF)
LONG = (0.0005, 0.004, 0.03, 0.16)
SHORT = (0.0005, 0.004, 0.03, 0.09)


class FakeModel:
    """What cell_tables reads of a model: tables at the written index, rising with
    load; pin capacitances of the related pin."""

    def __init__(self, related_pin, loads, index_2=None, k=1.0, when=None, sdf_cond=None,
                 caps=(0.0023, 0.0022)):
        self.related_pin, self.pin, self.sense = related_pin, "Y", "negative_unate"
        self.loads = list(loads)
        self.index_1 = list(SLEWS)
        self.index_2 = list(loads if index_2 is None else index_2)
        self.meta = {"when": when, "sdf_cond": sdf_cond} if when else {}
        self.k, self.caps = k, caps

    def tables(self, vdd, temp):
        S, C = np.meshgrid(np.asarray(self.index_1), np.asarray(self.index_2), indexing="ij")
        return {t: self.k * (0.01 * (n + 1) + 0.2 * S + 5.0 * C) for n, t in enumerate(TABLES)}

    def pin_cap(self, which, vdd, temp):
        return self.caps[0] if which == "rise_capacitance" else self.caps[1]


CELL = SimpleNamespace(name="NAND2_UL", functions={"Y": "(!(A&B))"},
                       pg_pins=("VPWR", "VGND", "VPB", "VNB"))


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")], ids=["larger_first", "larger_last"])
def test_max_capacitance_is_the_largest_load_over_every_arc_in_both_orders(tmp_path, order):
    # the arc of related pin order[0] ends at 0.16 pF, the other at 0.09 pF; the
    # models come in the order A, B both times, so the larger is first, then last
    loads = {order[0]: LONG, order[1]: SHORT}
    models = [FakeModel(p, loads[p], k=1.0 + 0.1 * j) for j, p in enumerate(("A", "B"))]
    ct = cell_tables(CELL, models, CORNER)
    assert ct.max_capacitance == {"Y": 0.16}
    # the library written from them passes its parse-back check
    path = write_liberty(inv_library([ct]), tmp_path / "ul.lib")
    assert check_liberty(path) == []


@pytest.mark.parametrize("order", [(LONG, SHORT), (SHORT, LONG)], ids=["larger_first", "larger_last"])
def test_max_capacitance_over_the_states_of_one_pin_in_both_orders(order):
    # two states of A and one arc of B: the largest over every state and arc
    # (cell_tables does not judge the conditions; the writer and the check do)
    models = [FakeModel("A", order[0], when="B", sdf_cond="B == 1'b1"),
              FakeModel("A", order[1], when="!B", sdf_cond="B == 1'b0"),
              FakeModel("B", (0.0005, 0.004, 0.03, 0.05))]
    assert cell_tables(CELL, models, CORNER).max_capacitance == {"Y": 0.16}


def test_max_capacitance_is_the_written_index_not_past_the_simulated_loads():
    # nodes to 0.16 pF, written index to 0.12: the tables hold loads to 0.12
    m = FakeModel("A", LONG, index_2=(0.0005, 0.004, 0.03, 0.12))
    assert cell_tables(CELL, [m], CORNER).max_capacitance == {"Y": 0.12}


def test_a_written_index_past_the_simulated_loads_is_refused():
    m = FakeModel("A", SHORT, index_2=LONG)
    with pytest.raises(ValueError, match="past the largest simulated load"):
        cell_tables(CELL, [m], CORNER)


@pytest.mark.parametrize("order", [((0.0023, 0.0020), (0.0021, 0.0024)),
                                   ((0.0021, 0.0024), (0.0023, 0.0020))],
                         ids=["rise_first", "fall_first"])
def test_pin_capacitance_of_a_pin_with_two_states_is_the_larger_of_each_edge(order):
    models = [FakeModel("A", LONG, when="B", sdf_cond="B == 1'b1", caps=order[0]),
              FakeModel("A", LONG, when="!B", sdf_cond="B == 1'b0", caps=order[1])]
    cap = cell_tables(CELL, models, CORNER).input_caps["A"]
    assert (cap.rise, cap.fall) == (0.0023, 0.0024)
